# Huixt logic: registers, error codes and sideband

Each end of the lane logic has its own APB register block on its own core clock. Registers are
32 bits at word-aligned byte addresses. Reads of reserved bits return 0. A read or write of an
address not listed sets `pslverr` for that transfer. Writes to read-only registers are ignored.

A write to a read-write register is applied only when every field is inside its range and no
reserved bit is set. Otherwise nothing is written and the sticky RANGE bit is set (values never
wrap). Counters are cleared by any write.

## RX end (huixt_rx)

| addr | name | access | reset | fields |
|---|---|---|---|---|
| 0x00 | CTRL | W | 0 | [0] RESTART: writing 1 starts the sequence again at step 1 (reads 0) |
| 0x04 | STATUS | R | 0x1 | [2:0] STEP (1 to 6 the running step, 7 ready, 0 stopped by an error), [5:4] PASS (in step 3: 1 Vref pass, 2 code pass, 3 final Vref sweep; otherwise 0), [8] READY, [9] ERROR, [10] LOCKED (word offset found), [13:12] MODE (lane mode last acknowledged by the TX end) |
| 0x08 | STICKY | R/W1C | 0 | [0] TIMEOUT, [1] SIDEBAND, [2] CAL_FAIL, [3] NO_EYE, [4] CHECK, [5] FIFO, [6] OVERFLOW, [8] RANGE |
| 0x0C | ERR_CODE | R | 0 | [7:0] code of the error that stopped the sequence last (table below), 0 once STICKY[4:0] is all clear |
| 0x10 | CODES | RW | 0x0010_1030 | [6:0] VREF (vref_code), [12:8] TRIM0, [20:16] TRIM1, [24] CAL0, [25] CAL1 |
| 0x14 | XT_CODE | R | 0 | [3:0] MAG, [4] SGN: the crosstalk code last acknowledged by the TX end |
| 0x18 | PHASE | R | 0 | [6:0] training phase last acknowledged, two's complement, -32 to +32 |
| 0x1C | ALIGN | R | 0 | [3:0] OFFSET (bit offset of the word boundary), [8] LOCKED |
| 0x20 | ERR_COUNT | R, write clears | 0 | [31:0] PRBS checker error flags while the acknowledged mode is PRBS, saturating (a bit that ends seven or more zeros in a row is flagged too) |
| 0x24 | SB_DROP | R, write clears | 0 | [15:0] received frames dropped, saturating |
| 0x28 | SB_RETRY | R, write clears | 0 | [15:0] requests sent again after an ACK time-out, saturating |
| 0x2C | VREF_WIN | R | 0 | [6:0] pass 1 window start, [15:8] pass 1 width, [22:16] final window start, [31:24] final width (Vref codes) |
| 0x30 | PHASE_WIN | R | 0 | winning code: [6:0] left edge, [14:8] right edge (two's complement phase steps), [22:16] width, [29:24] margin at phase 0 |
| 0x34 | TIE_ERR | R | 0 | [17:0] winning code's errors summed over the two phases just outside the first code's window, saturating |
| 0x38 | MIN_WINDOW | RW | 6 | [6:0] smallest Vref window, 1 to 127 codes |
| 0x3C | MIN_PHASE | RW | 16 | [6:0] smallest phase window of the winning code, both sides together, 1 to 65 steps |
| 0x40 | VREF_CAL | RW | 48 | [6:0] Vref code for offset calibration in step 2 |
| 0x44 | W_SCAN | RW | 64 | [12:0] words counted at each scan point, 1 to 4096 |
| 0x48 | W_FLUSH | RW | 16 | [15:0] words waited after a code change or mode change, 1 to 65535 |
| 0x4C | N_CHECK | RW | 256 | [15:0] words of the PRBS check, 1 to 65535 |
| 0x50 | T_ACK | RW | 256 | [15:0] ACK time-out in core clocks, 64 to 65535 |
| 0x54 | T_STEP1 | RW | 13 | [4:0] time-out of step 1, 2^T_STEP1 core clocks, 0 to 24 |
| 0x58 | T_STEP2 | RW | 16 | [4:0] step 2 |
| 0x5C | T_STEP3 | RW | 22 | [4:0] step 3 |
| 0x60 | T_STEP4 | RW | 16 | [4:0] step 4 |
| 0x64 | T_STEP5 | RW | 13 | [4:0] step 5 |
| 0x68 | T_STEP6 | RW | 14 | [4:0] step 6 |
| 0x6C | MIN_SIDE | RW | 5 | [5:0] smallest margin of the winning code at phase 0 (the smaller side of its window), 1 to 32 steps |
| 0x70 | SCAN_CODES | RW | 0x1F00 | [4:0] FIRST, [12:8] LAST: the crosstalk codes (16 SGN + MAG) that pass 2 scans, FIRST to LAST, FIRST not above LAST |

The `error` port is the OR of STICKY[6:0]. FIFO (the receive FIFO ran empty after it started)
and OVERFLOW (a word reached the full receive FIFO and was dropped) mean a lost word: they raise
`error` and hold `rx_valid` low until the sequence restarts (CTRL.RESTART or a RESET frame), but
do not stop the sequence. Clearing them in STICKY drops `error` and leaves `rx_valid` low. RANGE
neither stops the sequence nor raises `error`. A write to CODES drives the slicer ports at once.
The sequence writes CODES too while it runs, so an override holds only when written after READY
or after the sequence stopped.

## TX end (huixt_tx)

| addr | name | access | reset | fields |
|---|---|---|---|---|
| 0x00 | CTRL | W | 0 | [0] SEND_RESET: writing 1 sends a RESET frame as after reset (reads 0) |
| 0x04 | STATUS | R | 0x4 | [1:0] MODE, [2] RESET_PENDING (its RESET not acknowledged yet), [3] PAYLOAD_TAKE |
| 0x08 | STICKY | R/W1C | 0 | [1] SIDEBAND, [8] RANGE |
| 0x10 | CODES | RW | 0 | [3:0] MAG (xt_mag), [4] SGN (xt_sgn) |
| 0x14 | PHASE | RW | 0 | [6:0] training phase, two's complement, -32 to +32 |
| 0x18 | MODE | RW | 0 | [1:0] 0 PRBS, 1 MARKER, 2 PAYLOAD |
| 0x1C | PDEN | RW | 0 | [0] pden |
| 0x20 | SB_APPLIED | R, write clears | 0 | [15:0] commands applied and acknowledged, saturating |
| 0x24 | SB_DROP | R, write clears | 0 | [15:0] received frames dropped, saturating |
| 0x28 | SB_RETRY | R, write clears | 0 | [15:0] RESET frames sent again after an ACK time-out, saturating |
| 0x50 | T_ACK | RW | 256 | [15:0] ACK time-out in core clocks, 64 to 65535 |

CODES, PHASE and MODE written over APB take effect at the next word boundary, as from the
sideband. The `phase` port reads 0 while the mode is PAYLOAD, whatever PHASE holds.

The gearbox takes the low byte of a word on the clk_word edge that falls between two clk edges,
and the high byte on the edge that coincides with clk. The paths from clk to clk_word are timed
as synchronous, so a simulation must raise both clocks in the same time step (or clk_word first).

On entering PAYLOAD from another mode the TX end sends the marker word (0x0F35) once, and
`payload_take` rises with the word after it. The RX end starts `rx_valid` with the first word
after that marker, so the first payload word taken is the first delivered. The marker is not
any 16-bit window of the PRBS7 stream, so it cannot be confused with the PRBS before it.

## RX error codes

ERR_CODE is a kind in bits [7:4] and a detail in bits [3:0].

| code | name | set when |
|---|---|---|
| 0x00 | none | |
| 0x11 to 0x16 | TIMEOUT | step 1 to 6 ran longer than its T_STEPn (detail = step) |
| 0x21 to 0x26 | SIDEBAND | a request in step 1 to 6 had no matching ACK after three retries (detail = step) |
| 0x30, 0x31 | CAL_FAIL | step 2, slicer 0 or slicer 1 |
| 0x32, 0x33 | CAL_FAIL | step 4, slicer 0 or slicer 1 |
| 0x41 | NO_EYE | pass 1 Vref window under MIN_WINDOW or touching code 0 or 127 |
| 0x42 | NO_EYE | the winning code's phase window under MIN_PHASE |
| 0x44 | NO_EYE | the winning code's margin at phase 0 under MIN_SIDE |
| 0x43 | NO_EYE | final Vref window under MIN_WINDOW or touching code 0 or 127 |
| 0x56 | CHECK | the PRBS check in step 6 counted errors |

After a reset of the TX end alone, its PRBS words still reach `rx_word` as payload until its
RESET frame arrives and the RX end restarts, and nothing in the words tells them from payload.
The TX end keeps its sideband line idle for 64 core clocks after reset before it sends RESET, so
this lasts about 130 core clocks whether or not the reset cut a frame on the wire. The loop bench
counts 140 such words.

Every code stops the sequence (STATUS.STEP reads 0) until CTRL.RESTART or a RESET frame from the
TX end. A SIDEBAND error after READY (the ACK of SET_MODE PAYLOAD missing) also drops `ready`.

## Sequence timing

A scan point changes the Vref code or the phase, then waits 13 core clocks before W_SCAN words are
counted, so that every counted word and the seven bits before it were sampled at the new setting.
A trim step waits the same 13 core clocks, then takes 16 decisions of the slicer under calibration
from two received words. The wait is made of these parts.

| part | core clocks |
|---|---|
| rx_vref settling to half a step at slow (20.5 ns), and one byte of rx_des | 3 |
| din to the checker's last error for that byte, with the FIFO at its start fill | 9 |
| one word for the checker's 7-bit history | 1 |

The receive FIFO starts reading when its synchronised fill reaches one word, so it runs at 3 to 4
of its 8 words (5 to 6 before, with a start fill of three). The latency row was measured in
Icarus by tests/rtl/huixt_latency_tb.sv, whose din bytes switch from inverted to true PRBS7 at a
core clock edge, at 8 reset phases, all 16 word offsets and 4 wclk phases. It gave 7 to 9 core
clocks with the history's bits already inside, so the history word is one clock to spare
(tests/test_rtl.py runs two of the wclk phases). A phase step waits for its ACK, which the TX end
sends once the new phase is applied and which takes a frame (60 core clocks) to arrive, and then
the same 13 core clocks. A new crosstalk code waits W_FLUSH words after its ACK. A mode change waits W_FLUSH
words after its ACK before alignment or the PRBS check starts.

The checker flags every bit that breaks the PRBS7 recurrence, and every bit that ends a run of
seven or more zeros, across word boundaries. PRBS7 never sends more than six zeros in a row and
the marker at most four, so a lane stuck at 0, or a Vref above every one, counts errors.

In pass 2 each code from SCAN_CODES.FIRST to LAST gets a window, the run of error-free phases
around phase 0. The first code is walked outward from phase 0 on each side to its first failing
phase. Every later code starts each edge from the previous code's edge and walks outward while
the phases pass or inward until one passes, so about four phase points are measured per code.
A later code's walk measures phase 0 only when it walks inward across it, so a code whose phase
0 fails while both of the previous edges pass is taken as one window from edge to edge. The two
phases just outside the first code's window are measured for each code when its walk did not
reach them.

Only the winning code's window, margin and tie errors are kept (PHASE_WIN, TIE_ERR). The window
of any one code is read by writing that code as both FIRST and LAST and restarting the sequence.
It is then the first code, walked from phase 0, and PHASE_WIN holds its window and margin
whether the sequence ends in READY or in NO_EYE.

Mission mode samples at phase 0, so a code's margin is the smaller side of its window counted
from phase 0 (a window of -12 to +9 has a margin of 9 steps). The largest margin wins, then the
widest window, then the fewest errors summed over the two phases just outside the first code's
window, then the smaller magnitude, then SGN 1. The winner must have a window of MIN_PHASE steps
or more (0x42) and a margin of MIN_SIDE steps or more (0x44). MIN_SIDE's default of 5 steps
(0.078 UI) accepts a sampling instant up to 0.197 UI late of the centre of a 0.55 UI eye.

Step 3 measures at most 2,430 points: 128 Vref codes in pass 1 and again in the final sweep, 66
phases for code 0 and 68 for each later code. With W_SCAN at its bound of 4096 words, 13 clocks
of settling a point, a sideband round trip of 200 core clocks a phase point (127 in the loop
bench) and W_FLUSH at 65535, step 3 takes at most 12.6 million core clocks, inside the largest
step time-out (2^24, 16,777,216). This holds when every request is acknowledged at its first try.
The error counts of a scan point hold W_SCAN words of 16 flags at its bound and saturate above.

The ACK time-out runs from the end of the request frame. The ACK frame itself takes 60 core
clocks, and the loop bench measures 58 to 59 core clocks from the end of a request to its ACK at
either end, so T_ACK takes no value under 64.

## Sideband

One wire each way, high when idle, sampled at the far end through a two-flop synchroniser. A
frame is 15 bits, each held for four core clocks, and the sender leaves at least one idle bit
time between frames.

| bit | 0 | 1 to 4 | 5 to 12 | 13 | 14 |
|---|---|---|---|---|---|
| value | start, 0 | command, LSB first | data, LSB first | parity | stop, 1 |

Parity makes the number of ones over command, data and parity even. A frame with a start bit that
does not hold, a wrong parity, a stop bit of 0, an unknown command or out-of-range data is dropped
and counted in SB_DROP, and no ACK is sent.

| command | code | data | sent by |
|---|---|---|---|
| SET_CODE | 0x1 | [3:0] magnitude, [4] SGN, [7:5] 0 | RX end |
| SET_MODE | 0x2 | 0 PRBS, 1 MARKER, 2 PAYLOAD | RX end |
| SET_PHASE | 0x3 | phase, two's complement, -32 to +32 | RX end |
| RESET | 0x4 | 0 | TX end, 64 core clocks after its reset |
| ACK | 0x8 + command | the data of the command acknowledged | the receiver of the command |

A reset can cut a frame on the wire, and the far receiver then reads idle bits until that frame's
stop bit. The TX end therefore holds its line idle for one frame and its idle bit (64 core clocks)
after reset before the RESET frame, so the RX receiver has ended the cut frame when RESET starts.
ACK of SET_CODE, SET_MODE and SET_PHASE is sent after the TX end has applied the command at a
word boundary. The RX end acknowledges RESET and restarts its sequence at step 1. A requester
waits T_ACK core clocks for an ACK whose command and data match, sends the frame again up to
three times, and then sets its sticky SIDEBAND bit. A command that is already in force is
applied again and acknowledged.
