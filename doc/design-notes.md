# Huixt design notes: failures met, their cause and fix

Each entry is a design failure met while building the first-cut lane, with its cause and the fix
that is in the tree. Figures name the bench and corner that showed them (schematic runs).

## Sizing tables (tables/sweep.py)
- The first full sweep took 90 s: every DC point also solved the transient chains. Fix: separate
  DC and transient decks per corner, 2 ps maximum step; about 20 s for the same results.
- A garbled table row ("-" in a numeric column) was caught before any file was written; that
  section has its own columns now, and every table is parsed back before it is written.

## Channel (channel/)
- First cut (6 mm, 1 ohm/mm) gave only -0.72 dB at 800 MHz, and -2 dB would have needed Lm/L of
  about 0.7: loss at that length is nearly all series resistance. Fix: 8 mm, 0.75 ohm/mm (6 ohm
  total), a fitted skin term, Lm/L 0.50.
- With 4 skin branches the resistance fit was 6.7 % off, with 2 dielectric branches the
  conductance 48 % off. Fix: 5 skin and 3 dielectric branches per section (2.5 %, 18 %).
- A test expected zero FEXT with Lm/L = Cm/C and got 4.6e-6: L*C is not a multiple of the identity
  there. Fix: the test bounds it at 1e-4 and checks the sign for inductive and capacitive coupling.

## TX logic (tx_ser8to2, tx_xtd, tx_final)
- tx_xtd's SGN buffer had true and complement swapped: every push came out on the wrong polarity
  (tx_logic bench, typ: 94 push errors). Fix: swapped back; the bench now catches a flipped sign
  (the planted test bug tests/faults/swapped_push_sign.patch re-creates this slip on a copy).
- A clocked-inverter mux in tx_final kept charge from the previous bit on an internal node and
  moved edges by up to 9 ps. Fix: a transmission-gate mux fed from the latches' output inverters.
- At slow the slot-E pushes missed tx_final's E latch (15 push errors, setup 3.7 %): the polarity
  select sat after the flip-flop and the pull-down used a 4-stack gate. Fix: select before two
  flip-flops, flip-flop output from the slave node, a 3-input gate plus a NOR with PDEN.
- A one-stage clock buffer in tx_final, tried for hold at fast, delayed slot-E edges by 77 ps at
  slow. Fix: back to two stages (hold 75 ps at fast).
- tx_final's latch was defined twice after an edit, so ngspice simulated the old one; signoff's
  netlist check found it. Fix: the duplicate removed, every corner run again.
- Bench: default step control put edge times off by up to 5 ps, as large as the skew limit. Fix:
  trtol=2 in that bench (within about 1.5 ps of a tight reference).

## TX pre-driver, driver and pad (tx_pdrv, tx_driver, io_pad)
- The first pre-driver had 3 stages at fan-out about 6: gate edges 85 to 175 ps. Fix: 5 stages at
  fan-out about 3 (edges measured 20-80 %, as tables/delay.txt does).
- Leg chains scaled down from the main chain ran 35 to 50 ps slow: fixed 1 fF wires and minimum
  devices dominate small chains. Fix: a lower early fan-out, set per leg.
- The push turned off about 12 ps late at the pad with matched gates: the leg PMOS in series with
  about 1.7 kohm conducts only near its threshold. Fix: skewed P/N in stages 3 and 4 of the push
  chains.
- signoff refuses the kit's Rparasitic inside a cell, so io_pad's strap became a 200 x 0.5 um rppd
  (about 1 ohm); that cut the span from 26.4 to 24.6 %. Fix: halves strengthened to about 130 ohm
  at full code, the pad's cap_cmim trimmed (pad 149.8 fF at typ).
- The main rppd split into 4 series stripes (for current density) gave a singular operating point.
  Fix: back to one stripe; its current density (2.6 mA/um peak) is not checked against an
  electromigration rule yet.
- Tuning pushed the PUL and PDL pins to 7.3 and 13.6 fF. Fix: every pin's first stage fixed at
  6.5 fF; the pull-down chain is left about 20 ps late (pull-downs are off in the lane).
- Still open: main-to-push skew at the gates is 23 ps at slow against the 10 ps budget (6.8 ps at
  the pad), gate edges 70 to 86 ps at slow and 36 to 47 ps at fast against 40 to 80 ps (txdrv
  bench).

## Crosstalk bench (benches/xtalk.py)
- A 2 ps maximum step landed just short of a PWL corner and stopped the run ("timestep too
  small"). Fix: 10 ps maximum step.
- The sweep showed a 3-UI push because the bench toggled SGN every pair, while tx_xtd expects a
  static SGN. Fix: one SGN per deck, as in the lane.
- Under the swapped-sign fault the bench printed no figure: zero_lsb divided by a step that did
  not exist. Fix: the step falls back to the one the timing sections imply, with a 1 mV floor.

## RX front end (rx_term, rx_vref, rx_slicer)
- Slow decisions: the flipped StrongARM's latch regenerates with about 0.1 V of summed overdrive,
  and both outputs rose to about 0.5 V, near the NOR latch's threshold (Q after 700 ps). Fix: two
  inverters buffer OP/ON before the NOR latch, the first with its threshold above that bump.
- Kick-back asymmetry: IN reached its gate through a pass gate and VREF did not. Fix: VREF passes
  through an equal, always-on gate.
- Decision memory: an NMOS equaliser is off at about 0.6 V and left 8 to 12 mV of memory of the
  last decision. Fix: XP/XN fully reset to VSS (costs about 60 ps at slow).
- Trim: offset binary with 16 units on one side and 15 on the other jumped about 20 mV at the
  15 to 16 carry; source-side switches left floating nodes; drain-side switches gave a 42 mV
  code-dependent offset; off units at VSS conducted once XP/XN rose; unscaled gate switches made
  7 to 8 and 23 to 24 non-monotonic; equal units gave unequal steps on the two sides. Fixes: sign
  and magnitude decode with one unit a code, unit gates switched between VREF and VDD, switches
  scaled with their group, IN-side units L 0.28 um and VREF-side 0.20 um.
- rx_vref: PMOS wells tied to the tap forward-biased at 125 C and left VREF 26 mV low. Fix: wells
  on VDD. A 20 kohm ladder with 150 fF decoupling missed half a step 24 ns after a full-scale step
  at slow. Fix: 14 kohm ladder, 37 fF decoupling (14.5 / 18.5 / 11.5 ns at typ / slow / fast).

## RX clock and deserialiser (clk_rx, rx_des)
- The first clk_rx (stage 1 at 12/19 um, gate 6 um) stalled: stage 1 drives CKN's whole load
  through the always-on gate (delay 166 to 255 ps, CKN duty -15 % at slow). Fix: stage 1 at
  100/200 um, gate 30/33 um, a 5 pF coupling capacitor.
- CKP/CKN skew lopsided between edges. Fix: the gate's NMOS at 30 um centres both edge pairs
  within +-6 ps.
- The feedback rppd drawn 0.75 um wide carried 2.4 mA/um at its peak. Fix: 6 um wide, same 0.44 kohm.
- clk_fanout15's copy of the slicer's tail PMOS, drain on VDD, drew 24 % more charge than the real
  pins. Fix: narrowed to 6.8 um; the clkrx bench checks the match at every corner.
- handoff bench: 10 errors in 32 bits because VREF went through rx_term only while the data also
  passed io_pad's strap (the +-20 mV bits were +15/-25 mV). Fix: VREF through the same parts.
- The capture-window search stopped on a half-resolved flip-flop output at slow. Fix: judged half
  a period after the edge, a mid-rail output counts as a failed capture.

## Lane bench (lane/lane.spice, benches/lane.py)
- Trapezoidal integration diverged (pads at hundreds of volts about 2 ns in) with the channel's
  skin-effect R-L ladder. Fix: method=gear in the lane decks.
- `.options interp` stopped writing rows at about 9 ns. Fix: `linearize` before `wrdata`.
- The marker window assumed under 6 UI of TX latency; the real TX has 9.8 UI. Fix: marker edges
  searched anywhere after the marker bit, the serialiser's pipeline measured from DE/DO.
- The aggressor step of the latency run landed on the marker edges' near-end crosstalk (8 mm line,
  about 1.7 ns of flight). Fix: the step moved to 26 ns.
- The first whole-lane run failed alignment with 31 of 128 bits wrong: the words changed on the
  CK200 edge, so D4..D7 carried the next word. Fix: the bench takes the TX logic timing of
  doc/interfaces.md (CK400 +500 ps, CK200 +1000 ps, words at 2250 + 5000 w ps).
- Run time: about 2,300 PSP transistors take 23 CPU seconds per simulated ns with the default
  solver settings; reltol 2e-3 and trtol 20 halve the time points (edges move under 5 ps in 8 ns
  runs). KLU was 12 % faster on a 12 ns run but warned of a singular matrix at a PSP noise node in
  the latency run's operating point, which the runner refuses; it is not used. A lane corner still
  costs about 35 CPU minutes against the 6 minutes planned.
- The first lane runs sampled about 90 ps after the eye centre (clock-shift constant 0). Fix: the
  constant from the clkshift block run (below).

## Forwarded clock shift (benches/clkshift.py)
- The first deck ran 563 s a point (5 ps step limit, default tolerances, rx_vref on transistors).
  Fix: the lane deck's integration settings and a bench VREF at the lane's code-48 value; 2.2 to
  2.7 minutes a point (edges move about 22 ps later against the 5 ps settings, their difference by
  4 ps at most).
- A glitch while clk_rx settles broke the check that ties each decision to its clock edge. Fix:
  only decisions in the judged bits are checked; the pattern starts after two idle pairs.

## Set-up (Makefile, .ci/run)

- `make lane` on a fresh clone with an empty HOME stopped after 33 minutes of simulation with
  "No module named 'matplotlib'". Only .ci/run made the Python environment, and huixt/eye.py
  imported matplotlib inside its plot function, after ngspice had run. Fix: one target,
  `make venv` (build/venv from the pinned requirements.txt, with python3.11), makes the
  environment for `make lane`, `make test`, every fragment's target and .ci/run. The benches
  import matplotlib and scikit-rf at the top, so a missing package fails before any simulation.
- channel/check.py still wrote its plot to docs/channel.png after the folder became doc/. Fix:
  its default is doc/channel.png.
- `make lane` on a fresh clone with an empty HOME stopped again after the Python set-up, now with "there is
  no file build/extracted/rx_slicer_reduced.spice" (design review R4-7). The lane configuration simulates the
  drawn slicer's extracted netlist, and only `make test` built it. Fix: every target that runs `signoff sim`
  on the lane configuration, and pytest, which checks the extracted netlist's couplings, depends on
  `layout extracted`. The layout and its reduction wait for the Python environment, which `make -j` could
  otherwise still be making. A fresh clone of commit 90268dd with an empty HOME then ran `make lane` to
  its figures in 27:45 on two cores (0 errors in 128 bits at typ, extracted slicer).

## Logic (rtl/, tests/rtl/huixt_loop_tb.sv)
- The sideband requester sent every request twice: the sender's done pulse came with busy already
  low, so the requester, still waiting to send, started the same frame again. A frame corrupted on
  the wire was then answered through its copy and no retry was ever counted. Fix: the requester
  leaves its send state when its frame starts, and the ACK time-out runs from the frame's end.
- The loop bench's reset check found outputs unknown that were known: Icarus 13 gives $isunknown
  of a concatenation as true for some known values. Fix: one XOR reduction a port, compared with x.
- Icarus refused an enum ternary in the sequencer ("requires an explicit cast"). Fix: if/else.

## Statistical model (huixt/model.py, channel/fit.py)
- The vector fit of the skin law down to 1 MHz placed a pole at 1.0 MHz, and the far-end step
  still lacked 5 mV of its level 64 UIs after the edge. The ladder follows the law only from its
  f_min and runs to R_dc below it. Fix: the fit takes DC from R_dc and the points below f_min from
  the ladder's own skin network (lowest pole 4.8 MHz). The tail still needs about 200 past
  cursors to settle within 50 uV.
- With the fit's DC enforcement on, the worst S error rose from 0.002 to 0.02-0.05. Fix: DC
  enforcement off. The DC error is 3e-5, and the model scales the far-end swing to the DC levels
  anyway.
- Rounding each cursor to the 0.1 mV bin dropped the tail, whose cursors are 0.01 to 0.3 mV.
  Fix: running sums outward from the decided UI are rounded, so a long run keeps its sum within
  one bin.
- The jitter mixture first wrapped round the UI and mixed the eye's right end with its own
  rising edge. Fix: the phases run past both ends of the UI by the jitter's reach.
- The first eye took 11 s, half of it in grouping equal shifts with np.unique. Fix: groups keyed
  by the shift rows' bytes, and each state's window narrowed to what it can still reach.
- A channel description without one of the `[ladder]` keys stopped the model with a KeyError traceback
  (design review R4-11). channel/rlgc.py read only the line and coupling tables, and the fit took the ladder's
  keys as it needed them. Fix: rlgc.load checks the `[ladder]` table and names a missing or wrong key.
- The model cut every edge record at 400 ps without notice, while the blocks bench writes records until both
  edges settle within 0.1 %, 398 to 436 ps in tests/cases/params_*.json. The cut edge held its value at
  399 ps into every later bit. On params_slow.json (436 ps) the noiseless eye at SGN 1, magnitude 0 reads
  427.0 mV cut and 429.3 mV whole, the 1e-12 height 435.7 and 436.1 mV (model). Fix: an edge span of 1 ns,
  and a longer record is refused with its length.
- A noise of 1 V rms, a unit slip, ran to a closed eye with exit 0. Fix: noise and random jitter are bounded
  once in the model, 0 to 50 mV and 0 to 50 ps rms. At either top the 1e-12 eye (14 sigma) is closed on any
  swing and UI of this lane. A parameter file or a Link outside them is refused.
- No code widens the eye, on the product channel or on a stronger-coupled test channel (21 %
  FEXT). The push lifts ones only, and its post-cursor delays the next falling edge. The best
  code gains about 1 mV of height at a cost of under 0.001 UI of width. The test that asks for a
  wider eye is kept as a listed miss.

## Logic bench (tests/logic/, benches/logic.py, huixt/train.py)
- The lane read its 92-bit input vector through cocotb's per-bit value check, about 5 s of a
  26 s bring-up. Fix: the binary string is parsed whole.
- One model call a core word cost more in fixed overhead than in decisions. Fix: four core words
  a call, with the RX codes of that moment, so a Vref or trim change reaches din within about
  five core clocks, inside the 12 that the sequence waits.
- The first closed-eye case raised the model's noise to 0.25 V rms, and calibration failed first
  (CAL_FAIL 0x31), since the noise reaches CAL decisions too. Fix: VREF ripple of 0.6 V peak to
  peak, which only data decisions see; the case now ends in NO_EYE 0x41.
- Writing T_STEP1 during step 1 ends step 1 at once, so a RESTART written after it read the
  error of the first run. Fix: each time-out register is written during step 1 with no RESTART.
- A TX reset at the rising edge of ready cut the ACK of SET_MODE PAYLOAD on the wire. The RX
  receiver dropped the cut frame together with the RESET frame behind it, and restarted only on
  the RESET sent again after T_ACK: ready stayed high 429 core clocks, and the words the TX end
  sent after its reset were delivered as payload meanwhile. The bench allows four frames and
  T_ACK (512 core clocks). Still open in the RTL: the TX end could hold its line idle for one
  frame time after reset, so that a receiver inside a cut frame ends it before RESET starts.
- On the strong-coupling channel (tests/cases/channel_strong_fext.toml, typ) the scan chose SGN
  0 MAG 4 and the model's best code is SGN 1 MAG 1. The model's 1e-12 width is 0.842 UI at both
  code 0 and SGN 1 MAG 1 (it ranks by height, 473.6 against 470.4 mV), and all 32 phase windows
  of the scan lie within 55 to 57 steps. No code widens the eye by a phase step (0.016 UI) on
  that channel, so the scan cannot find the model's code. The case stays in and fails.
- The bench costs 550 to 880 CPU s (8 cores under load), not the 2 CPU minutes planned. Each of
  the 26 whole bring-ups is about 43,000 core clocks, most of them the sideband round trips of
  pass 2 (about 130 core clocks a phase point), and DecisionLane.decide takes about 60 % of the
  CPU time (a Python loop a bit, with the trim shift computed for each bit).

## Blocks bench (benches/blocks.py, huixt/blockmeas.py)
- Training on the first measured parameter files stopped with NO_EYE (0x41): pass 1's Vref
  window ran from code 0. The edge shapes had been cut where they came within 1 % of their
  levels, so the rise ended at 0.991 and the fall at 0.0055. The model holds an edge's last
  sample, and that 0.3 % difference, summed over the 200 past cursors it carries, put the zeros
  up to 90 mV below VSS at typ. Fix: each edge is scaled to its own first and last samples, cut
  where both shapes are within 0.1 % of their ends, and its last samples are set to exactly 1
  and 0.
- tx_final's latches come up in either state at the operating point, so D sat high for the
  first period and the first rising edge of the TX run never came. Fix: the first CK800 period
  clocks zeros through, and pair 0 is launched on the second rising edge.
- The first +20 mV resolve decision followed a one, so Q had no edge to time. Fix: a -20 mV
  decision sets the latch first, and only the four decisions after it are timed.
- The slicer inputs came out about 3 mV below the levels asked for, because io_pad's 1 ohm strap
  sits between the bench source and rx_term. Fix: the DC run measures the input's gain through
  io_pad and rx_term, and every slicer run uses it.
- The push edges were searched around the main edge's latency. With slow main edges (a trial of
  tx_pdrv's last main stage at a tenth of its width) the push fell outside that window and the
  bench stopped. Fix: each push edge is the steepest step in a window that starts after the main
  edge, and the pushes come three UIs after the rise.
- With a weak main segment the clock run's IN, sized from the far-end high level, never crossed
  VREF, so the kick could not be measured. Fix: IN swings between VSS and twice VREF_CAL.
- The tx_pdrv trial also slowed the clock lane, and clk_rx had not settled within the clock
  run's 9.3 ns (periods 1254 and 1252 ps at slow), so the bench gave no eye. The committed
  model fault is therefore tx_driver's main resistor at a tenth of its width, which leaves the
  clock lane able to clock the slicers: the model's eye at slow is 96.7 mV, 0.91 UI, and the
  margin scan stops with NO_EYE.

## Vref DAC (rx_vref as an R-2R ladder)
The 218-unit ladder with its two-level select (526 transistors) was replaced by a 7-bit R-2R
ladder of identical rppd units (8.0 kohm) switched by inverters, whose MSB node is VREF, scaled
into the range by an rppd divider (12.0 kohm to VSS, 262 kohm to VDD) and decoupled by 0.44 pF of
cap_cmim: 29 transistors and 25 resistors.
- The first cut lengthened each series resistor by half a switch's on-resistance, with 4 / 12 um
  switches (about 170 ohm), so that a leg was twice the series element at typ. At fast the
  switches are about 20 % stronger, the ladder was over-compensated and the MSB carry step reached
  6.28 mV against 6 mV (rxfront code sweep at fast; 4.84 mV at slow). Fix: every ladder resistor
  is the same unit and the switches are 24 / 72 um (about 28 ohm, under 0.2 % of a leg), so their
  on-resistance can only lower the carry steps.

Figures of the rxfront bench's vref runs (schematic; code sweep, 0 -> 127 -> 0 -> 63 -> 64 with
two slicers in reset, and the two-slicer decision run at the code nearest 0.3 V). The crossed
corners ran with the corner header given through SIGNOFF_HEADER, SIGNOFF_VDD and SIGNOFF_TEMP.

| corner | VREF at code 0 / 127 | largest / smallest step | monotonic | settling to half a step | ladder power | VREF ripple over decisions |
|---|---|---|---|---|---|---|
| typ (tt, 1.2 V, 25 C) | 0.0181 / 0.6029 VDD | 5.54 / 5.14 mV | yes | 14.7 ns | 142 uW | 4.0 mV |
| slow (ss, 1.14 V, 125 C, wcs) | 0.0181 / 0.6030 VDD | 5.27 / 4.80 mV | yes | 18.0 ns | 115 uW | 3.2 mV |
| fast (ff, 1.26 V, -40 C, bcs) | 0.0181 / 0.6029 VDD | 5.82 / 5.46 mV | yes | 12.0 ns | 176 uW | 5.2 mV |
| ss, 1.14 V, -40 C, wcs | 0.0181 / 0.6029 VDD | 5.27 / 4.87 mV | yes | 17.4 ns | 118 uW | 3.4 mV |
| ff, 1.14 V, 125 C, bcs | 0.0181 / 0.6029 VDD | 5.27 / 4.84 mV | yes | 14.0 ns | 144 uW | 4.8 mV |

The ladder's 142 uW at typ is 0.089 pJ/bit (budget 0.1), 0.11 pJ/bit at fast. The old ladder in
the same decision run rippled 9.0 mV at typ and 11.9 mV at fast. The threshold shift against a
stiff VREF (vref_kick_mv) is 0.0, +0.4 and -1.2 mV at typ, slow and fast. In the lane at typ the
kick after slicer 0 and slicer 1 peaks at +6.9 and +2.5 mV (first lane +15.4 and +6.0 mV), and
VREF spreads over 2.2 mV at the sampling instants (first lane 4.1 mV).

## Lane deck cost (benches/lane.py)
- Plain KLU had been dropped for a singular-matrix warning in the latency run. With `noopiter`
  the operating point goes straight to gmin stepping, which gave no warning at typ and slow, but
  at fast it still warned once at tx_driver's main node. Fix: `rshunt=1e12` (1 pS from every node
  to ground) with `klu noopiter`; no warning at any corner.
- KLU words a singular matrix as "KLU Matrix is SINGULAR" and "Singular Node", which the runner's
  pattern ("singular matrix") would have let through. Fix: any line with "singular" fails a run.
- The even and odd aggressor streams changed 0.1 ps apart (DE and DO were timed separately), and
  at typ their corners fell 1.9 ps after the forwarded clock's, so each change cost the simulator
  extra breakpoints. Fix: both streams change at one instant, moved by up to 5 ps onto a corner of
  CK800 or the forwarded clock.
- The first agreement file was refused: slicer 1's sampling instants wander by 11.7 ps at typ,
  against a 10 ps check. Fix: the check allows 25 ps (a bit placed in the wrong UI is a whole UI
  off), and the file carries each slicer's spread.

Settling bits went from 40 to 16 and the compared window from 136 to 128 or 136 bits (whole words,
>= 127): with static codes VREF starts at its operating point and moves only by the kick-back
(within 1 mV of its final level by 15 ns at typ), and clk_rx's coupling node settles by 6 ns, while
bit 16 is sampled at about 18 ns. The lane deck runs 112 ns in place of 132 ns.

Lane bench at typ, before and after (schematic; PRBS7 victim, PRBS9 and PRBS11 aggressors; Vref
code 48, trims 16 and 16, crosstalk code 10 with SGN 1, from a codes file). CPU time is ngspice's,
which grows by about a third when the 8 cores are loaded (load average 10 for the second run).

| | before (526-transistor ladder, Sparse, 40 settling bits) | after |
|---|---|---|
| PSP transistors in the deck | 2,334 | 1,837 |
| lane deck time points, simulated time | 12,381 over 132.2 ns | 9,773 over 112.2 ns |
| whole bench CPU (latency run and lane deck) | 18.4 min | 9.9 min; 12.9 min loaded |
| lane deck transient analysis | about 17.4 min | about 9.3 min; 12.5 min loaded |
| errors in bits compared | 0 in 136 | 0 in 128 |
| eye height at the slicer input, sampling instants | 452.0 mV | 453.0 mV |
| energy per bit (clock lane / 16) | 6.19 pJ | 6.11 pJ |
| push offset at the near-end pads, worst | -15.3 ps | -15.6 ps |

Edges at the near-end pad, the slicer input, CKP/CKN and WCLK lie within -5 to +4 ps of the
earlier run (mean shift under 1 ps). Slow and fast after the change (schematic, same codes):
slow 0 errors in 128 bits, eye 432.7 mV, 5.03 pJ, push offset -11.8 ps, lane deck 9.6 min; fast 0 errors in 128 bits, eye 472.4 mV, 7.42 pJ, push offset -13.4 ps, lane deck
12.7 min loaded. The slicers sample 251.5 / 249.1 ps (typ), 294.5 / 291.0 ps (slow) and 243.9 / 242.7 ps (fast)
after the start of the UI they decide.
In the final typ run (with rshunt) the pad, slicer-input and CKP/CKN edges lie within -3 to +5 ps
of the earlier run, and rx_des's divider came up one CKP period later, which moves the word
boundary, as its missing reset allows.

## Logic bench and TX reset, second pass (tests/logic/, benches/logic.py, huixt/model.py, rtl/huixt_tx.sv)
- The strong-coupling case cannot pass: its linear channel with equal rise and fall edges delays
  a rising victim under rising neighbours (which the push cancels) exactly as much as a falling
  victim under falling neighbours (which no push reaches). It stays in as a listed miss, printed
  by the bench and left out of logic.failures.
- A condition where cancellation sets the width needs the rising victim to suffer more than the
  falling one. Symmetric edges with kc = 0 or kl = 0.9 gave no gain; a fast rise with a slow
  fall narrowed the eye (the slow falling victim is moved most by the dip). A slow rise (240 ps)
  with a fast fall (40 ps) held off 60 ps gave +0.8 to +1.9 phase steps, capped by the product's
  push legs at MAG 15. Test condition kept: tests/cases/params_cancel.json (those edges, push
  legs at 0.15 of the product's resistance, written by tests/cases/cancel_params.py) on
  tests/cases/channel_cancel.toml (the strong channel with kc = 0). Model, typ: 1e-12 width
  0.781 UI (50.0 steps) at code 0 and 0.821 UI (52.6 steps) at SGN 1 MAG 3, the best code.
  Widths stay within 0.15 steps from MAG 3 to 15, since the left edge then sits at the rising
  victim with quiet neighbours.
- On that plateau 8 words a scan point let SGN 1 MAG 12 pass one phase more by chance (56 steps
  against 55), and the scan chose it. Fix: the case scans with W_SCAN 64, the reset value. The
  scan's windows were then 50 steps at code 0 and 54 to 55 steps from SGN 1 MAG 2 on, and it
  chose SGN 1 MAG 3 as the model did. Both rankings fall back to the smaller magnitude on the
  plateau (the scan by its tie rule, the model because the height falls with the magnitude).
- The push current did not converge for legs much stronger than the line (MAG 12 at a third of
  the product's resistance). Fix: the iteration is damped when its loop gain reaches 0.8; below
  that the plain step, and its result, are unchanged.
- Still open: with the measured typ file and a 240 ps rise, Link.eye raised a ValueError in
  place of a closed eye when no phase opened at 1e-12 (the threshold came out NaN).
- Bench cost: DecisionLane.decide now forms its decisions as arrays and resolves in order only
  the bits whose outcome the VREF kick can turn; it gives the same decisions as the per-bit loop
  on a recorded stream (tests/cases/decision_stream.json). The 16 offset bring-ups became 9:
  each whole training of the bench runs at its own lane offset (the reset case restarts the
  lane at a new offset with each reset). Whole bench: 523 CPU s, 162 s on 4 workers, against
  550 to 880 CPU s before and 2 CPU minutes planned. A 43,000-clock sequence still costs about
  30 CPU s, 13 of them in Icarus.
- Still open: the ALIGN offset is not the lane offset (lane offsets 5 and 13 both locked at
  ALIGN 13), so distinct lane offsets do not show all 16 ALIGN values.
- A TX reset at the rising edge of ready cut a frame on the wire and the RX end restarted only
  on the RESET retry (429 core clocks). Fix: the TX end holds its line idle for 64 core clocks
  after reset before RESET. Ready now falls 128 core clocks after the reset; the bench allows
  140 (was 512). The loop bench's TX reset, which cuts no frame, now delivers 140 words before
  the restart (was 76).

## Crossed corners (benches/crossed.py)
- clk_rx at ss, 1.14 V, -40 C with passives wcs: CKN rose 15.3 ps after CKP fell, against the
  +-10 ps of clk_fanout_skew (clkrx bench, schematic). Both devices of the always-on gate are barely
  on at mid-rail there, and stage 2's inverter switched low against the gate's midpoint. Fix: XPT
  33 to 40 um and XP2 120 to 150 um; the worst skew over the seven corners is now 7.2 ps at that
  crossing and -7.1 ps at ff, 1.14 V, 125 C. The clk_rx delay at typ moved from 85.8 to 87.7 ps,
  so the sampling instant moves 1.9 ps against the forwarded clock's constant, set at typ; the
  clkshift bench was not run again. The row clk_fanout_skew_cold holds 1.14 V and -40 C.
- XP2 at 12 fingers of 12.5 um made the clkrx bench's operating point at tt, 1.14 V, -40 C run into
  NaN (old cell and 149 um both converge). Fix: 15 fingers of 10 um, as before the change.
- Still open at the crossings, with their pending keys: clk_rx delay drift (100 ps), tx_pdrv
  skew at the gates (24.1 ps at ss, -40 C), slicer resolve (491 ps at ss, -40 C) and trim reach
  and step.

### Sampling placement at ss, 1.14 V, -40 C

The blocks bench was run at ss_cold (ss, 1.14 V, -40 C, passives wcs) by `python3 benches/crossed.py
blocks --at ss_cold` on commit a5cede3. Its cells were the schematics with the drawn slicer's
extracted netlist (build/extracted/rx_slicer_reduced.spice), as signoff/huixt.toml gives them to the
lane. The eye and margins below are the model's, built from those block runs, at the trained code
(Vref 49, trims 17 / 17, crosstalk SGN 0, magnitude 6). The placement is half the eye width less the
sampling margin. The bench prints the worse slicer's margin, and each slicer's own is the model's
margin at its instant (Link.eye on the run's params.json).

| slicer | instant after the UI start | aperture | sampling margin | placement |
|---|---|---|---|---|
| 0 | 404.3 ps | 72.7 ps | 0.269 UI | 0.183 UI |
| 1 | 412.0 ps | 75.3 ps | 0.256 UI | 0.196 UI |

- The 1e-12 eye is 0.904 UI wide and 463.3 mV high. The bench's sampling_margin_ui is 0.256 UI, so
  the placement is 0.196 UI, against 0.155 UI at slow (sign-off run of commit fa6f956) and the
  estimate of 0.184 UI in design review R5-3. MIN_SIDE's default of 5 steps accepts up to 0.197 UI,
  which leaves slicer 1 0.0013 UI (0.8 ps). A 0.55 UI eye placed as here keeps 0.079 UI (5.08
  steps) on its late side.
- First run: the aperture measurement stopped on "zero_crossing: 0 sign changes the right way and
  0 the wrong way, need exactly one". ss_cold is not in clockpath.DELAY, and the bench took typ's
  243 ps for a clock path that takes 331.7 ps there. Every slicer run's clock edge came 87 to 91 ps
  after the bench had placed it, so the IN steps meant for 0 to 120 ps after the edge came at -82,
  -41, -2 and +38 ps, all ahead of the aperture, and every decision saw the high level. The trims
  also changed 160 ps after the other slicer's edge rather than 250 ps. Fix: a corner outside
  clockpath.DELAY measures the delay first in a run of its own (the clock path with both slicers on
  a static IN for 8 periods, the last 3 edges of each phase within 2 ps) and places its slicer runs
  with it. The run costs 13 to 14 CPU s, and the slicer runs' edges then came within 5 ps of where
  they were placed. typ, slow and fast keep the table, and their slicer decks are the same text as
  before. The delay run made by hand at typ on the same cells (Bench.clock_delay, commit a5cede3)
  gives 247.1 ps with the extracted slicers, against the table's 243 ps from schematic slicers.

## Logic bench, ALIGN at every offset, and the closed model eye (tests/logic/, benches/logic.py, huixt/logiccheck.py, huixt/model.py)
- Lane offsets 5 and 13 both locked at ALIGN 13. Cause: the receive FIFO pairs din bytes from
  the wclk edge on which its reset releases, and the bench released its resets at whatever
  phase the previous test had left, so the pairing added a byte to the lane offset or did not.
  A probe of the aligner's marker search in MARKER mode, with the release held at each of the
  two phases, gave ALIGN = lane offset + 8 x pairing (mod 16) at all 16 lane offsets. The lane's
  56 bits of fixed delay and the 8 bits by which its ticks lag the TX words make whole words.
  Fix: resets release 1 ns after the lane's tick (pairing 0) or 6 ns after it (pairing 1), and
  every training checks ALIGN against its lane offset and pairing.
- The reset case's first training cannot show its offset with payload, since its TX reset must
  come at the rising edge of ready (the frame cut on the wire) before any payload. A tenth
  bring-up takes its place: 17 whole trainings, of which 16 lock at ALIGN 0 to 15 once each,
  9 at pairing 0 and 7 at pairing 1, each followed by 80 payload words whole and in order. The
  case alignment_every_offset fails for each ALIGN value that no such training shows.
- Statistical eye: when no phase had both tails reach 1e-12 within the grid, the eye came back
  with height -inf and a NaN threshold (an RC pulse of 2 UIs with 50 mV rms of noise, or the
  provisional typ link with 150 mV rms). The ValueError with a 240 ps rise on the measured typ
  file was not reproduced here: that edge gives 453 mV and 0.854 UI at SGN 1 MAG 0 on the
  product channel, and 466 mV and 0.779 UI on channel_cancel.toml with the test condition's fall.
  Fix: once no phase is finite, phases without a boundary take the grid's ends, so a closed eye
  reads a finite negative height (a bound on it), width 0, margin -1 UI (no open phase at the
  instants' threshold) and a finite threshold.

| run (model lane, Icarus) | failures | cases | listed misses | CPU s in the simulators | wall, 4 workers |
|---|---|---|---|---|---|
| python3 benches/logic.py | 0 | 30 | 1 | 523 | 172 s |
| the same with tests/faults/calibration_early.patch | 11 | 23 | 1 | 522 | 189 s |

## rx_slicer layout

First drawing, replaced (section "rx_slicer redrawn mirrored" below). The slicer was drawn flat by layout/rx_slicer.py (`make layout`, build/layout/rx_slicer.gds). Each finger is its own
active island with source, gate and drain brought to three Metal2 columns 0.42 um apart, so rows sit on a 1.3 um slot
pitch. Every net of a row has one Metal3 track in the channel above it, and a net found in several channels joins
them with one Metal4 trunk. The input pair is placed ABBAABBA with the tail split around it and the latch PMOS as ABBA
in the middle, and the latch NMOS as ABBA between the reset switches, with shorted dummies at the row ends. The 32 trim
units fill two rows, XP and XN units alternating. XM3 to XM6 became two fingers each in the schematic for the ABBA
placement, and the schematic's estimated wire loads were taken out because signoff's LVS refuses ideal elements.

| run (signoff/huixt_slicer.toml, extracted layout) | result |
|---|---|
| signoff run --only drc,lvs,pex | DRC clean, LVS 124 devices and 13 ports match, area 3812 um2 |
| wiring capacitance (pex, C only) | 938 fF in all; XP 47.6, XN 46.5, OP 28.4, ON 31.1, TAIL 61.8, G1 19.7, G2 25.7, CK 17.2 fF |
| the same with tests/faults/trim_open.patch | LVS fails: one sg13_lv_pmos more in the layout, its gate open |

- First DRC: NW.d and NW.e (the 0.64 um tall well ties stood out of the well of the 0.3 um unit rows), pSD.b (one
  pSD box a finger left notches between fingers of unequal width), and contacts off the 5 nm grid. Fix: the well
  covers the tie's height, one pSD box covers a row's PMOS fingers, and contact centres are snapped to 5 nm.
- Wiring on the decision nodes is about 25 times the old estimate. XP reaches 16 unit drains over two 22 um rows,
  eight pair fingers and the latch, about 46 um of Metal2 and 56 um of Metal3, every piece at minimum space to its
  neighbours. Giving the fast nets the first tracks took XP from 56.8 to 47.6 fF. A blank track between the fast
  nets took it only to 46.5 fF and grew the cell to 4245 um2, so it was not kept. Resolve time on this netlist is
  the slicer bench's to judge; a shorter XP and XN needs the units on a tighter pitch next to the pair.

## Slicer bench

benches/slicer.py runs both lane slicers of one mismatch sample on rx_vref, io_pad and rx_term, each Q into
rx_des's input stage. Calibration is found by the RX end's own step 2 in Icarus (tests/logic/slicer_calibration.py).
The calibrating slicer answers each trim code the logic asks for with the transistor decision recorded at that code
and VREF_CAL, repeated for all 16 counts. ngspice devices make no noise in a transient, so repeated decisions at one
settled code are equal.

- A trim change kicks VREF. Switching trim units on connects their gates, held at VDD while off, to VREF, and the
  ladder takes several ns to recover, up to 40 mV above its DC value at the change from code 23 to 24. A sweep of one
  cycle a code therefore decides on an unsettled VREF, where the logic waits 12 core clocks. Fix: the codes next to
  the sweep's first one are decided again from their own operating point, widened until a settled 0 sits below a
  settled 1, and those decisions replace the sweep's in the table that the logic reads.
- A threshold from the line through a pair of decisions at +-16 or +-20 mV was up to 2 mV off a 0.4 mV ramp at typ
  (nominal devices), and the first decision after an operating point was off as well. Fix: one more decision at the
  pair's threshold, read with the pair's gain, and the first cycle after each operating point is never read. At typ
  the two methods now agree within the ramp's step (raw 5.7 and 5.8 mV against 5.3 to 5.7 mV, residual at trim 17
  2.0 and 1.8 mV against 1.7 to 2.1 mV).
- Offset calibration at slow misses on some mismatch samples (schematic, slicer bench, seeds 1 to 16 at slow).
  With CAL = 1 both input gates hang on VREF, while in use G1 is on IN behind io_pad and rx_term and only G2 is on the
  ladder. The offset seen in CAL mode then differs from the data path's by up to about 30 mV. Seed 9 has +16.0 mV of
  raw offset, the logic keeps code 13 (the first code with ones in CAL mode), and the residual is 22.1 mV against
  12 mV. Seed 11 leaves 14.6 mV. Cause and fix are open. The kick-back of the input pair into the ladder's impedance
  differs between the two modes, and it is the first suspect.

## Blocks bench on the extracted slicer (benches/blocks.py, rx_slicer layout)

With the drawn rx_slicer in the lane configuration, `signoff sim signoff/huixt.toml blocks --corner slow` stopped in
the slicer's threshold run with "zero_of_line: slope 0.123 has the wrong sign". The figures below come from runs of
the bench's own slicer deck (`Bench.slicer_run`) on the extracted netlist (capacitance only) that signoff wrote for
that run, both lane slicers at VREF_CAL, trim code 16, each measured decision preceded by one at -150 or +150 mV.

- The read index was taken where the larger |OP - ON| of the first pair reached 60 mV. On the extracted slicer every
  decision reaches about -45 mV of OP - ON at the clock edge and -57 mV 40 ps later whatever the input, so the pair
  was read before the input had moved it. Fix: a pair is read once its two imbalances stand 60 mV apart
  (`blockmeas.separation_index`). The bench still stops, at slow with "slope 0.6693 has the wrong sign" and at typ
  with "slope 1.765", now on the slicer's own faults below, which the measurement should not hide.
- Offset far beyond the trim range. At typ a decision at -71 mV after a zero still gives a one, so the threshold
  lies below -71 mV, where the trim reaches about +-50 mV. The schematic slicer had about 5 mV. CK couples 3.54 fF to
  XP against 0.50 fF to XN, and 1.83 fF to OP against 0.62 fF to ON. In a trial with those two capacitors set to
  the XN and ON values the typ threshold came to -33 to -24 mV after a zero. The rest was not traced device by device. The other unequal
  couplings are ON to XP 4.45 fF against OP to XN 2.98 fF, G1 to XN 2.61 fF, XP to VDD 8.90 fF against XN to VDD 4.18 fF.
- Decision memory at slow. XP and XN end each decision near 1.1 V, and the 0.5 um reset switches (MR3, MR4) discharge
  XP (47.6 fF) together with TAIL (61.8 fF), which drains through the input pair. After a one, XP is still at 71 mV
  and XN at 47 mV when CK falls again, and OP sits 29 mV below VSS. In a trial with MR3 and MR4 at 2 um both
  histories gave a threshold between -100 and -60 mV.
- Fix: open, in the layout and its schematic. CK has to pass XP/XN and OP/ON symmetrically or shielded, the XP/XN
  reset has to be sized for the drawn loads, and the cross couplings onto XP/XN made equal.

| corner | previous decision | slicer 0 threshold, mV | slicer 1 threshold, mV |
|---|---|---|---|
| slow | zero | -45 to -30 | -45 to -30 |
| slow | one | -129 to -99 | -100 to -80 |
| typ | zero | below -71 | below -71 |
| typ, CK couplings equal (trial) | zero | -33 to -24 | -33 to -23 |
| typ, CK couplings equal (trial) | one | -52 to -33 | -52 to -33 |
| slow, MR3 and MR4 at 2 um (trial) | zero or one | -100 to -60 | -100 to -60 |

## Slicer offset calibration and the input pass gates (rx_slicer, benches/slicer.py)

- CAL mode missed the data path's offset because the two modes reach G1 through different pass gates. At the clock
  edge the input pair kicks both gates up by about 150 mV, and through the 1 um gates (about 1.2 kohm) they came
  back over about 200 ps, which at slow is the whole decision. The gate's mismatch then sets part of the offset, and
  CAL mode uses MTG2 where data uses MTG1. Trials on sample 9 at slow (schematic before the wire loads were put
  back, VREF_CAL, trim held six cycles a code, IN at VREF's level in data mode) gave the lowest code deciding 1 in
  the table below. VREF's impedance was ruled out. An ideal VREF in the trial deck or 1 pF on it left the codes as
  they were, and data mode with IN tied to the ladder's own node matched data mode on the line. rx_vref stays in
  such trial decks on a dummy node, because leaving it out changes every later device's mismatch draw.
- Fix: the four pass gates are 12 um (four 3 um fingers in two rows of their own, the IN, CAL and G2 fingers
  interleaved). The kick on the gates is below 20 mV. CAL and data mode then differ by 2 codes, both
  slicers the same way.

| trial (sample 9, slow) | slicer 0 | slicer 1 |
|---|---|---|
| 1 um gates, CAL mode | 13 | 19 |
| 1 um gates, data mode | 23 | 22 |
| 1 um gates, data mode, IN pin on the ladder's VREF node | 21 | 21 |
| 1 um gates, ideal VREF, CAL / data | 13 / 21 | 19 / 21 |
| 4 um gates, CAL / data | 12 / 16 | 17 / 19 |
| 12 um gates, CAL / data | 11 / 13 | 17 / 19 |
| 12 um gates, 1 pF on VREF, data | 13 | 18 |

- Slicer bench cost. The 33-cycle sweep (15 CPU s at slow) decided on a VREF still moving from the last trim
  change, and each of its settling rounds and each later run parsed the deck again. Fix: one ngspice session a
  sample in pipe mode (spice.Session), in which every step starts from its own operating point. The CAL-mode step
  is found by bisecting settled decisions, at most 6 steps for both slicers at once, and the table that the logic
  reads holds 0 below the lowest 1 and 1 from there on. The resolve inputs are aimed at the threshold measured by
  the single decision, and aimed once more cycle by cycle when they miss, because each decision kicks VREF by its
  own sign. A sample costs 19 to 32 CPU s (mean 26 s at slow with the machine shared) against 37 to 48 s before.
- Sample 13 stops on CAL_FAIL at every corner. Slicer 0's data-path offset is -18.1, -24.2 and -30.4 mV at slow,
  typ and fast, and code 0 moves it only to +2.8, +0.2 and -3.6 mV, so the IN side of the trim reaches 21 to 27 mV
  on this sample against the 40 mV planned. The logic is right to stop, and the residual below is the one at the
  code it holds.

| slicer bench (SIGNOFF_SEED 1 to 16 outside signoff, schematic with its wire estimates) | slow | typ | fast |
|---|---|---|---|
| residual, worst | 5.49 mV (sample 16) | 4.99 mV (sample 16) | 7.31 mV (sample 10) |
| residual, nominal devices | 0.41 mV | 0.86 mV | 1.36 mV |
| raw offset, worst / sigma of both slicers | 18.1 / 7.7 mV | 24.2 / 9.9 mV | 30.4 / 12.4 mV |
| resolve of +-20 mV | 434 to 464 ps | 300 to 321 ps | 208 to 229 ps |
| CAL_FAIL | sample 13 | sample 13 | sample 13 |
| CPU a sample | 22 to 32 s | 19 to 31 s | 22 to 30 s |

- Drawn slicer, clock coupling. Every channel now has CK on its lowest track under the row's rail, the decision
  pairs' tracks mirrored about TAIL, and their Metal4 trunks mirrored about the middle with no other trunk
  between them. Couplings below are from `signoff run signoff/huixt_slicer.toml --only pex` (capacitance only),
  before and after the routing change with the 12 um pass gates drawn. DRC stays clean, and LVS matches on a copy of
  the schematic without its estimated wire loads. The area is 4219 um2 (3812 before the pass-gate rows).

| coupling, fF | before | after |
|---|---|---|
| CK to XP / XN | 3.40 / 0.48 | 0.61 / 0.60 |
| CK to OP / ON | 1.38 / 2.02 | 0.52 / 0.63 |
| TAIL to XP / XN | 17.8 / 16.5 | 16.4 / 20.1 |
| XP / XN to VDD | 8.9 / 4.4 | 8.3 / 2.2 |
| ON to XP / OP to XN | 2.45 / 2.98 | 2.82 / 2.37 |
| XP / XN in all | 46.8 / 46.3 | 44.9 / 54.3 |

- The slicer bench on this extracted netlist (run outside signoff with it in place of the schematic) gives at typ,
  nominal devices, thresholds of -6.6 and -7.4 mV at trim 16, where the first drawing was beyond -71 mV. The
  logic keeps code 14 for both slicers, yet the threshold moves only to -6.5 and -6.0 mV. At slow, sample 11,
  calibration stops on CAL_FAIL (slicer 0 decides ones at code 0 in CAL mode). At both corners one decision of
  the resolve step had no valid output 750 ps after its clock edge. The cause is open. The ABBA core row puts XN
  drains beside TAIL sources more often than XP's, and the decision memory at slow is as found with the blocks
  bench. The core row has to be drawn mirrored, with the drain and source of each finger facing alike on both
  sides.

## Lane on trained codes at every corner (benches/lane.py, signoff run)
- With the drawn slicer's layout key in signoff/huixt.toml, the blocks bench stopped at every corner on the
  extracted slicer's offset and memory (section above). Fix: the lane configuration went back to the slicer's
  schematic with its estimated wire loads, and the drawn slicer stays in its own configuration until it is
  redrawn (signoff/pending: slicer_layout). Its LVS there fails on those wire loads, which is listed too.
- After the clk_rx and slicer changes, the lane deck's operating point failed gmin and source stepping at typ
  with KLU, with or without noopiter (singular-matrix warnings in tx_final's latch), while the default sparse
  solver converged by dynamic gmin stepping in 26 s. Fix: the lane deck no longer uses KLU. The deck then took
  11.9 to 13.6 CPU minutes a corner in the sign-off run.
- At slow the logic trained crosstalk code SGN 0, MAG 1, whose push moves the pad by under 10 mV, and the lane
  bench stopped because it could time no push. The push timing holds no row. Fix: it is left out with a note
  when no push can be timed.
- The row clk_fanout_skew_cold (clkrx at 1.14 V and -40 C) stopped at slow (ss, wcs): the clkrx deck's operating
  point failed every stepping and the transient start failed on a pad diode. Fix: rshunt=1e12 in the clkrx deck,
  which converged in a rerun of the same deck.
- A pending row under which nothing fails is itself a failure of the sign-off run. slicer_resolve and
  offset_residual are met on the schematic (slicer bench, 16 samples a corner), so their rows left the list;
  that they are not yet met on the extracted slicer is said under slicer_layout.
- The model's sampling instants (timing.sample from the blocks bench) lie about 48 ps later in the UI than the
  lane's measured ones at typ (306 against 257 ps) and about 23 ps at fast. The agreement row still holds
  (1.5 % at typ against 0.5 % at the lane's own instants), but the sampling margin that the model prints is
  taken at the later instant.
- Under the main-resistor test bug the blocks bench's clock run failed every gmin step at typ with KLU
  (singular matrix at the clock driver's output), so the fault ended in a bench error, which is no catch.
  Fix: rshunt=1e12 in every blocks deck; the same deck then converged with no warning.

## rx_slicer redrawn mirrored (layout/rx_slicer.py, cells/rx_slicer.spice)

The first drawing carried 45 to 54 fF of wiring on XP and XN, unequal between them, and could not be run in the lane.
The script now draws shared-diffusion islands: sources and drains are strapped down to the channel below their row
and gates up to the channel above, so no two risers of a row meet. Every row is a mirror image of itself about x = 0
with the IN-side nets (XP, OP, G1, OPB, RR, Q) on the left and their VREF-side partners on the right. In each channel
a net has one Metal3 track a half, and a pair of nets on both halves takes two mirrored tracks (XP left with XN
right, then XN left with XP right). Metal4 trunks are placed in mirrored pairs, and a net that crosses the axis does
so on a Metal5 bridge. Unless named otherwise, the figures below come from `signoff extract signoff/huixt_slicer.toml
rx_slicer` (capacitance only) and the slicer bench by `signoff sim` on that extracted netlist, with nominal devices.

| drawing | XP / XN wiring, fF | OP / ON wiring, fF | OP to ON, fF | resolve typ / slow | raw offset, typ |
|---|---|---|---|---|---|
| first drawing (ABBA, one island a finger) | 44.9 / 54.3 | | | no output within 750 ps | -7 mV |
| A: cross-quad rows, first-cut sizes | 16.8 / 16.5 | 25.4 / 25.7 | 8.7 | 550 ps / none in 750 ps | -7.1 mV |
| B: one row a device type, interdigitated, crossing nets on one track | 16.4 / 17.0 | 17.1 / 17.2 | 4.0 | 485 / 654 ps | +12.4 mV |
| C: A with the first inverters split into the core rows, latch 2x | 19.5 / 18.9 | 21.7 / 20.7 | 5.6 | 542 ps / none in 750 ps | -10.1 mV |
| D: B with mirrored tracks a half, pair and units 2x, buffers 2x | 19.5 / 20.2 | 16.6 / 17.2 | 3.8 | 394 / 568 ps | -5.7 mV |
| E: D with latch PMOS 8 um, NMOS 3 um, first inverters 3 um, NOR 6 um | 19.8 / 19.8 | 18.3 / 18.3 | 3.6 | 355 / 502 ps | +0.5 mV |
| kept: E with pair 10 um, tail 16 um, units 0.19 um, latch NMOS 6 um | 17.8 / 18.6 | 16.8 / 16.2 | 3.5 | see the results table | |

- Where the time went. Removing one group of nets' wiring capacitance from drawing D's extracted netlist and running
  the slicer bench again at slow gave: OP/ON -155 ps, OPB/ONB and RR/SS -85 ps, Q/QB -44 ps, XP/XN -48 ps, all wiring
  -242 ps. In drawing C, OP and OP's first-inverter output (OPB, 19 fF driven by 1 um) cost most; OP crossed 0.6 V
  195 ps after the clock edge at typ while Q was valid only at 545 ps. Fix: the output chain widened for the drawn
  loads (E), which trials on the extracted netlist had put at 483 ps at slow.
- Offset from unequal tracks. In drawing B, XP and XN (and OP and ON) crossed the axis on tracks of different heights:
  VSS to XN 3.0 fF against 1.4 fF to XP, CK to ON 2.0 fF against 0.5 fF to OP, and the raw offset at typ was +12.4 mV
  with nominal devices. About 0.35 fF between XP and the opposite output (ON to XP 0.72 fF against OP to XN 0.38 fF
  in drawing A) was worth about 7 mV. Fix: mirrored tracks a half (D and later).
- Trim reach and VREF. With the pair at 16 um (D, E) the rxfront bench's VREF settling stopped at slow (0.681 V
  against 0.687 V at 25.9 ns) and the blocks bench found the code-0 threshold below 29 mV. The pair went back to
  10 um and the tail to 16 um instead (slow resolve 568 to 511 ps in a trial on the extracted netlist).
- VREF wiring. Each drawn slicer carries 123 fF on VREF (to VSS 24, VDD 22, T4 13, GP3 and GN3 11 each), where the
  schematic had 2 fF. rx_vref's decoupling capacitor went from 0.44 to 0.15 pF so that the node holds about the
  capacitance its settling was sized for (rxfront at slow: 22.0 ns with 0.2 pF).
- Common-mode bump. With the latch PMOS at 8 um and the NMOS at 3 um the losing output rose to 0.55 to 0.61 V at
  slow, above the first inverter's threshold. A near-threshold decision in rxfront's VREF-kick search then fired both
  buffers, and Q read 0.167 V at the read instant. Fix: latch NMOS 6 um (loser peak 0.51 to 0.52 V, resolve +13 ps
  in the trial). A first inverter with a higher threshold (2 um NMOS, 4 um PMOS) cost 45 ps and was not kept.
- Clock load. A drawn slicer's CK pin carries the 16 um tail, four 1.5 um resets and 14 fF of wiring.
  clk_fanout15 follows it (tail copy 9.1 um, resets 1.5 um, 240 fF of pin wiring). With that load the clkrx bench
  missed clk_fanout_skew at slow (+10.2 ps) and clk_fanout_skew_cold (+11.8 typ, +18.4 ps slow). clk_rx's CKN gate
  went from 30 / 40 um to 35 / 46 um (40 / 52 um overshot to -11.8 ps at slow).

| clkrx bench, drawn slicers' load | typ | slow | fast |
|---|---|---|---|
| CKN gate 30 / 40 um: skew, skew at -40 C and 1.14 V | +7.0 / +11.8 ps | +10.2 / +18.4 ps | +5.5 / +8.6 ps |
| CKN gate 40 / 52 um | -8.6 / -7.4 ps | -11.8 / -7.0 ps | -8.4 / -8.9 ps |
| CKN gate 35 / 46 um (kept) | -2.8 / +4.0 ps | -3.0 / +6.5 ps | -4.6 / -3.9 ps |

- Blocks bench on the drawn slicer. (1) The code-0 pair read on the first decision after a trim change showed its
  imbalance falling as the input rose (29 and 51 mV: -15.5 and -7.9 mV at 125 ps): the unit gates, which carry
  about 11 fF to VREF in the drawing, had not settled within one reset. Fix: one unread decision after every code
  change, and a code-0 or code-31 pair that misses the threshold is aimed again from its nearer point and the code-16
  gain (Bench.missed_pairs, up to three runs). (2) The aperture steps at -40, 0 and +40 ps gave no sign change: the
  drawn slicer samples about 50 ps after the clock edge at slow. Fix: steps to +120 ps. (3) The clock run's
  operating point met a singular matrix with KLU at typ after the CKN gate change. Fix: the default sparse solver
  there, as in the lane deck.
- Lane on the extracted slicer. The lane bench counted 528 ideal elements at every corner: the extracted slicers'
  wiring capacitors. Fix: ideal elements are counted in the cells' own netlists (cells/*.spice), which LVS holds the
  drawn cell to; the extracted netlist is what the decks simulate. Then 0 errors in 128 bits at every corner
  (sign-off run of commit 446a50f).
- Main-resistor fault. With the drawn slicer and the 35/46 um CKN gate, the fault's clock run put an IN edge 70 ps
  from a sampling instant, and the blocks bench stopped on it, which counts as no catch. Fix: the clock run places
  the IN edges half a UI away once when they fall near an instant, and IN edges need keep only 100 ps (the 40 ps
  source edge, about 8 ps of pad and termination, the aperture). The fault then gives an eye of 85.0 mV at slow and
  training stops at NO_EYE (`signoff sim` on a patched copy).
- CI cost. The sign-off run of commit 446a50f took 294 CPU minutes and 54 minutes on 8 cores against 180 and 30:
  lane decks 55 CPU minutes, slicer bench 68 (51 runs of 55 to 95 s), blocks bench 21 and 21 more inside the lane
  bench, main-resistor fault 21. A slicer sample on the extracted netlist costs about 3 times the same circuit's
  schematic (89 against 30 s at slow): Magic's netlist has a device for every finger (279 against 124) and 264
  wiring capacitors; dropping the capacitors under 0.05 fF saved 3 %, trtol = 20 saved 11 % but moved the resolve
  time by 16 ps and was not kept. Fixes: the lane bench takes the trained codes and parameter file of the blocks
  bench of the same sign-off run when signoff runs one (benches/lane.py shared_blocks), mismatch samples skip the
  resolve step (the row holds at nominal devices), the rail dummies stay only on rows with a decision node (261
  devices), and the main-resistor fault is judged on a project row at slow (eye_height_at_slow).

## CI cost (huixt/reduce.py, Makefile, signoff/huixt.toml, benches/clkrx.py, lane.py, blocks.py, logic.py)

- `.ci/run` of commit 556ba5f took 258 CPU minutes and 48 minutes on 8 cores against 180 and 30. As the benches
  print it, with the machine shared: lane decks 63.5 CPU minutes of transient analysis, slicer bench 46 (51
  sessions of 41 to 88 s), clkrx bench about 25, logic bench 20 in the spec check and 20 again in the
  calibration-early fault, blocks bench 19 and 6 more in the main-resistor fault, pytest 8 on one core. The wall:
  pytest 8.5 minutes, the spec check 29.5 (the lane bench: 4.4 minutes waiting for the blocks bench's codes, 2.5 for
  its latency run, 22 for the deck), faults 7.8 (the logic bench), the slicer configuration 1.7.
- Magic's netlist of the slicer has a device for every finger, 261 against the schematic's 124, and PSP evaluates
  every device at every iteration. First fix: huixt/reduce.py merged the fingers on the same four nets with the
  same model, W and L into one device of m fingers, each with the group's mean junction areas and perimeters, so
  that the totals stay those drawn (a finger facing the other way is turned round first): 127 devices, every wiring
  capacitor kept, simulated through the cell's `extracted` key, which signoff holds to the schematic and to
  Magic's capacitance. With nominal devices it is the same circuit: the clkrx deck's clock edges agree to
  0.002 ps, the slicer bench's resolve time at typ is 361.3 against 361.0 ps. Under mismatch it is not: the kit
  draws W, L and threshold once for each device line (the threshold for one finger's area, as it does not see m),
  so merged fingers moved together where drawn ones average. The raw offset's spread over the 32 slicers of the
  16 typ samples was 9.65 mV against 5.05 mV on Magic's netlist (runs of commits 602b686 and 556ba5f). Writing a
  group as one device of total W and ng fingers, as the schematic does, kept 9.71 mV (W and L, and with them the
  threshold roll-off at 0.13 um, still drawn once) and moved the nominal resolve time to 338 ps (the kit models
  an ng-finger device otherwise than ng devices). Fix: the fingers with a terminal on XP, XN, OP or ON (input
  pair, latch, trim units, resets, first inverters) stay as drawn, and the rest merge into m-devices (the tail,
  the trim decoder and pass gates, the SR latch and buffers): 159 devices. At typ, 16 samples: resolve 361.8 ps,
  raw offset spread 4.05 mV over the 32 slicers (other draws of the same devices), residual 6.37 mV at worst,
  every sample calibrated (`signoff sim` on the netlist of commit e7edb21). signoff/huixt_slicer.toml keeps Magic's own.
- The clkrx bench ran 24 clock periods; the bias settles in about 4 ns and the last 4 periods are measured.
  Fix: 12 periods. At slow, 1.14 V, -40 C, with the merged netlist too, every figure is within 0.04 % and
  0.01 ps of the 24-period run of commit 556ba5f (skew 6.4645 against 6.4640 ps, duty -1.228 against -1.193 %).
- The lane bench's latency run waited for the trained codes, though both aggressors stay still until after its
  marker bits, so no push fires: at typ the pad latency is 6172.90, 6172.85 and 6172.84 ps at crosstalk codes
  0/0, 0/12 and 1/15. Fix: it runs at code 0 while the blocks bench trains. The blocks bench writes codes.json
  as soon as the training ends, before the three model eyes, and leaves stopped.txt when it ends with no codes,
  which ends the lane bench's wait (it waited up to 20 minutes before).
- The lane deck's operating point tried dynamic and true gmin stepping before source stepping: at typ both failed
  first and it took 80 s, against 15 s to the same operating point by source stepping alone; at slow and fast gmin
  stepping took 23 s against 13 to 17. Fix: gminsteps=0. There latches and rx_des's word-clock divider may start
  the other way, which the 16 settling bits overwrite.
- pytest ran on one core, 7.2 minutes, 123 and 66 s of it in two model fixtures. Fix: pytest-xdist on 4 workers,
  the tests of each of those fixtures kept on one worker (xdist_group), and one BLAS thread a process
  (OMP_NUM_THREADS and OPENBLAS_NUM_THREADS in the Makefile): 2.8 minutes, 501 CPU s.
- Logic bench: DecisionLane built its tables of contributions anew for each lane; they now stay on the link that
  a worker's lanes share (three bring-ups: 113 against 119 s). Its workers were shared by guessed costs (the
  resets test 6 bring-ups, each scan-against-model case 2): in the run of commit 602b686 they took 185, 175 and
  171 s against about 37 s a bring-up, and one worker ran 340 s where another ran 185. Fix: the measured costs
  (5.0, 4.7 and 4.6 bring-ups).
- Faults: the calibration-early fault reran the whole logic bench (281 to 294 s, 17 to 20 CPU minutes) and the
  swapped-push-sign fault the xtalk bench at three corners (366 s in the run of commit 4a0333d). Fix: each is
  judged on a project row of its own, as the main-resistor fault already was: logic_calibration (three of the
  logic bench's trainings, one on each corner's model, bench logic_cal; the fault gives 11 failures in the whole
  bench, among them in each of these three) and xtalk_monotonic_at_typ (the locked xtalk_monotonic row at typ).
- Load. Commit 602b686's run took 163.6 CPU minutes and 29:58 on 8 cores, within the CPU budget but at the wall's
  edge: pytest 2.8 minutes, the spec check 20.2 (codes at 269 s, then the typ deck, 15.7 minutes of wall for 14.3
  of CPU), faults 5.0 (the logic bench 294 s), the slicer configuration 1.1. Running pytest and both
  configurations side by side (commit 4d9ffb2) made it worse, 30:07 and 177.1 CPU minutes: with up to 16
  processes on 8 cores the lane decks took 17.1 to 17.6 CPU minutes and the codes came at 309 s. pytest beside
  the slicer configuration only, then the lane configuration alone, with xtalk, logic, slicer and clkrx at nice 5
  and the logic bench on 5 workers (commit 4a0333d): 30:19 and 187.6 CPU minutes; the codes came at 171 to 203 s,
  but the decks took 14.3 to 16.4 CPU minutes and the logic bench 1242 CPU s against 878: a process's CPU time here
  grows with the load of the whole machine, and the lower priority does not stop that. The logic bench now runs
  3 workers (it does not set the length of the spec check, which ends with the lane decks).
- Result: `.ci/run` of commit e7edb21 on a clean clone with an empty HOME took 29:59.9 on 8 cores and 177.4 CPU
  minutes, within 30 and 180 with little to spare: pytest and the slicer configuration 3 minutes side by side,
  the spec check 21.6 (codes at 208 to 249 s; lane decks 15.3 / 14.4 / 16.9 CPU minutes at typ / slow / fast),
  faults 4.5 (the main-resistor fault's blocks bench at slow, 262 s), with 0 errors in 128 bits at every corner.
  Slicer sessions cost 28 to 44 CPU s (159 devices a slicer), the logic bench 992 CPU s, a blocks corner 310 to
  369. On the slicer rows: resolve 361.8 ps at typ as on Magic's netlist; the raw offset's spread over 16
  samples 2.9 to 4.0 mV at the three corners against 4.3 to 6.3 mV on Magic's netlist (run of commit 556ba5f),
  other draws of the same devices, where 16 samples leave the spread itself about 18 % uncertain; residual
  7.4 mV at worst (fast, sample 14). The lane deck is the next lever: KLU was 12 % faster on 20 ns but met a
  singular matrix at a PSP noise node in the operating point at every corner and failed source stepping at fast,
  also with gminsteps=0; splitting the 128 bits over two decks side by side would halve its wall for about 24 %
  more CPU (each deck settles and drains on its own).
- The next run, of commit bfab25e (comments and a stale stop note cleared), took 29:45 and 180.2 CPU minutes of
  user time (1.7 of system): the lane decks 16.0 / 14.8 / 17.3 CPU minutes, codes at 248 to 297 s, faults 190 s.
  A third, of commit 513f33a (a make prerequisite and comments), took 29:29 and 178.2 (1.6 of system). The
  budget is met in two of three runs and missed by under 2 CPU minutes in the other; signoff/pending keeps ci_cost.

### The .ci/run of commit a029280

`.ci/run` on a clean clone with an empty HOME took 19:13 on 8 cores and 111.8 CPU minutes of user time (1.6
of system), against 30 minutes and 180, with the machine otherwise idle; both configurations SIGNOFF PASS. By
bench, from the cpu_s and total_cpu_s figures of signoff's run folders, against the .ci/run of commit dddb2f7:

| bench | a029280 | dddb2f7 | budget |
|---|---|---|---|
| lane, its own block runs included | 35.1 (702 / 659 / 747 s; deck 2.77 / 2.60 / 2.99 s a bit) | 63.3 | 14 a corner, deck 3 s a bit |
| slicer, 51 runs | 28.8 (samples 27.1 to 42.9 s, nominal runs 49.8 to 58.3 s) | 50.9 | 40 s a run |
| flow, both ends | 13.2 | 49.6 | 40 |
| blocks | 8.6 (173.5 / 158.9 / 181.3 s) | 16.0 | 3 a corner |
| xtalk | 6.9 (147.4 / 134.8 / 134.7 s) | 12.9 | 2 a corner |
| clkrx, each corner and its 1.14 V, -40 C run | 4.1 (82.3 / 82.6 / 80.5 s) | 10.6 | 2 a corner |
| logic | 3.4 (203.4 s) | 8.5 | 5 with logic_cal |
| logic_cal | 0.5 (27.7 s) | 1.2 | |
| in all | 100.7 | 216 | |

The rest, CI's whole CPU less these benches, is 12.7 CPU minutes (faults, the drawn slicer's configuration,
pytest's 837 tests in 1:08 of wall on four workers, the set-up), against 20. The flow and the logic benches are
cheaper by their own changes (Logic flow; Logic bench cost). The lane, slicer, blocks, xtalk and clkrx benches are
the same code in both runs, and took 39 to 57 % of their CPU seconds of the earlier run: there the flow ran on six
OpenROAD threads (49.6 CPU minutes) beside them, and here on three for 8.3 minutes of wall, so the benches shared
the cores with fewer threads. Their costs as CI reads them follow the machine's load by that much.

## Receiver clock through a phase splitter in each lane (clk_rx, clk_split, lane/clkload.spice, huixt/clockpath.py)
- Design review R4-2. CKN left clk_rx through an always-on gate into the 16-lane load with 10-90 % edges of
  207 / 322 / 154 ps against CKP's 89 / 131 / 67 ps at typ / slow / fast, and at slow it peaked 80 mV short of
  VDD, while the slicer benches clocked the slicers with 40 ps bench edges. Fix: clk_rx's stage 2 drives one
  clock, CK, onto the bus of the 16 lanes, and each lane carries clk_split on its own supply (two inverters to
  CKP, an always-on gate and an inverter to CKN, the last two inverters equal). clk_fanout15 now stands for the
  other 15 lanes' splitter inputs (copies of the devices that CK drives, m=15) and the bus route.
  A stage 1 with both polarities was not tried: the splitter was the architecture's named option.
- First splitter: last inverters 3 / 7.5 um, first inverter 1.5 / 3.75 um, gate 1.5 / 3 um, stage 2 of
  clk_rx 60 / 150 um. The clkrx bench (schematic slicers) gave edges of 95 / 133 / 73 ps, a splitter delay of
  98 / 139 / 71 ps, CKN rising 13.8 / 20.0 / 9.5 ps before CKP fell (the gate's NMOS pulled Y down faster than
  the first inverter pulled X up) and a drift of 132 ps. Fix: last inverters 6 / 15 um (fan-out about 1.5 into
  the slicer, rx_des pin and 24 fF of route), first inverter 3 / 7.5 um, gate 2 / 6 um, stage 2 at 100 / 250 um
  for the 1.3 pF bus.
- The drift hardly moves with the sizes. Trials at slow and fast (clkrx bench, schematic slicers): stage 2 at
  140 / 350 um 123.4 ps, at 80 / 200 um 122.2 ps, a splitter a third wider 121.2 ps, the kept sizes 121.2 ps.
  Stage 1 still switches on +-0.21 V of line swing, and the splitter's own delay follows the corner as any
  gate's does. Its bench figure is in signoff/pending (clk_rx_drift); the row sampling_margin judges the effect.
- The clkrx bench's source now rests at VDD / 2 before its first edge (it rested low, and the bias took about
  4 ns), so clk_rx's coupling capacitor starts near its settled charge. The delay from the source to the slicers'
  clock comes within 3 ps of its settled value by the third falling edge (the first comes 15 to 20 ps early),
  not within one period, and the duty is within 1 % of its final value after 2.7 / 2.8 / 1.5 ns at typ / slow /
  fast. The bench runs 8 periods in place of 12.

| clkrx bench, extracted slicers' load, schematic clk_rx and clk_split | typ | slow | fast |
|---|---|---|---|
| rail gap, worst of CKP and CKN | 0 % | 0 % | 0 % |
| 10-90 % edge, worst (CKP / CKN) | 64.1 ps (57.2 / 64.1) | 89.7 ps (77.8 / 89.7) | 48.4 ps (42.2 / 48.4) |
| edge match | 16.3 % | 15.2 % | 15.7 % |
| duty error, worst | +0.30 % | +0.53 % | +0.19 % |
| skew, worst (rising / falling CKP) | -4.3 ps (+1.4 / -4.3) | -6.0 ps (+0.5 / -6.0) | -2.7 ps (+0.6 / -2.7) |
| skew at 1.14 V and -40 C | -2.7 ps | -3.1 ps | -1.8 ps |
| clk_fanout15 charge against 15 splitter inputs | -0.12 % | +1.29 % | -1.50 % |
| delay, far-end pad to the slicers' pins | 156.0 ps | 227.0 ps | 104.0 ps |
| of which clk_split, CK to CKP | 79.0 ps | 112.0 ps | 57.2 ps |
| clk_split energy, its own supply, per bit | 0.169 pJ | 0.149 pJ | 0.190 pJ |
| clk_rx energy per clock period | 5.21 pJ | 4.24 pJ | 7.20 pJ |

  Drift over the corners 123.0 ps against 96.8 before the splitter (clk_rx alone to the bus 68 ps, the splitter
  55 ps), and 141.3 ps from ss at 1.14 V and -40 C (245.3 ps) to fast. `signoff sim ... clkrx` at each corner.
  The splitter's energy is what its supply delivers, the slicer and rx_des clock pins and their routes included;
  those pins were charged to the clock lane before, a sixteenth to each lane. clk_fanout15's copies switch their
  own inner nodes from the clock lane's supply, which charges each lane about 0.03 pJ/bit of the other lanes'
  splitters as well (estimate).
- Benches that time a slicer (blocks bench slicer runs, the rxfront bench's clocked runs) and the handoff bench's
  rx_des window now clock through huixt/clockpath.py: the bench clock through 50 ohm with 60 ps edges, io_pad,
  chan1, io_pad and rx_term, clk_rx, the bus with clk_fanout15, this lane's clk_split and the rx_des pins. A bench
  places its instants with the path's settled delay from the source (243 / 316 / 191 ps, the clock_path deck with
  schematic slicers) and takes every figure from the clock edges in its waveforms. In one trial at typ the blocks
  bench's trim-calibration runs (schematic slicer) gave a resolve of 274 / 277 ps and an aperture of 36 / 38 ps
  for slicers 0 / 1, and rxfront's lane run a resolve of 283 ps. rxfront no longer prints ck_cap_ff: the CK pin
  has no bench source resistor to measure it through; the clkrx bench's load check holds the pins' charge.
- Forwarded-clock constant. The splitter puts the slicers' sampling instant later by its delay (79.0 ps at
  typ). The clkshift bench was run again at typ with clk_split in the path and the extracted slicer: pass
  window -210.9 to +395.3 ps of clock-lane delay (606.3 ps wide), centre 92.2 ps, so CLK_SHIFT_CONST is
  312.5 - 92.2 = 220.3 ps (was 123.4 ps, measured on the first-cut schematic slicer before the drawn slicer
  and the splitter). `signoff sim ... clkshift --corner typ`, 35 runs.
- Blocks bench at slow, first run with the splitter: the clock run stopped on "slicer 1's clock has not
  settled, periods 1246.8, 1248.6 ps" against 3 ps. The clock lane starts from rest there (tx_final, pre-driver
  and driver, then the line and clk_rx), and with clk_split the last periods still moved by 3.2 ps. Fix: the
  clock run one period longer (10.55 ns). Then at slow: eye height 423.5 mV, width 0.909 UI, sampling margin
  0.304 UI (row sampling_margin, >= 0), sampling instants 384.9 / 386.7 ps, apertures 67.8 / 66.8 ps, training
  to READY with trims 22 / 22 (model from block runs on the extracted slicer, `signoff sim ... blocks --corner
  slow`). It cost 434 CPU s (ngspice 327 s) against 310 s in the sign-off run of commit e7edb21: the slicer
  runs, now with the clock path and 1.5 periods of it before the first decision, took 169 s against 92 to 95 s,
  the clock run 86 s.
- Handoff bench with the clock through clk_split, today's extracted slicer (its output stage is being redrawn),
  `signoff sim ... handoff`: set-up / hold margins 813 / 235 ps at typ, 633 / 336 ps at slow, 945 / 167 ps at
  fast, 0 errors in 32 bits at each. Its rx_des window deck now clocks rx_des through the clock path as well;
  rx_des alone needs 22.4 / 28.8 / 15.9 ps of set-up and -9.6 / -17.2 / -8.7 ps of hold at its pins.
- With the splitter, `signoff sim` on the extracted slicer, machine shared with two other benches' runs:

| run | typ | slow | fast |
|---|---|---|---|
| lane bench: errors in 128 bits, energy per bit, transistor eye | 0, 6.30 pJ, 446.2 mV | | |
| blocks bench: sampling margin, eye height, eye width (model) | | 0.304 UI, 423.5 mV, 0.909 UI | 0.333 UI, 479.4 mV, 0.902 UI |
| blocks bench: resolve of +-20 mV, slicers 0 / 1, clocked through clk_split | 352.6 / 353.2 ps | 512.0 / 511.5 ps | 244.1 / 242.2 ps |
| blocks bench: aperture after the clock's 50 % crossing | 44.9 / 40.7 ps | 67.8 / 66.8 ps | 27.9 / 28.2 ps |
| rxfront bench: resolve, Q valid (worst sign, rx_vref on VREF) | | 539.5 ps, 655.3 ps | |
| rxfront bench: trim range, largest step | | +28.5 / -30.5 mV, 3.21 mV | |

  The lane's energy was 6.25 pJ/bit in the sign-off run of commit e7edb21: each lane now pays its splitter and
  its own clock pins in full, and a sixteenth of the bus. The lane deck took 18.2 minutes of transient analysis
  at typ and its blocks bench 615 CPU s, the blocks bench at fast 546 CPU s (ngspice 407 s), both with the
  machine loaded; the sign-off run of commit e7edb21 had 15.3 minutes and 367 s.

## Mirrored couplings of the slicer's decision nodes (huixt/coupling.py)

- The check on the drawn slicer's extracted netlist fails on two of 24 judged pairs: XP-ON 1.147 fF against
  XN-OP 1.894 fF, and XP-OP 2.421 fF against XN-ON 2.536 fF, against 0.1 fF (`make extracted` on the drawing of
  commit fbd683a). Every other coupling of XP, XN, OP and ON to CK, TAIL, each other and the mirrored nets is
  within 0.03 fF of its mirror image. The rails, printed but not judged, differ by 0.16 fF (VDD) and 0.18 fF
  (VSS) on XP against XN. Cause: the Metal5 bridges between the halves (design review R4-3). Fix: in the
  drawing (next section), which the check passes with every judged pair within 0.02 fF.

## Driven SR latch, shielded bridges and the slicer on its clock path (rx_slicer, layout/rx_slicer.py, benches/slicer.py)

rx_des samples Q alone, and the resolve row timed whichever SR-latch output was valid first. Timed on Q, the NOR
latch's extracted slicer took 654 ps at slow (slicer bench --alone, 150 ps clock edges): Q rose through the NOR's
two series PMOS. The drawing also put 1.89 fF from XN to OP against 1.15 fF from XP to ON on its Metal5 bridges
(raw offset +11.4 mV with nominal devices in the same run) and ran CK one column from the bit-0 unit-gate trunks
(1.38 fF to GP0 and to GN0). Unless named otherwise, the figures below are from `signoff extract` of the drawn
slicer (capacitance only) and the slicer bench on it, nominal devices.

- Output stage. Q and QB are now driven both ways: Q's pull-up is gated by ONB (the first inverter on ON, which
  falls on a set) and its pull-down by RR (OP twice buffered), QB's mirrored, and a cross-coupled pair of
  0.3 / 0.5 um inverters holds them through the reset, when all four drivers are off. Q is still 1 for IN above
  VREF, so the inversions to DOUT stay. Q's pull-down and keeper sit with RR on the left half and its pull-up with
  ONB on the right, so Q and QB cross the axis and the first inverters' outputs do not. On the schematic with no
  wiring and its first sizes (first inverters 2.5 / 5 um, tail 16 um) Q was valid at 459 ps at slow against
  521 ps for the NOR latch (--alone, 150 ps edges).
- Where the time went on the drawn slicer (trials at slow: schematic devices with the extracted wiring
  capacitors, a stiff VREF, 150 ps clock edges, IN at +-20 mV): 608 ps with all the first redrawing's wiring,
  421 ps with none. Removing one group's wiring at a time: OP/ON -97 ps, XP/XN -41, OPB/ONB -33, Q/QB -19,
  RR/SS -13. The winning decision node takes about 250 ps from 50 to 90 %, and the first inverter follows its
  slow edge. On the final drawing a 20 um tail gave -17 ps, 24 um -27 ps, latch PMOS at 12 um -6 ps, Q's
  pull-ups at 8 um +8 ps, second inverters halved +11 ps, 80 ps clock edges -13 ps. Kept: tail 24 um in six
  4 um fingers. Its gate takes about the CK wiring that the redrawn trunks saved (14.9 to 8.6 fF).
- Trip-point margin (design review R4-9). The first inverters at 3 / 3 um switch at 0.54 / 0.57 / 0.60 V at
  slow / typ / fast (DC, one inverter), 14 to 23 mV above the losing node's plateau. At 2.5 / 5 um (0.56 / 0.60 /
  0.63 V) the drawn slicer took 19 ps more at slow; kept 3 / 4 um (0.55 / 0.59 / 0.62 V), 14 to 17 mV more
  margin than 3 / 3 um. The bench now counts, over every sample, the decisions taken within 1 mV of their own
  threshold where SS and RR both rose past half supply (slicer.double_fires) and prints the losing node's
  highest level there (slicer.loser_peak_v): 0.526 / 0.557 / 0.587 V at slow / typ / fast with nominal devices.
- The single decisions of the offset runs landed 1 to 2 mV from their threshold on 2 of 4 samples at slow and 1 of
  4 at fast, so those samples had no decision at the threshold to judge. Aiming again at the threshold they found
  did not help: with the clock path, IN - VREF landed 1.3 to 1.8 mV from where it was aimed, whatever the aim.
  Fix: up to three more decisions, each aim moved by its own miss; one or two are needed.
- Bridges (R4-3). XP, XN, OP and ON each cross the axis on Metal5. Adjacent bridges in the order ON, OP, XN, XP
  coupled XN to OP but not XP to ON. They now stack as a palindrome, OP, XP, XN, ON, 1 um apart with a VSS line on
  Metal5 between each two, so each bridge meets its partner's neighbours at the same distance: every mirrored
  coupling of XP, XN, OP and ON agrees within 0.044 fF (25 judged by the coupling test within 0.02 fF, the rails
  within 0.044 fF). Shields outside the stack too cost 8 ps at slow. The rails' trunks were on the right half
  alone (XP and XN to VSS 2.58 against 2.40 fF); mirrored ones first ran through the core, beside OP and XP
  (OP to VSS 3.6 to 6.0 fF, 0.5 fF more on OP and 1.4 on XP in all, 6 ps), and now keep outside the core on
  both halves.
- CK and the trim gates (R4-4). CK's trunk is placed first, beside the axis, and the unit-gate trunks keep 2.8 um
  from it: at 1.4 um the bit-1 trunks still took 0.34 fF each, with nothing between. CK to every unit gate is now
  under 0.1 fF, and CK's own wiring 8.6 fF.

| extracted slicer | old drawing | now |
|---|---|---|
| XN to OP / XP to ON | 1.894 / 1.147 fF | 1.021 / 1.029 fF |
| XP / XN to VSS | 2.583 / 2.404 fF | 5.678 / 5.658 fF |
| CK to GP0 / GN0, largest to a unit gate | 1.38 / 1.38, 1.38 fF | none / none, 0.016 fF (GP3) |
| wiring XP, OP, OPB, Q, CK | 17.8, 16.8, 8.9, 9.1, 14.9 fF | 19.2, 17.2, 8.4, 11.3, 8.6 fF |
| DRC, LVS (signoff run --only drc,lvs,pex) | clean, match | clean, match (263 devices), 4436 um2 |

- Trim sweep. `make trim-sweep` decides every code on the extracted slicer in the lane's deck (clock path, pad,
  rx_term, rx_vref at the trained code 48), codes 0 to 16 on slicer 0 and 15 to 31 on slicer 1, joined at codes
  15 and 16. A pair and one decision a code, as the offset runs, gave steps from -1.1 to 6.8 mV at fast, with the
  single decisions 1 to 2 mV from their thresholds: the steps were the measurement's. Fix: each code's decisions
  repeat, each aim moved by its own miss, until the input lies within 0.2 mV of the threshold it gives.

| make trim-sweep (extracted slicer, nominal devices) | typ | slow | fast | budget |
|---|---|---|---|---|
| monotonic | yes | yes | yes | |
| steps, smallest to largest | 1.91 to 2.30 mV | 1.74 to 2.12 mV | 2.21 to 2.76 mV | <= 4 mV |
| reach from code 16, code 0 / code 31 | +33.3 / -32.2 mV | +29.7 / -29.8 mV | +38.1 / -38.2 mV | +-40 mV |
| slicer 1 against slicer 0 at codes 15 and 16 | -0.47 mV | -1.60 mV | -0.67 mV | |

- Keepers. At 0.3 / 0.5 um (long) they left a runt: on mismatch sample 13 at slow, a CAL-mode decision in the
  search sat near its threshold until the reset began, RR reached only 0.35 V, and Q still read 0.89 V 0.5 ns
  later, where the search reads it (1.026 V needed). Fix: keepers at 0.5 / 1 um, minimum length. The sample then
  calibrates (residual 1.25 mV), and the trial at slow gave 6 ps less, the keeper helping Q past mid-supply.
- Fast sample 7 stopped in the search on a time step too small in the IN pad's ESD diode, with the clock path
  and gear integration (the slicer with the long keepers; with the final keepers it ran through). Fix: a step
  that stops so runs again with a 25 ps largest time step in place of 100 ps; the sample then ran to the end.
- Clock path (R4-2). The lane configuration's slicer runs take CK and CKB from huixt/clockpath.py (bench source,
  pads, clock line, rx_term, clk_rx, the 16-lane bus load and the lane's clk_split); each step rests the source
  for one period from its own operating point, and cycle 0, never read, holds the first falling edge. Two
  periods of rest gave the same figures at slow within 0.8 ps and 0.1 mV for 19 % more CPU. --alone keeps bench
  edges of 150 ps from 10 to 90 %. Nominal devices at slow, the long keepers: Q valid 500 ps after the CKP edge
  on the clock path against 528 ps on 150 ps bench edges in the lane deck.
- Cost. One sample (slow, seed 1) run three ways side by side: the NOR-latch slicer on the bench before this work
  (40 ps edges) 40.8 CPU s; the driven latch on 150 ps bench edges 45.0 s (the decisions at the threshold add one
  or two transients); the driven latch on the clock path 113.5 s. The clock path costs 2.5 times a sample: about
  90 CPU minutes for the 48 samples of a sign-off run where they took about 30.
- Results on the final drawing (keepers 0.5 / 1 um): `signoff sim signoff/huixt.toml slicer --corner C` (extracted
  slicer with its off-node fingers merged, lane's clock path, 16 mismatch samples) and `signoff sim
  signoff/huixt_slicer.toml slicer` (Magic's netlist, --alone, nominal devices).

| slicer bench | typ | slow | fast | row |
|---|---|---|---|---|
| resolve, Q, nominal devices | 341.3 ps | 495.2 ps | 234.2 ps | <= 550 ps (plan 450 at slow) |
| resolve alone, 150 ps bench edges | 375.0 ps | 527.0 ps | 251.7 ps | <= 550 ps |
| offset, nominal devices | 1.87 mV | 2.10 mV | 2.21 mV | <= 3 mV |
| residual, worst of 16 | 4.09 mV | 3.67 mV | 4.50 mV | <= 12 mV |
| raw offset, worst of 16 / sigma | 11.5 / 3.28 mV | 9.16 / 2.91 mV | 14.8 / 4.10 mV | |
| samples on CAL_FAIL, double fires | 0, 0 | 0, 0 | 0, 0 | 0, 0 |
| losing node's highest level at the threshold, nominal / worst sample | 0.557 / 0.563 V | 0.526 / 0.543 V | 0.587 / 0.605 V | |
| CPU a sample, machine shared | 82 to 131 s | 82 to 120 s | 82 to 129 s | 20 s target |

  The worst samples' losing node comes within 10 / 24 / 16 mV of the first inverter's nominal threshold at slow /
  typ / fast, with no double fire; the margin over mismatch is thinner than the nominal 27 to 34 mV.
- Layout fault (R4-10). tests/faults/trim_open.patch removed the Via2 of every GP3 terminal at the row's outermost
  x, three in all (the unit gate and two in the trim logic rows). It now removes the one unit gate's Via2 (GP3 as
  a gate, outermost on the left), which the GDS shows as one Via2 fewer; `signoff run signoff/huixt_slicer.toml
  --only faults` still fails it on lvs (one sg13_lv_pmos more in the layout, its gate on a net of its own).

## The lane after the clock and slicer repairs (.ci/run of commit 1266f73)

- `.ci/run` of commit 1266f73 on a clean clone with an empty HOME passed: pytest 562 passed and 1 listed miss,
  huixt_slicer SIGNOFF PASS, huixt SIGNOFF OPEN (spec 33 of 37, open only on the four flow rows; faults 3 of 3).
  It took 39:11 on 8 cores and 246.8 CPU minutes of user time, against 30 and 180. The slicer bench took 95.4
  CPU minutes (about 30 before the clock path), the lane decks 18.4 / 16.8 / 19.8 at typ / slow / fast, the
  blocks bench 445 / 403 / 474 CPU s. The clock path costs the slicer bench most: each transient runs with gear
  integration, which the clock line's skin-effect ladder needs, and one period longer for the path to settle.
  signoff/pending keeps ci_cost with these figures.
- The blocks bench's trim table is not monotonic. It decides every code from 1 to 30 once, one after another in
  one run, each at the threshold predicted from the pairs at codes 0, 16 and 31, and reads the threshold from
  that one decision. At typ the steps between neighbouring codes run from -14 to +17 mV, where `make trim-sweep`
  (each code from its own operating point, aimed again until within 0.2 mV) finds 1.9 to 2.3 mV. The worst
  errors fall at codes 4, 8 and 12, where three or four trim bits switch at once. The same table came out of
  `make lane` at commit 90268dd, before the clock path, so the clock path did not cause it. The model's
  calibration follows the table and trains trims 8 / 15 at typ and slow, where the slicer bench's calibration
  of the same slicer finds 17 / 17. Not mended yet (signoff/pending, blocks_trim_table). Two causes were found,
  both in the bench. A trim change takes most of a period to settle, and each code was read on its first
  decision. Slicer 0's trim changes 50 ps into its reset, which is 50 ps after slicer 1's decision of the slot
  before, and the change kicks that decision by about 8 mV, worst where three or four bits switch. An unread
  decision at each code alone (a trial at typ) made slicer 0's table monotonic and left slicer 1's off at every
  code followed by a three- or four-bit change (3, 7, 11, 15, 19, 23, 27).
- A repair was tried and not kept (commit 933cc5a, not on main). Each code was decided twice and read on the
  second, slicer 0's trim changed 0.4 ns after slicer 1's decision of the slot before, and code 16 settled once
  before the resolve decisions, whose first otherwise still sees code 30. In `signoff sim` of the blocks bench
  every table came out monotonic, with steps of 1.73 to 2.71 / 1.07 to 2.57 / 1.96 to 3.26 mV at typ / slow /
  fast, and trained trims of 16 / 17, 17 / 17 and 17 / 17, for about 60 s more of ngspice a corner. Its
  `.ci/run` ran the lane at typ and slow with 0 errors in 128 bits, but at fast the lane deck's operating point
  failed. With the newly trained crosstalk code 1 / 2 (1 / 1 in the run of commit 1266f73) source stepping
  failed and the first time point stopped on io_pad's ESD diode in the transmitter. The operating point of the
  lane deck, found by source stepping alone since commit e7edb21, depends on the codes. It must be made robust
  (for example by an initial condition on the latches or gmin stepping as a fallback) before the repair can go in.
- `make trim-sweep` on the tree of commit 1266f73, all three corners: monotonic, largest step 2.30 / 2.10 /
  2.76 mV, reach +33.3 / -32.2, +29.8 / -29.8 and +37.9 / -38.2 mV from code 16 at typ / slow / fast.

## Receive logic after the fourth review (rtl/huixt_rx*.sv, rtl/huixt_prbs7_check.sv, tests/rtl/, tests/logic/)

- Settling wait too short (R4-8). The scan waited 12 core clocks after a Vref or trim change. The latency bench
  (tests/rtl/huixt_latency_tb.sv, Icarus, huixt_rx alone) switches the din bytes from inverted to true PRBS7 at
  a core clock edge and finds the last error the checker reports for them 9 to 11 core clocks later with the
  FIFO's old start fill (5 to 6 of its 8 words), over 8 reset phases, 16 word offsets and 4 wclk phases. With 3
  more for the ladder's 20.5 ns at slow and a byte of rx_des, a counted word could still be sampled at the old
  code. The FIFO now starts reading at a synchronised fill of one word and runs at 3 to 4 words, which brings the
  latency to 7 to 9, and the wait is 13. The loop bench's stand-in lane now passes settings on 27 ns late: with a
  wait of 11 its pass 1 window starts at 31 instead of 30, with 12 it passes, and 13 keeps the checker's history
  word to spare.
- The logic bench's lane decides four core clocks of bits at a time with the codes of that moment, so a Vref or
  trim change reaches din up to about 4 core clocks after the edge that made it, against the 3 that the wait
  allows for the ladder and rx_des. In that bench a word at a window edge can still be counted at the old code.
  The loop bench holds the 27 ns exactly and is the test of the wait.
- A cocotb Force of the RX core clock crashed Icarus 13 (segmentation fault), on the top's clock register and on
  huixt_rx's clk port alike. The FIFO overflow case therefore runs in the loop bench, which holds its own RX clock
  low for 30 periods: STICKY[6] is set, `error` and `ready` stay as they were.
- The new logic bench cases were run once on the RTL before these repairs: the lane stuck at 0 in step 6 passed
  the check and waited for a marker it never got, the narrow eye beside the all-zero codes stopped on NO_EYE
  (0x41), and the scan took the off-centre code (SGN 0, MAG 3, phases -32 to +4).
- Cost in logic: huixt_rx synthesised by Yosys (generic cells) went from 1,273 to 1,289 flops and from 7,417 to
  7,656 cells. The zero-run flags take most of the added cells; MIN_SIDE, the best margin and the overflow flag
  take the flops, and W_SCAN is 3 bits narrower.
- The cancel_widens case failed once the scan ranked by the margin at phase 0: it chose SGN 1 MAG 9 where the
  model's widest code is SGN 1 MAG 3. On that test condition the codes widen the eye's left side, while the right
  side set the margin at phase 0 for every code (22 steps in the scan, 21.0 to 21.1 in the model). The windows
  from SGN 1 MAG 3 on ran into the scan's reach at -32 and tied at 55 steps, and the tie rule fell to the error
  counts at +23 (39 to 89 among those codes, from noise). The old ranking had the same tie and passed on the draw.
  The case now compares the scan's code with the model's margin at phase 0 (coarse 1e-12 eye at the real sampling
  instants, a step of tolerance as the scan resolves, and a step of gain over code 0). On its own condition no
  code gains a step (SGN 1 MAG 9 chosen, 21.24 model steps against 21.18 at code 0), so cancel_widens stays in
  as a listed miss. A new case, cancel_widens_early, samples the same condition 6 phase steps (58.6 ps) earlier
  (tests/cases/params_cancel_early.json, from the same generator), so the left side sets that margin: 20.65
  steps at code 0, 24.73 to 24.75 from SGN 1 MAG 3 to 6, and the scan chose SGN 1 MAG 3 with -26 to +28. The
  model's widest code is still SGN 1 MAG 3 (tests/test_model.py). The scan cases no longer compute the fine
  eyes of Link.best_code.
- The off-centre case first failed once the lane decided its bits in batches: its phase map wrapped the
  decider's per-bit call only, so the batched call saw the true phases and no window was off centre. The map
  now wraps both calls.
- The logic bench in the .ci/run of commit 88e4f5b: 0 failures in 35 cases, 2 listed misses (strong_coupling,
  where code 0 already has the model's largest margin, 25.96 steps, and cancel_widens), 0 outputs unknown after
  reset, 694 CPU s.

## Receive logic after the fifth review (rtl/huixt_rx*.sv, rtl/huixt_tx.sv, tests/rtl/, tests/logic/)

- Size (R5-7). The sequencer kept the phase window of all 32 codes (224 flops) and six 24-bit step time-outs
  (144 flops). It now keeps the winning code's window, margin and tie errors alone, and a host reads any code's
  own window by writing it as both ends of SCAN_CODES and restarting, when it becomes the first code and is
  walked from phase 0. T_STEPn holds log2 of the time-out (5 bits, 0 to 24) against the one 25-bit step timer.
  The scan's error counts are 17 bits, enough for W_SCAN's bound of 4096 words of 16 flags, where they were 24.
  Yosys `synth` (generic cells, read_slang, Yosys 0.69) on the tree before these changes (commit 0d229a8) and
  after:

  | | huixt_rx before | huixt_rx after | huixt_tx before | huixt_tx after |
  |---|---|---|---|---|
  | flops | 1,289 | 936 | 242 | 242 |
  | cells | 7,656 | 6,170 | 1,191 | 1,161 |

  The off-centre case read WIN0 to WIN7 for its premise that the off-centre code is the widest. It now scans the
  off-centre code and the chosen code alone (37 against 20 steps, margins 4 and 9, logic bench run on commit
  a6a6839); every other code sees the same phase map, so the chosen code stands for them.
- Lost word (R5-6). `error` was the OR of STICKY[4:0], so OVERFLOW and FIFO never reached it, and rx_valid ran on
  over a gap. Both now raise `error`, and a flag set by either holds rx_valid low until the sequence restarts
  (clearing STICKY drops `error` only). In the loop bench the held RX core clock drops words, and rx_valid still
  rises for the four words read before the drop crosses into the core clock, which are the words before the gap.
  The bench counts rx_valid from the rise of `error`: 0 cycles in 100 core clocks and 0 after STICKY is cleared,
  then READY and 140 payload words in order after CTRL.RESTART. Every bring-up of the logic bench now ends with
  STICKY at 0 in all bits (0 failures in 39 cases, 2 listed misses, logic bench on commit a6a6839).
- MIN_SIDE (R5-3). The default is 5 steps (0.078 UI), which accepts an instant up to 0.197 UI late of a 0.55 UI
  eye's centre. Two logic bench cases wrap the lane's decider so that the eye is an error-free window of 0.55 UI
  at W_SCAN: placed 0.196 UI late (ss, 1.14 V, -40 C, measured as below) it gives the window -30 to +5 and a
  margin of 5 steps, and trains to READY; two steps later (0.227 UI) the margin is 3 steps and the scan stops on
  NO_EYE (0x44). At the review's estimate of 0.184 UI the window was -29 to +5, with the same margin. The loop
  bench's eye 5 had a late side of 6 steps to fail MIN_SIDE 8; it now has 3, as 6 passes the new default.
- T_ACK (R5-13). An ACK frame takes 60 core clocks, and the loop bench measures 58 to 59 core clocks from the
  end of a request frame to its ACK at either end (the count that T_ACK bounds), so both ends refuse T_ACK under
  64 with RANGE. The loop bench fails when an ACK wait reaches 64.
- Resets in pass 2 (R5-13). The resets case reset each end during pass 1 only. A new case resets the TX end while
  pass 2 walks a later code at a non-zero phase (code 1 at +30 in the run on commit a6a6839), and then the RX end
  in pass 2 of the restarted sequence (code 1 at +31); both end in READY with STICKY at 0 and payload in order.
- registers.md said that a code whose phase 0 fails has a window of 0. That holds for the first code of pass 2
  only: a later code's walk starts from the previous code's edges and crosses phase 0 only when it walks inward,
  so a failing phase 0 between two passing edges is taken into one window. The text now says so.

## Slicer bench cost (benches/slicer.py)

A sample of the slicer bench took 82 to 131 CPU s in the .ci/run of commit 1266f73 and a nominal run about
160 s, 95.4 CPU minutes for the bench in all. We profiled the bench of commit e160fb4 outside signoff on the
netlist signoff wrote (extracted slicer, lane's clock path), typ, seed 1, with ngspice's `rusage all` after
every step and the machine shared.

- Nine transients, each from its own operating point: five search rounds of 5.0 ns (one period of rest and
  three cycles), the raw and chosen pairs of 5.6 ns and the raw and chosen single decisions of 4.4 ns. The
  nominal run adds two resolve transients of 9.4 ns. 96 CPU s, 3697 accepted time points.
- An operating point takes 190 to 230 Newton iterations (0.7 to 1.5 s) against 8 to 14 s of transient, about
  9 % of the sample. A transient keeps 80 to 87 time points a ns (100 in the resolve runs), rejects 22 % more
  and needs 3.4 iterations a point. Device evaluation takes 86 % of the analysis time, and the two slicers
  hold 322 of the deck's 380 MOSFETs.
- The rest costs 21 of the 400 time points of a search round, because the circuit sits at its operating point
  while the source rests at VDD / 2. The clock path's share is at the bench source's edges: 117 of the 400
  points fall within 100 ps after one of its seven edges, where the pads and the line's first sections switch,
  and 126 fall around the slicers' decisions.

Before comparing old and new we set the tolerances: raw offset and residual within 0.3 mV, trim codes equal
(a difference of one code allowed), resolve within 2 %, the same double fires and calibration failures.

| step control (raw pair of typ seed 1, resolve run of the typ nominal run) | time points | pair thresholds | resolve |
|---|---|---|---|
| gear, 100 ps largest step (the bench) | 489 | -1.91 / 0.85 mV | 341.3 ps |
| reference: gear, reltol 1e-4, 5 ps largest step | 1561 | -1.89 / 0.67 mV | 338.5 ps |
| trapezoidal integration | 361 | -2.08 / 0.71 mV | 352.2 ps |
| gear, trtol 20 | 310 | -3.00 / 0.78 mV | |

- Integration and step control stay as they were. Trapezoidal integration saves a quarter of the time points
  but times Q 4.1 % later than the fine-step reference, where gear is 0.8 % off. A trtol of 20 moves a pair
  threshold by 1.1 mV.
- Kept: the search is aimed. Its first round takes the bisection's first code (15), as before, so the raw pair
  and everything after it see the same VREF, gain and guess. The second round lies 2 codes from the first,
  towards the step, and every later round settles the code beside the crossing found from the last two rounds'
  CAL-mode imbalances (OP - ON read where they first stand 20 mV apart). Bisection takes over after four
  rounds. The answer is still the lowest settled 1 above a settled 0, so the trims are those of the bisection.
  The search takes 3 or 4 rounds where it took 5, and `slicer.search_rounds` is printed.
- The search's first decision (cycle 0) cannot stand for the settled one: in the searches of the .ci/run of
  commit 1266f73, 2 of 510 cycle-0 decisions differ from the cycle-1 decision that the table takes.
- Tried and not kept, the raw offset first and the search aimed from it (the raw threshold's crossing at 2.1 mV a
  code, then each round's own imbalance read with the raw pair's gain). The search then took 2 or 3 rounds, and a
  run kept 0.65 to 0.82 of its old time points, but the raw pair now lay around 0 rather than around the search's
  guess. Its single decision landed elsewhere and read slicer 0's raw offset at slow 0.06 mV against 0.90 mV with
  nominal devices (0.44 mV off on seed 8), and 0.74 / 1.74 mV against 1.77 / 0.84 mV with --alone.
- Tried and not kept, a run in stages: the raw pair and single decision in one transient, and the chosen pair,
  single, trips and resolve in another, ngspice pausing after each stage (`stop when`, `alter`, `resume`) so that
  the next levels follow from what was read. This saved the operating point, rest and first cycle of four or more
  transients a sample. ngspice sets a PWL source's next breakpoint only on reaching a corner, so an altered
  waveform needs a corner that the old one already had. The single decision then no longer followed an operating
  point at its own level, and on nominal devices at slow it read slicer 0's residual as -2.21 mV and its raw
  offset as 0.19 mV, against -0.83 and 0.90 mV from their own transients (typ within 0.22 mV). Priming each
  slicer with one unread decision at its level still gave -2.40 mV: VREF is still recovering from the pair's
  decisions.
- Tried and not kept, the residual's single decision aimed ahead by how far the raw offset's decision landed from
  its aim, which spared most of the decisions taken only for the double-fire count. It moved slow seed 1's
  residual from 1.98 to 1.15 mV.
- Tried and not kept, operating points that start with gmin stepping (`.option noopiter`). The direct Newton
  iteration fails after its 100 iterations on every operating point of this deck, so this halves an operating
  point's iterations (203 to 102 on the raw pair of typ seed 1, about 4 % of a sample) and left that transient's
  time points and thresholds as they were. The operating points differ in the last digits all the same, and on
  slow seed 8 slicer 1's residual moved by 0.13 mV.
- At slow the single decision's threshold depends on where its input lands. On nominal devices slicer 0's
  decisions at +1.20 and +0.78 mV read -0.84 and -0.79 mV, those at -1.22 and -2.88 mV read -2.44 and
  -1.95 mV, and the pair gives -0.69 mV. On seed 8, slicer 1's residual decision landed at 3.97, 4.07 and
  4.19 mV in three versions of the bench and read 1.12, 1.31 and 1.44 mV. The raw offset and residual at slow
  are good to about 1.5 mV, and any change of the bench that moves a decision's input moves them by up to that.

Old (commit e160fb4) against new, both outside signoff on the same netlist and seeds, nominal devices and
mismatch seeds 1 and 8 (extracted slicer, lane's clock path). Each pair of figures reads old, new.

| corner, run | raw offset, mV (slicer 0 / 1) | trims | residual, mV | resolve | double fires | time points / operating points |
|---|---|---|---|---|---|---|
| typ, nominal | 1.40 / 1.87, 1.40 / 1.87 | 17 / 17, 17 / 17 | -1.13 / -0.68, -1.13 / -0.68 | 341.3, 341.3 ps | 0, 0 | 5555 / 11, 4742 / 9 |
| typ, seed 1 | -2.17 / 0.45, -2.17 / 0.45 | 14 / 16, 14 / 16 | 1.70 / 0.27, 1.70 / 0.27 | | 0, 0 | 3697 / 9, 2884 / 7 |
| typ, seed 8 | -3.00 / 11.55, -3.00 / 11.55 | 16 / 20, 16 / 20 | -3.25 / 2.47, -3.25 / 2.47 | | 0, 0 | 4391 / 11, 3979 / 10 |
| slow, nominal | 0.90 / 2.10, 0.90 / 2.10 | 17 / 17, 17 / 17 | -0.83 / -0.25, -0.83 / -0.25 | 495.2, 495.2 ps | 0, 0 | 6277 / 14, 5512 / 12 |
| slow, seed 1 | -1.64 / -0.92, -1.64 / -0.92 | 14 / 15, 14 / 15 | 1.98 / 0.57, 1.98 / 0.57 | | 0, 0 | 4191 / 11, 3429 / 9 |
| slow, seed 8 | -4.24 / 8.87, -4.24 / 8.87 | 15 / 19, 15 / 19 | -1.22 / 1.12, -1.22 / 1.12 | | 0, 0 | 4191 / 11, 3811 / 10 |
| fast, nominal | 1.98 / 2.21, 1.98 / 2.21 | 17 / 17, 17 / 17 | -1.08 / -0.78, -1.08 / -0.78 | 234.2, 234.2 ps | 0, 0 | 5614 / 11, 4795 / 9 |
| fast, seed 1 | -2.58 / 2.00, -2.58 / 2.00 | 14 / 17, 14 / 17 | 1.70 / -0.91, 1.70 / -0.91 | | 0, 0 | 3739 / 9, 2915 / 7 |
| fast, seed 8 | -2.24 / 14.82, -2.24 / 14.82 | 16 / 21, 16 / 21 | -2.43 / 1.23, -2.43 / 1.23 | | 0, 0 | 3742 / 9, 3335 / 8 |

- Every figure is the same to the printed digit: the search settles the same codes, and every transient after
  it is the old one.
- The search took 3 rounds on every nominal run and on seed 1, and 4 on seed 8. A run keeps 0.78 to 0.91 of its
  old time points. Each settled decision needs its own operating point, a rest and one unread cycle, about 190
  time points' worth of a transient's 400 to 490, and neither the search's decisions nor a single decision can
  share a transient with the decisions before it without moving the figures. The bench therefore stays well
  above a third of its old cost.
- Side by side with the machine shared, typ seed 1 took 82.2 CPU s against 96.5 s, and slow seed 8 (4 rounds and
  two decisions for the double-fire count) 109.1 against 111.1 s. `signoff sim signoff/huixt_slicer.toml slicer
  --corner slow` (Magic's netlist, --alone) gives the figures of the .ci/run of commit 1266f73 to the printed
  digit (resolve 527.0 ps, 3 search rounds, 40.7 CPU s against 59.1 s there).

## Logic bench cost (tests/logic/, benches/logic.py, huixt/model.py)

- The lane woke on every core clock, 43,000 times a bring-up, each time a cocotb trigger, a read of lane_in and a
  write of lane_pair, and called the model on one tick in four. It now wakes only on the ticks that call the model.
  The bench top keeps the three ticks before each of them (lane_ticks, each with an 8-bit tick count) and sends the
  four pairs of a call (lane_quad) on by itself, one a tick. What the cases read between wakes (payload words,
  calibration ends, unknown ticks) first takes the ticks the top holds. The model is called with the same bits, codes
  and RX settings on the same ticks as before, so the decisions are the same.
- The decisions gathered each bit's 199 cursors bit by bit from two tables of 204 kB, so every call fetched both
  tables 64 times, from memory once the simulator had run in between. They now come from one table of contribution
  and slope, gathered cursor by cursor and summed bit by bit in the same order, so every sum is unchanged. With an
  8 MB array swept between calls, a call of 64 bits took 0.64 to 1.07 ms against 1.26 to 1.53 ms (repeated runs,
  machine shared). A table is built in 12.5 ms against 38 ms: interp was handed a fresh integer index of the
  131,072-sample record on every call, and searched it for instants in descending order. The same decisions came
  back as before on 6,000 calls of random bits, codes and settings, and tests/cases/decision_stream.json still
  matches.
- The model's best code, checked by the two scan cases, costs 31 coarse and up to 5 fine statistical eyes. The
  shifted copies in lower_tail padded each window with a whole window of zeros on either side, and a group's sum
  copied its members first. With padding only as wide as the shifts and the members added in turn, one lower tail
  of the fine eye (SGN 1 MAG 3, cancel condition) took 4.1 to 5.8 s against 7.2 to 10.0 s, with the same histogram
  and eye. Holding the windows between zeros in two arrays that take turns, so that no copy is made at all, was
  slower (5.9 to 9.4 s) and was not kept.
- The closed-eye and calibration-failure cases change only slicer offsets, the VREF ripple or the VREF ladder, yet
  each built a link of its own and fitted the product channel again (2.1 s a fit, four of them). A change to those
  parameters now copies the unchanged link with the changed parameters, and the six cases give the same records.
- The first lane after the simulation's start made its second model call eight ticks late. The kept ticks' counts
  started at 0, so the first tick was counted as the one after a tick 0 that had not happened. Fix: the counts start
  as if tick 255 came before the first one.
- Icarus alone: the writes of bring_up_00_typ replayed into the RTL and the bench top in vvp, without cocotb, took
  12.0 s for its 43,000 core clocks, of which 7 s for the RX end, 4 s for the TX end and 1.3 s for the top and its
  clocks. Over the bench's 882,000 core clocks that is about 250 s, a quarter of the old bench by itself, so
  neither a quarter of the old bench nor the 2 CPU minutes of the cost target is reachable while the bench
  simulates these clocks on this RTL in Icarus.

A profile of the new bench by itself (`perf record` at 99 Hz, --workers 1, 660 CPU s, commit 0446327) puts 38 % in
Icarus (vvp and the C++ runtime's type casts it makes on every signal load), 25 % in numpy, 22 % in the Python
interpreter and 9 % in libc's copies. The gather of the decisions alone is 4 %.

Both trees were run side by side twice, `python3 benches/logic.py --workers 1`, with the machine shared (load 10 to
13 on 8 cores in the first pair, 5 to 7 in the second). The records of all 30 cases, and the reset test's outputs,
are the same in both trees in each pair. A training on the
slow parameter file (huixt/train.py) wrote the same training.json, and the slicer bench's calibration run, which
still drives lane_pair on every tick, kept the same trims on tests/cases/slicer_table_step.json.

| run (model lane, Icarus, --workers 1) | CPU s | wall | failures | cases | unknown_outputs | listed_misses |
|---|---|---|---|---|---|---|
| commit e160fb4, first pair | 1006 in the simulators, 1007 with the bench | 1259 s | 0 | 30 | 0 | 1 |
| commit 0446327, first pair | 830 in the simulators, cpu_s 830.9 | 1073 s | 0 | 30 | 0 | 1 |
| commit e160fb4, second pair | 892 in the simulators, 892 with the bench | 895 s | 0 | 30 | 0 | 1 |
| commit 692d923, second pair | 725 in the simulators, cpu_s 725.9 | 728 s | 0 | 30 | 0 | 1 |

The new bench takes 0.81 to 0.83 of the old one's CPU time, far from the 2 CPU minutes of the cost target
(logic_runtime).

### Second pass: logic and logic_cal against 5 CPU minutes

The .ci/run of commit dddb2f7 read 507 CPU s for logic (3 workers) and 72 for logic_cal. A profile of the
whole bench on the tree of commit 0d229a8 (`perf record` at 99 Hz, --workers 1, with the assertion rewriting
below already off, 432 CPU s under the profiler) put 35 % in vvp, 11 % in the C++ runtime's dynamic casts and
7 % in their strcmp (vvp casts the functor of every signal that procedural code loads or stores), 18 % in the
Python interpreter and 17 % in numpy. On the receive logic of commit f3e748d, two bring-ups in one simulator
(perf at 499 Hz) give 39 % to vvp, 13 % to the C++ runtime and 12 % to libc, 17 % to the interpreter and 12 %
to numpy.

Levers taken, each with its measured effect. The model's eyes, tables and decisions are the same to the last
digit:
- cocotb hands every module imported in the simulator to pytest's assertion rewriting, since
  COCOTB_REWRITE_ASSERTION_FILES defaults to `*.py`. The bench modules check through their records and hold no
  assert, so huixt/logicsim.py sets it empty. bring_up_00_typ alone took 15.6 CPU s against 21.7, and
  reset_outputs alone 0.7 against 2.1 to 2.3 s: about 6 CPU s a simulator. The blocks bench's training and the
  slicer bench's calibration run through the same function.
- A decision call allocated its index, gather and transpose arrays afresh (about 400 kB), which cost page
  faults after every simulator step. They are now kept on the lane. Replaying the 10,877 model calls of
  bring_up_00_typ with an 8 MB array swept between calls, a call took 194 us against 213 us.
- Most bits clear both thresholds by far more than their older cursors can add. A call now sums the newest 24
  of the 199 cursors first, and bounds the other 175 by the sum of each cursor's largest contribution (9.1 mV at
  typ, SGN 1, MAG 0, phase 0) and of its slope times the bit's jitter. Only the bits within that bound of a
  threshold are summed over every cursor, in cursor order as before, so their signal is the full sum. The
  replay took 114 us against 162 us a call at typ, and 137 against 206 us on the calls of bring_up_02_slow.
  6,000 calls with VREF among the signals at either level, with 24 and with 2 near cursors, gave the same
  decisions as the code before, and test_near_cursor_decisions_equal_the_full_sums fails when the bound is
  left out (a patch on a copy).
- The coarse statistical eyes of the scan cases (31 a case, three cases) spent a third of their time in
  _shifted's sliding_window_view and scalar np.clip. A strided view made directly and integer clips give the
  same windows: a coarse eye took 0.16 to 0.32 s against 0.24 to 0.49 s and a full one 4.6 to 5.9 s against
  5.8 to 7.4 s (params_cancel, params_typ, params_slow on the strong channel), with every field of the Eye
  equal.
- A decision table called contributions three times (the instants and both neighbours of the slope). One call
  on the three sets of instants gives the same values: 2.0 against 2.5 ms a table at typ, 2.6 against 3.9 ms at
  slow.
- The lane converted lane_ticks field by field and kept one code a bit, run through groupby on every call. It
  now converts the 502 bits at once when none is unknown and keeps the codes as runs. With the two decision
  items above, bring_up_00_typ and bring_up_05_typ in one simulator took 28.3 against 31.0 CPU s side by side,
  both without the rewriting.
- Each simulator fitted each channel and temperature it met, 1.5 to 2 s a fit: eight fits at 3 workers, as
  the tree of commit 0d229a8 shares its tests. The bench now names a folder of its run (LOGIC_FIT_DIR, emptied at the start), in which model.kept_fit saves each
  fit once, under a lock, for every other simulator of the run. The whole bench makes five.
- The tests are shared so that a model link new to a worker counts 0.3 bring-ups (its build, push corrections
  and decision tables, 3 to 4 CPU s), which keeps a link's tests on fewer workers.
- Workers. This tree before the near-cursor item, with --workers 1 and with --workers 3, each pinned to a core
  of its own at the same time, took 334.0 and 374.8 CPU s with the same records: each further simulator starts
  cocotb, builds its own links and tables, and evicts the others' caches. The bench now runs one simulator by
  default. logic then takes about 4 minutes of wall on a free core, and it does not set the length of a
  sign-off run.

Levers tried and not kept:
- Gathering the cursors in bit order, so that no transpose is needed: 54 us against 48 us for gather and
  transpose. Indexing a table whose slicer halves are swapped on odd cursors, which needs no add of the offsets:
  122 to 127 us.
- _shifted with a two-dimensional index in place of the strided view: a full eye took 6.9 s against 4.5 s.
- 8, 16 or 40 near cursors in place of 24: 165 to 172 us a call in the replay, within the spread of the runs.

Result, `python3 benches/logic.py --workers 1` and the same with `bring_up_00_typ bring_up_02_slow
bring_up_03_fast`, the tree of commit f3e748d (old) and this tree (new) run side by side on this machine at a
load of 3 to 4 on 8 cores. The records of every case, the reset test's outputs and the printed verdicts are
the same in both trees.

| bench (model lane, Icarus, --workers 1) | old cpu_s | new cpu_s | failures | cases | unknown_outputs | listed_misses |
|---|---|---|---|---|---|---|
| logic | 289.5 | 242.2 | 0 | 39 | 0 | 2 |
| logic_cal | 55.4 | 46.7 | 0 | 3 | 0 | 0 |
| both | 344.9 | 288.9 | | | | |

A training on params_slow.json (huixt/train.py, as the blocks bench trains) wrote the same training.json in
both trees, tally included, in 13.3 against 19.9 CPU s side by side.

Against the tree of commit 0d229a8 (the receive logic before the fifth review), before the near-cursor item, the
same pair read 371.6 against 324.6 CPU s for logic at a load of about 6. The new bench is within the 5 CPU
minutes on this machine at this load, with 11 s to spare. A process's CPU time grows with the load of the whole
machine (see "CI cost" above), so the next .ci/run tells whether signoff reads it within the target. vvp is
about 60 % of a bring-up, and its share moves with the receive logic alone: the bench top and its clocks took
1.3 of the 12.0 s of a replay in vvp (above).

Two further items, on the cases rather than the bench:
- The whole margin scan is about 70 % of a bring-up (34,300 core clocks in the loop bench, 9,400 with one code
  in pass 2). The reset, time-out, stuck-check and narrow-eye cases test a reset or a later step, so they scan
  codes 0 and 1 alone through SCAN_CODES; the bring-ups and the scan cases keep all 32 codes. Those 8 tests took
  96.0 and 94.1 CPU s in two runs, the second beside the tree of commit a6a6839 at 196.3 CPU s (3 workers
  each), with every verdict the same.
- The .ci/run of commit a029280 read 203.4 CPU s for logic (39 cases) and 27.7 for logic_cal, 231.1 s against
  300, with 0 failures, 2 listed misses and 0 unknown outputs.

## Blocks bench cost (benches/blocks.py, huixt/model.py, channel/fit.py, huixt/spice.py)

The bench prints where a corner's CPU time goes: each ngspice run's own CPU (os.wait4), its accepted
and rejected time points and its operating point iterations (`rusage all`), then the Python of the
measurements, the model's link, the training (Icarus, cocotb and the model lane in it) and the three
eyes. total_cpu_s counts the bench's Python and every child. The machine ran at a load average of 12
to 16 on 8 cores during this work, and the same run's CPU time moved by up to 20 % with the load, so
the old and new benches at typ were run side by side for the comparison below.

Profile at typ of the tree of commit e160fb4 (`signoff sim` of the blocks bench, extracted slicer;
the decks rerun alone with `rusage all`):

| part | CPU s | points (accepted + rejected) | op iterations |
|---|---|---|---|
| slicer pair run (trimcal1) | 34.9 | 1603 + 344 | 1207 |
| pair run aimed again (trimcal1r1), at every corner | about 35 | as trimcal1 | 1207 |
| slicer level run (trimcal2, 39 slots) | 122 to 139 | 6325 + 1132 | 1202 |
| TX run | 63.3 | 1817 + 30 | 1109 |
| clock run (4146 equations) | 92.3 | 1471 + 252 | 399 |
| DC runs (txdc, rxdc, vdc) | 16 | | |
| training | 45 to 65 | | |
| model link | 5 to 15 (the channel fit 12.4 of 15.5 under the profiler) | | |
| three eyes | about 64 (tests/cases/params_slow.json, nine tenths in lower_tail) | | |

Levers taken, each with its measured effect:
- The first pairs at codes 0 and 31 were centred from a 3.3 mV trim step and a 5 mV offset, so both
  missed the thresholds at every corner and a whole pair run was made again (35 to 40 CPU s). They now
  start from both slicers' mean thresholds of the run of commit e160fb4 at each corner; no corner aims
  again. The code 16 pair is unchanged, so the offsets come out the same to 1 uV.
- The channel fit (vector fitting, about 12 CPU s under load) was made twice a corner, in the bench's
  link and again in the training's model lane. The bench now saves its fit (channel/fit.py, save) in
  the run folder and the training's link loads it: 1.1 s against 10 to 15 s, with every number equal.
- lower_tail shifted each group of source histograms with a fresh padded copy. Each histogram is now
  kept padded for the next step and every source is gathered at once: 18.9 against 36.4 CPU s for one
  PRBS eye of tests/cases/params_slow.json, with equal height, width, margin and threshold (the tail
  probabilities differ by under 1e-17).
- DecisionLane keeps its index arrays, the contributions of all 64 state pairs are built at once and
  the model's sample numbers are made once: a decision call 0.41 to 0.61 against 0.59 to 0.68 ms,
  with the decisions of 3000 random calls equal.

Levers tried and not kept:
- A larger largest step. The TX run at 10 ps reads the latency 2.5 ps and the far-end UI starts
  3.5 ps later than at 2 ps (1150.6 ps against 1148.2 ps at typ), and at 40 ps 10 ps later. The clock
  run's sampling instants move +3 ps at 10 ps and +7 ps at 40 ps against 2 ps, so the sample offsets
  of the model keep about 0.5 ps of step error now. At 40 ps the clock run's time points fell from
  1723 to 1648 only (423 rejected), and its CPU did not fall.
- Source stepping alone for the slicer runs' operating point took 140 iterations against 1207 for
  gmin stepping at typ, with waveforms equal within 4 uV from 2.93 ns on. At slow and fast it fell
  over to a transient operating point (267 and 1960 iterations in the run, against about 205 for
  gmin stepping), so gmin stepping stays. On the TX run source stepping also fell over (1685
  iterations against 1109) and moved the first far-end UI start by 4 ps.
- KLU on the clock run now meets no singular matrix (operating point by source stepping), and took
  7 % less CPU, but its sampling instants moved by up to 2.7 ps. Not taken.
- An initial condition on clk_rx's coupling node (0.35 V at typ) to shorten the clock run's settling
  gained about one period of the 8. The judged periods still drift 0.15 to 0.5 ps a period at typ
  (CKP falls 861.39 and 861.54 ps into the period in the last two).

Result, `signoff sim` of the blocks bench on the extracted slicer, the tree of commit e160fb4 (old)
against this tree (new); at typ both ran side by side, at slow and fast an hour apart:

| corner | total CPU s, old / new | ngspice CPU s, old / new | Python and training CPU s, old / new |
|---|---|---|---|
| typ, side by side | 487.9 / 409.1 | 364.6 / 333.1 | 123.3 / 76.0 |
| slow | 456.6 / 376.1 | 336.7 / 297.8 | 119.9 / 78.3 |
| fast | 502.0 / 442.9 | 376.7 / 353.7 | 125.4 / 89.2 |

New at typ: trimcal1 35.8, trimcal2 122.2, clock 96.7, TX 67.0, DC runs 11.3 CPU s; the
measurements 1.8, the link 3.6, the training 36.5 and the eyes 34.1 CPU s. The tolerances, set before
the final runs: eye height within 1 %, eye width and sampling margin within 0.005 UI, trained codes
equal, timing parameters within 0.5 ps, aperture and resolve within 1 ps, offsets and trim tables
within 0.5 mV. Every printed figure and trained code came out equal at all three corners:

| corner | eye height, mV | eye width, UI | sampling margin, UI | cancel lift, % | VREF, trims, SGN, MAG |
|---|---|---|---|---|---|
| typ | 450.66 / 450.66 | 0.90453 / 0.90453 | 0.44274 / 0.44274 | 0.111 / 0.111 | 49, 8 / 15, 1, 3 both |
| slow | 420.62 / 420.62 | 0.90664 / 0.90664 | 0.29920 / 0.29920 | -0.176 / -0.176 | 48, 8 / 15, 0, 4 both |
| fast | 477.65 / 477.65 | 0.90347 / 0.90347 | 0.33721 / 0.33721 | 0.281 / 0.281 | 49, 17 / 17, 1, 1 both |

Latency, push skew, edges, VREF levels, kicks and ripple are equal to the printed digits, the sample
offsets and apertures within 0.002 ps, the offsets within 1 uV. The trim tables moved by up to
0.15 mV except at code 0 of slicer 1, by 0.59 / 0.25 / 0.57 mV at typ / slow / fast: that pair now
sits at the corner's mean centre, not at the centre aimed from the missed pair, and the threshold read
from a pair moves with where the pair sits. That is outside the 0.5 mV we set, by 0.09 mV, at one code
of 32. The main-resistor fault (tests/faults/main_resistor_tenth.patch on this tree) still fails
eye_height_at_slow with 88.0 mV at slow, and the training stops (training_failed 1).

The target of 180 CPU s a corner is not met (signoff/pending, blocks_runtime). Of the 409 s at typ,
322 s are four transients whose time points follow their clock and decision edges, with the largest
step held by the 2 ps reference above.

## Lane deck cost, second pass (benches/lane.py)

The lane deck holds 1,915 PSP transistors with the extracted slicers, 59 rppd (r3_cmc), 906 wiring
capacitors, 8 ESD diode pairs and the two channel ladders (193 inductors, 402 resistors). The
transistors by block:

| block | instances | transistors | share |
|---|---|---|---|
| tx_pdrv | data and clock lane | 408 | 21 % |
| rx_des | 1 | 346 | 18 % |
| rx_slicer (extracted, reduced) | 2 | 322 | 17 % |
| tx_final | data and clock lane | 296 | 15 % |
| tx_ser8to2 | 1 | 248 | 13 % |
| tx_xtd | 1 | 212 | 11 % |
| tx_driver, rx_vref, clk_rx, clk_split, clk_fanout15 | | 83 | 4 % |

No two transistors of the flattened deck are identical and in parallel (same nodes and geometry),
so m= multipliers have nothing left to merge. The clock lane's copy of tx_final, tx_pdrv and
tx_driver (370 transistors) holds its push chains and legs still, but it is the cell as placed.

Profile of a 12.5 ns lane deck at typ (schematic slicer, codes 49 / 8 / 15 / 1 / 3, ngspice
`rusage all`): 1,051 time points (76 rejected) and 4,084 Newton iterations, 3.9 a point. Device
load takes 84 % of the transient analysis, LU factoring 9 %, solving 3 % and the truncation-error
check 2 %. Parsing and subcircuit expansion take 25 s of every deck, mostly because the kit's
sg13_lv_nmos and sg13_lv_pmos carry their model card inside the subcircuit, so each of the 1,915
transistors gets its own PSP model. ngspice's own analysis times are elapsed times (149.6 s of
transient analysis against 124.8 s of CPU for the whole process on the loaded machine), so the
lane_runtime figures so far carried the machine's load. The bench now prints the lane deck's CPU
from getrusage and the whole bench's CPU as `cpu_s`.

No step reached the 50 ps largest step. After the first 3 ns the deck takes 52 time points a UI,
and the bench sources put 7.4 distinct PWL corners into each UI (CK800, the forwarded clock, CK400,
CK200, the words, both aggressors' line sources and their streams). Each corner restarts the
integration at first order with a tenth of the last step, so the steps between corners stay at 4 to
32 ps. Corners a few ps apart cost most: the aggressor line sources' corners fall 4.8 ps before
CK400's at typ, and each such pair costs about eight steps under 2 ps.

Levers tried on the same 12.5 ns deck (iterations are the measure, since CPU time here moves by
10 % with the machine's load; edges are the mean shift of the pad, slicer-input and CKP crossings
against a tight run with gear integration, reltol 5e-4, trtol 7 and 5 ps steps):

| lever | time points | iterations | edges against the tight run | kept |
|---|---|---|---|---|
| as before: gear, reltol 2e-3, trtol 20, largest step 50 ps | 1,051 | 4,084 | +13 to +16 ps | |
| abstol 1e-10, vntol 1e-5 | 1,042 | 3,965 | as before | no, 3 % |
| KLU | 1,038 | 4,052 | as before | no, see below |
| gear, trtol 50 | 831 | 3,415 | +18 to +23 ps | no |
| sources as B-source pwl(time), no breakpoints | 525 | 2,624 | up to 30 ps off the old run | no |
| trapezoidal, xmu 0.4 | 835 | 3,421 | +3 to +7 ps | no, see below |
| trapezoidal, xmu 0.4, largest step 100 ps | 806 | 3,375 | +6 to +9 ps, single edges 25 ps | no |
| trapezoidal, xmu 0.4, trtol 50 | 760 | 3,168 | +7 to +9 ps, single edges 23 ps | no |
| tight run | 3,296 | 10,711 | | |

- KLU cut LU factoring and solving from 14 % to 5 % of the analysis with the same waveforms (within
  0.3 ps), but its operating point warned of a singular matrix at tx_final's latch at typ, and with
  noopiter at a PSP noise node at fast (codes 1 / 1 and 1 / 2), where the runner fails any singular
  matrix. Not kept.
- One PSP model for each geometry in place of one for each transistor (a chain of 400 inverters,
  same results to the last digit) took 13 % less load time and 8.5 s less parsing. The deck would
  need its own flattening of the cells to get there, which was not built.
- rx_des reads a word out 6.5 ns after its last bit reaches the near-end pad at typ, so the 16 tail
  bits could be 12, for 2 % of the deck. Not changed.

Old and new decks were compared at every corner on the same codes and parameter files from one
blocks bench run a corner, with these tolerances, fixed before the new figures were read: 0 errors
and 128 bits or more, eye at the slicer input within 3 %, energy per bit within 2 %, agreement within
1 point.

Damped trapezoidal integration (method=trap, xmu=0.4, trtol 20, largest step 50 ps) was run as the
whole bench beside the old deck at every corner. Both read the codes and parameter files of one
blocks bench run a corner (`signoff sim ... blocks`, schematic cells with the extracted slicer) and
ran as signoff runs the lane bench, three decks at a time on the loaded machine.

| corner | deck | errors, bits | eye at the slicer | energy | agreement | slicer 1 spread | time points | iterations |
|---|---|---|---|---|---|---|---|---|
| typ | gear | 0, 128 | 446.26 mV | 6.290 pJ | 3.45 % | 18.1 ps | 10,062 | 39,009 |
| typ | trap | 0, 128 | 446.16 mV (-0.02 %) | 6.316 pJ (+0.41 %) | 3.47 % | 21.7 ps | 8,143 | 33,009 |
| slow | gear | 0, 128 | 430.96 mV | 5.181 pJ | 3.01 % | 8.9 ps | 9,698 | 36,040 |
| slow | trap | 0, 128 | 428.76 mV (-0.51 %) | 5.204 pJ (+0.44 %) | 3.54 % | 8.0 ps | 8,123 | 30,908 |
| fast | gear | 0, 128 | 461.21 mV | 7.498 pJ | 2.86 % | 18.5 ps | 10,531 | 42,243 |
| fast | trap | bench failed | 460.28 mV (-0.20 %) | 7.530 pJ (+0.42 %) | 3.07 % | 26.5 ps | 8,508 | 35,927 |

The figures held the tolerances at every corner, but at fast the bench stopped on slicer 1's
sampling instants, which spread over 26.5 ps against the 25 ps check (the fast figures above were
read from the same waveforms with that check set aside, for this table only). The damped rule
moves the clock edges by a few ps from cycle to cycle with the step pattern: CKP's falling edge
wandered by 3.3 ps rms at typ against 1.3 ps with gear. The check stays, so the lane deck keeps
gear integration.

CPU of the lane deck alone, per simulated bit (about 180 bits of 0.625 ns). The trapezoidal bench
printed its deck's CPU; for the gear bench the latency run (run again on its own, 58 to 64 s) and
the Python part (17 to 28 s, from the trapezoidal runs) are taken off the whole bench's CPU:

| corner | gear | trap | trap against gear |
|---|---|---|---|
| typ | 1,199 s, 6.68 s a bit | 980 s, 5.46 s a bit | 0.82 (iterations 0.85) |
| slow | 1,207 s, 6.71 s a bit | 825 s, 4.59 s a bit | 0.68 (iterations 0.86) |
| fast | 1,211 s, 6.76 s a bit | 923 s, 5.15 s a bit | 0.76 (iterations 0.85) |

The CPU ratios fall below the iteration ratios, most likely because the machine was more loaded
during the gear runs: an iteration took 30.7 / 33.5 / 28.7 ms of CPU with gear against 29.7 / 26.7 /
25.7 ms with the trapezoidal rule at typ / slow / fast. The target of 0.4 is missed after these attempts: the best, damped trapezoidal
integration, reached about 0.85 in iterations and failed a check at fast, and the other levers
measured above give 3 to 13 % each. The step is held by the bench sources' corners and the device
load by 1,915 PSP evaluations an iteration, so a deck at 0.4 needs fewer source corners per UI
(bench edges that share their instants) or a cheaper load, for example one PSP model for each
geometry. The lane deck's operating point at fast with crosstalk code 1 / 2 fails the same way with
the trapezoidal rule (source stepping, then the transient operating point on io_pad's ESD diode).

The bench as committed (gear, with the CPU lines) ran again at every corner on the same inputs, three
decks at a time on a less loaded machine. Every figure came out as in the old bench to the last
printed digit. Its lane deck took 1,062 / 958 / 1,111 CPU s at typ / slow / fast (5.91 / 5.33 /
6.20 s a simulated bit, 27.2 / 26.6 / 26.3 ms an iteration), and the whole bench printed cpu_s =
1120 / 1015 / 1176.

For CI's wall, the 128 compared bits could be split over two decks run side by side, each with 16
settling bits, nine words and the 16 tail bits: 104 bits and 72 ns of 112, so each deck takes about
64 % of today's wall and both together about 129 % of its CPU. Not built.

## Logic flow (flow/, mk/flow.mk)

`make flow` runs the stock ORFS flow on ihp-sg13g2 for huixt_tx, then huixt_rx, through
flow/run_flow.sh. Each stage is its own make under `/usr/bin/time -v` on two threads, and the work
folders are build/flow/END. Both ends share flow/common.mk:

| setting | value |
|---|---|
| RTL front end | read_slang on rtl/*.sv (SYNTH_HDL_FRONTEND slang) |
| corners | CORNERS = slow fast, the kit's slow_1p08V_125C and fast_1p32V_m40C Liberty (1.08 and 1.32 V, wider than the lane's 1.14 to 1.26 V) |
| derate | set_timing_derate 0.95 early, 1.05 late in each SDC (cells and nets) |
| clocks | core clock 10 ns, word clock 5 ns (clk_word on huixt_tx, wclk on huixt_rx) |
| port delays | 2.0 / 0.1 ns in, 2.0 / 0.0 ns out on the core clock and 1.0 / 0.0 ns out on clk_word, from the mean clock arrival once the tree is built; din 1.0 / 0.0 ns from the wclk pin |
| clock uncertainty | 0.1 ns setup and 0.05 ns hold on every clock; between clk and clk_word on huixt_tx 0.3 ns setup and 0.25 ns hold, which hold 0.2 ns of skew at the pins |
| crossing | wclk to clk and back, set_max_delay 5 -ignore_clock_latency with set_false_path -hold |
| rst_n, sb_in | set_max_delay 5 -ignore_clock_latency with set_false_path -hold |
| floorplan | CORE_UTILIZATION 45, PLACE_DENSITY 0.6 |
| hold | HOLD_SLACK_MARGIN 0.1 ns, 0.15 ns on huixt_rx (flow/huixt_rx/config.mk) |
| clock tree | CTS_CLUSTER_SIZE 8, CTS_BUF_DISTANCE 100 |
| tracks | 0.48 um in x and 0.42 um in y on Metal1 to Metal5, TopMetal1 and TopMetal2 on multiples of them (flow/tracks.tcl) |
| detailed placement | CELL_PAD_IN_SITES_DETAIL_PLACEMENT 1 |
| global route | layer adjustment 0.7 (flow/fastroute.tcl) |
| detailed route | the flow's own arguments with `-no_pin_access`, so the access points of global routing are used |
| fill | sg13g2_fill_1 and sg13g2_fill_2, no decaps |

On huixt_tx clk_word is twice clk from the same source, so its paths to clk are timed as
synchronous. After the flow's own report, flow/corners.tcl writes reports/.../6_corners.rpt with
the worst setup and hold slack at slow and at fast, first on the flow's typical-RC extraction,
then with slow on that extraction scaled by 1.11 and fast scaled by 0.89. The same report holds
the worst hold slack from huixt_rx's din pins, and the worst setup and hold slack between huixt_tx's
clk and clk_word.

### Results

huixt_tx is from `make flow-huixt_tx` on the committed scripts. huixt_rx is from the run of
commit b4f14de, before port delays followed the tree (see the failures below). Its run with the
fix was stopped before detailed routing ended. Every figure is from the flow's routed layout and its own reports. The generic Yosys count
comes from `read_slang` and `synth -top` with `stat` (Yosys 0.69), which gives 7,417 cells where the
trial before the flow counted 6,924. We have not traced that difference; ORFS's own synthesis gives
8,466 cells in both.

| | huixt_tx | huixt_rx |
|---|---|---|
| Yosys `synth`, generic cells / flops | 1,191 / 242 | 7,417 / 1,273 |
| ORFS synthesis, cells / area | 1,288 / 22,902 um2 | 8,466 / 139,946 um2 |
| flops (all sg13g2_dfrbpq_1) | 242 | 1,273 |
| core / die area | 50,206 / 67,918 um2 | 309,658 / 351,293 um2 |
| routed cells / area / utilisation | 1,442 / 25,839 um2 / 51.5 % | 8,612 / 152,036 um2 / 49.1 % |
| hold buffers inserted | 0 | 76 |
| detailed route violations by iteration | 450, 148, 150, 2, 0 | 3,792, 1,674, 1,451, 39, 0 |
| route violations, antenna nets | 0, 0 | 0, 0 |
| setup slack slow / fast, typical RC | 2.810 / 3.802 ns | 0.179 / 3.570 ns |
| hold slack slow / fast, typical RC | 0.274 / 0.116 ns | 0.246 / 0.101 ns |
| setup slack slow (max RC) / fast (min RC) | 2.774 / 3.803 ns | -0.034 / 3.572 ns |
| hold slack slow (max RC) / fast (min RC) | 0.274 / 0.117 ns | 0.246 / 0.102 ns |

CPU (user and system) and wall minutes by stage, two threads, with the machine shared by other
work (load average 11 to 14 on 8 cores during the huixt_rx run):

| stage | huixt_tx CPU | huixt_tx wall | huixt_rx CPU | huixt_rx wall |
|---|---|---|---|---|
| synthesis | 0.3 | 0.3 | 0.8 | 0.9 |
| floorplan | 0.3 | 0.3 | 0.5 | 0.6 |
| place | 0.7 | 0.6 | 2.4 | 2.2 |
| CTS | 0.5 | 0.4 | 1.2 | 1.1 |
| global route | 1.5 | 0.8 | 6.7 | 4.3 |
| detailed route and fill | 7.1 | 5.0 | 79.2 | 52.3 |
| finish | 0.5 | 0.6 | 2.0 | 2.0 |
| all | 10.8 | 8.0 | 92.8 | 63.4 |

In huixt_rx's detailed route, pin access took 5.0 CPU minutes, the first three iterations 24.9,
21.5 and 20.4, the fourth 6.2. Global routing runs its own pin access too (3 minutes of wall). The trial before the flow was built took 43 CPU minutes for
huixt_rx, 35 in detailed routing. We measured 92.8 and 79.2 on a loaded machine and have not
separated the load from other causes. Both ends together cost about 104 CPU minutes, so they do
not fit beside today's CI within 180.

### Both ends on the receive logic after the fourth review

`make flow` ran both ends again on the committed scripts and the receive logic with the R4-5 to
R4-12 repairs, two threads, while a `.ci/run` used the other cores (load average 9 to 12). The
port delays now follow the tree, so huixt_rx needs one hold buffer where it needed 76 and keeps
positive setup slack on max RC. huixt_tx's figures are those above to the last digit.

| | huixt_tx | huixt_rx |
|---|---|---|
| ORFS synthesis, cells / area / flops | 1,288 / 22,902 um2 / 242 | 9,067 / 145,980 um2 / 1,289 |
| detailed route violations by iteration | 450, 148, 150, 2, 0 | 3,840, 1,527, 1,539, 25, 0 |
| setup slack slow / fast, typical RC | 2.810 / 3.802 ns | 1.100 / 3.638 ns |
| setup slack slow (max RC) / fast (min RC) | 2.774 / 3.803 ns | 0.821 / 3.595 ns |
| hold slack slow / fast, typical RC | 0.274 / 0.116 ns | 0.245 / 0.100 ns |
| hold slack slow (max RC) / fast (min RC) | 0.274 / 0.117 ns | 0.248 / 0.098 ns |
| CPU minutes: synthesis, floorplan, place, CTS | 0.2, 0.3, 0.7, 0.3 | 0.8, 0.5, 2.7, 1.2 |
| CPU minutes: global route, detailed route, finish | 1.3, 6.9, 0.6 | 6.0, 62.2, 1.7 |
| CPU / wall minutes in all | 10.3 / 8.0 | 75.1 / 42.6 |

Both ends came to 85.5 CPU minutes (user 83.7, system 1.8) and 50:36 of wall. Detailed routing
is 81 % of it, and the first three iterations of huixt_rx's route clear most of 3,840 violations
on a core at 45 % utilisation.

### A lower density on huixt_tx

We ran huixt_tx once more at CORE_UTILIZATION 35 and PLACE_DENSITY 0.45 (build/flow/huixt_tx_density),
and once more at the committed 45 and 0.6 as a reference right after it. The trial ran at a load
average of about 8 on 8 cores, the reference at 3 to 7 (11 to 14 for the table above). The reference
gave the same layout and slacks as the table, so the flow is repeatable, while its CPU time fell
from 10.8 to 9.6 minutes with the load alone.

| | 45 %, 0.6 | 35 %, 0.45 |
|---|---|---|
| core area | 50,206 um2 | 64,673 um2 |
| detailed route violations by iteration | 450, 148, 150, 2, 0 | 378, 122, 68, 0 |
| detailed route and fill, CPU / wall minutes | 6.3 / 4.0 | 4.6 / 2.7 |
| whole flow, CPU / wall minutes | 9.6 / 6.5 | 8.1 / 5.7 |
| setup slack slow / fast, typical RC | 2.810 / 3.802 ns | 2.726 / 3.806 ns |
| hold slack slow / fast, typical RC | 0.274 / 0.116 ns | 0.287 / 0.121 ns |
| route violations | 0 | 0 |

Each of the first three routing iterations took 1.0 to 1.2 CPU minutes against 1.3 to 1.5, and the
lower density needed no fourth. It saved about a quarter of detailed routing's CPU for 29 % more
core area, with no violation and all slacks positive, although it ran on the busier machine. We
have not tried it on huixt_rx, whose detailed routing took 79 of the 104 CPU minutes of both ends.

### huixt_rx at a lower density, beside a reference

We ran huixt_rx twice side by side on the same tree (commit 7b287ce), each on two threads, with the
machine otherwise idle (load average 4): once at the committed 45 % and 0.6
(build/flow/huixt_rx_reference) and once at CORE_UTILIZATION 35 and PLACE_DENSITY 0.45
(build/flow/huixt_rx_density). The reference gave the routed layout and slacks of the run beside
the CI to the last digit, for 55.2 CPU minutes against 75.1 there, so a third of that figure was the
load.

| | 45 %, 0.6 | 35 %, 0.45 |
|---|---|---|
| core area | 322,782 um2 | 414,554 um2 |
| routed design area, utilisation | 156,057 um2, 48 % | 161,748 um2, 39 % |
| detailed route violations by iteration | 3,840, 1,527, 1,539, 25, 0 | 3,268, 1,304, 983, 44, 12, then 1 or 2 up to the 27th, 0 |
| global route, detailed route and fill, CPU minutes | 6.1, 43.5 | 5.4, 38.4 |
| whole flow, CPU / wall minutes | 55.2 / 29.8 | 49.7 / 27.1 |
| setup slack slow / fast, typical RC | 1.100 / 3.638 ns | 1.225 / 3.611 ns |
| setup slack slow (max RC) / fast (min RC) | 0.821 / 3.595 ns | 0.931 / 3.611 ns |
| hold slack slow / fast, typical RC | 0.245 / 0.100 ns | 0.271 / 0.114 ns |
| route violations | 0 | 0 |

The lower density saves 10 % of huixt_rx's CPU for 28 % more core area. Its detailed route cleared
most violations sooner but spent 23 more iterations on the last one or two. With huixt_tx at about
9.6 CPU minutes on a quiet machine, both ends cost about 65 CPU minutes at the committed settings
and about 58 at the lower density.

### huixt_rx's detailed routing cost, three settings beside a reference

Before any run we read the logs of the earlier huixt_rx runs (45 %, 0.6), and found these causes.

- Global routing leaves no overflow. Metal2 carries 34 % of its derated capacity, Metal3 29 %,
  Metal4 4.6 % and Metal5 2.5 %. Metal1 takes no wire, and the 297 clock nets have no non-default
  rule.
- Iteration 0 of detailed routing leaves 3,840 violations, and 3,296 of them are on Metal2 (1,488
  shorts, 1,063 spacing, 740 to recheck). Metal3 has 478, Metal4 and Metal5 20, Metal1 16 and the
  vias 30. Every pin is reached by a Via1 from Metal2 (no planar access point), and with 32,073
  Via1 and 31,483 Via2 nearly every pin connection climbs to Metal3. The violations come from pin
  stubs crowding Metal2, not from global routing short of tracks. The reports do not place them,
  because the first DRC report is written at iteration 5.
- Iterations 0 to 2 rip up and route every net, so each costs 10 to 18 CPU minutes whether it starts
  from 3,840 violations or from 1,527. Iteration 3 repairs only what is left and costs 4 to 6.
- Pin access runs twice, in global routing (4.6 CPU minutes) and again in detailed routing (4.0).
  Abutting cells are searched together as one group, 5,073 groups for 9,070 cells, and that search
  is the cost.
- Detailed routing builds each worker's grid from the tracks of all seven routing layers, whatever
  MIN_ROUTING_LAYER and MAX_ROUTING_LAYER say (initTracks in OpenROAD's FlexGridGraph). Our tracks
  on TopMetal1 (2.28 um from 1.46) and TopMetal2 (4.0 um from 2.0) lay off the 0.48 x 0.42 um grid,
  and gave the die 33 % more grid lines in x and 28 % more in y, 1.7 times the nodes on every layer.
  Nothing is routed on those layers, so their tracks can move freely.

Each trial ran side by side with a reference of the committed settings on the same tree (commit
f061786), both started together on two threads, in build/flow_trials. reference1 ran beside padding,
reference2 beside combined and reference3 beside aligned. The machine was shared, with a load
average of 1 to 16 on 8 cores.

| trial | settings beside the committed ones |
|---|---|
| padding | CELL_PAD_IN_SITES_DETAIL_PLACEMENT 1, and `-no_pin_access` in DETAILED_ROUTE_ARGS |
| combined | as padding, with TopMetal1 tracks at 2.40 um from 1.44 in x and 2.52 um from 1.26 in y, TopMetal2 tracks at 4.32 um from 2.16 in x and 4.20 um from 2.10 in y |
| aligned | as combined, with TopMetal2 from 2.40 um in x |

TopMetal2's x offset of 2.16 um in the combined trial was a slip. It is not a multiple of 0.48, so
that run still had 11 % more grid lines in x than the cells' grid, while y was clean.

| | reference1 | padding | reference2 | combined | reference3 | aligned |
|---|---|---|---|---|---|---|
| whole flow, CPU / wall minutes | 64.9 / 38.6 | 56.5 / 34.5 | 66.7 / 36.4 | 52.3 / 29.4 | 89.2 / 51.8 | 73.0 / 44.0 |
| global route, CPU minutes | 6.7 | 2.2 | 5.4 | 1.9 | 8.1 | 2.5 |
| detailed route and fill, CPU / wall minutes | 51.9 / 28.4 | 47.7 / 26.9 | 55.3 / 28.7 | 44.5 / 23.6 | 72.6 / 39.7 | 61.9 / 34.8 |
| pin access in detailed route, CPU minutes | 4.6 | skipped | 4.0 | skipped | 5.8 | skipped |
| iterations 0 to 3, CPU minutes | 16.7, 13.3, 11.9, 4.4 | 16.4, 14.4, 11.8, 3.9 | 15.2, 15.4, 14.5, 5.2 | 11.8, 13.4, 12.7, 5.2 | 22.4, 19.1, 17.8, 6.3 | 19.4, 17.4, 16.6, 6.8 |
| violations by iteration | 3,840, 1,527, 1,539, 25, 0 | 3,639, 1,179, 1,176, 37, 0 | 3,840, 1,527, 1,539, 25, 0 | 3,578, 1,238, 1,198, 60, 0 | 3,840, 1,527, 1,539, 25, 0 | 3,578, 1,238, 1,198, 60, 0 |
| final route violations, antenna nets | 0, 0 | 0, 0 | 0, 0 | 0, 0 | 0, 0 | 0, 0 |
| setup slack slow / fast, typical RC | 1.100 / 3.638 ns | 1.000 / 3.625 ns | 1.100 / 3.638 ns | 1.086 / 3.625 ns | 1.100 / 3.638 ns | 1.086 / 3.625 ns |
| hold slack slow / fast, typical RC | 0.245 / 0.100 ns | 0.252 / 0.103 ns | 0.245 / 0.100 ns | 0.252 / 0.104 ns | 0.245 / 0.100 ns | 0.252 / 0.104 ns |
| setup slack slow (max RC) / fast (min RC) | 0.821 / 3.595 ns | 0.711 / 3.584 ns | 0.821 / 3.595 ns | 0.797 / 3.584 ns | 0.821 / 3.595 ns | 0.797 / 3.584 ns |
| hold slack slow (max RC) / fast (min RC) | 0.248 / 0.098 ns | 0.251 / 0.104 ns | 0.248 / 0.098 ns | 0.252 / 0.105 ns | 0.248 / 0.098 ns | 0.252 / 0.105 ns |
| routed design area | 156,057 um2 | 155,904 um2 | 156,057 um2 | 155,904 um2 | 156,057 um2 | 155,904 um2 |

CPU minutes are user and system time from `/usr/bin/time` over each stage. The iteration figures
are detailed routing's own CPU count, which reads about a tenth below the stage's.

Beside its reference, padding saved 13 % of the whole flow's CPU (56.5 against 64.9 minutes),
nearly all of it in pin access. With one site between cells each cell is its own group (9,066
groups), so global routing's pin access fell from 4.9 to 0.7 CPU minutes, and detailed routing
skipped its own. The iterations cost what the reference's did, although iterations 1 and 2 ended
with 1,179 and 1,176 violations against 1,527 and 1,539. Setup slack at slow fell by 0.10 ns on the
padded placement.

The tracks on the grid took 8 to 14 % off iterations 0 to 3 (43.1 against 50.3 CPU minutes beside
reference2, 60.2 against 65.6 beside reference3), far less than the 1.7 times the nodes would
suggest. Padding alone left them at 46.5 against 46.3. The combined trial saved 22 % of the whole
flow (52.3 against 66.7 CPU minutes), and the aligned trial 18 % (73.0 against 89.2) at a load
average of 11 to 16. The aligned trial gave the combined trial's violations by iteration, slacks and
design area to the last digit, so TopMetal2's extra lines in x changed only the cost, and these
settings gave the same layout twice. The worst slack is setup at slow on max RC, 0.797 ns against
the reference's 0.821, and every slack is positive.

We committed the aligned settings (flow/common.mk, flow/tracks.tcl). They save 18 to 22 % of
huixt_rx's CPU, short of a quarter, which would put huixt_rx at about 43 to 45 CPU minutes where the
reference took 55.2 on an idle machine. The three references gave the same layout and slacks to the
last digit, while their CPU went from 64.9 to 89.2 minutes with the load, so only a ratio beside a
reference says what a setting saves.

huixt_tx ran once on the committed settings (build/flow_trials/tx_committed, load average about 5),
with no reference beside it, so its saving is not known. It routed with 0 violations (481, 84, 75,
0 by iteration) and 0 antenna nets in 9.2 CPU minutes and 6.6 of wall. Its setup slack is 2.811 /
3.802 ns and its hold slack 0.277 / 0.117 ns at slow / fast on typical RC (2.775 ns setup at slow
on max RC, 0.117 ns hold at fast on min RC).

We did not try one thread against two, the global route's layer adjustment by layer, another
routing layer range, routability settings or the clock tree's settings. A narrower layer range
would not shrink detailed routing's grid, which takes every layer's tracks.

### Flops by block

From the instance names of ORFS's netlist (huixt_rx's sequencer is rtl/huixt_rx_seq.sv):

| block | huixt_rx flops | of which |
|---|---|---|
| sequencer | 629 | code_window 224 (32 codes of 7 bits), vref_window 30, tie errors 72, step_timer 24, measured 24 |
| fifo | 186 | memory 128, word 16, low_byte 8, pointers |
| t_step registers | 144 | six 24-bit step times |
| link (sideband) | 96 | |
| aligner | 38 | |
| other registers and counters | 180 | count_errors 32, w_scan, w_flush, n_check, t_ack, count_retry, count_drop 16 each, prbs_check 13 |

huixt_tx's 242 flops are the sideband link (96), the word source and counters (word_core,
t_ack, count_applied, count_drop, count_retry, 16 each), the gearbox (15) and the PRBS
generator (7). The sequencer's code window and the step-time registers hold 368 of huixt_rx's
1,273 flops, and are where the logic's size can shrink most.

### Flow bench

The flow bench (benches/flow.py, parsers in huixt/flowreport.py) runs flow/run_flow.sh for both
ends side by side in its run folder, huixt_rx on two OpenROAD threads and huixt_tx on one, so its
wall is that of huixt_rx. It reads each end's 6_corners.rpt, with huixt_rx's din hold and
huixt_tx's slacks between clk and clk_word, the detailed router's final count in 5_2_route.json
(checked against the violations listed in 5_route_drc.rpt), the cell count of 6_report.json and
the `/usr/bin/time` record of each stage. A missing report, a missing slack or an unparsed line
fails the bench before it prints a figure. OpenSTA has no command that reports the derate or the
clock uncertainty, so flow/corners.tcl writes the constraints it times with (`write_sdc`,
6_corners.sdc). The bench takes the smaller of the early and late margins on cells and on nets, and
a kind of delay that no line derates counts as 0 %. It also takes the smallest inter-clock
uncertainty between clk and clk_word for setup and for hold, and fails when either is missing.

The figures below are from `signoff sim signoff/huixt.toml flow --corner typ` on the tree of
commit b90e762 (the receive logic of commit a6a6839), with both ends of main's tree beside it and
the machine otherwise quiet (load average 3 to 5 on 8 cores). They are from the routed layouts of
the stock flow.

| figure | huixt_tx | huixt_rx | bench (row) |
|---|---|---|---|
| setup slack slow / fast, typical RC | 1.940 / 3.584 ns | 1.771 / 3.358 ns | |
| setup slack slow (max RC) / fast (min RC) | 1.907 / 3.546 ns | 1.710 / 3.362 ns | 1.710 ns (flow_setup, at least 0) |
| hold slack slow / fast, typical RC | 0.270 / 0.086 ns | 0.324 / 0.135 ns | 0.086 ns (flow_hold, at least 0) |
| hold slack slow (max RC) / fast (min RC) | 0.273 / 0.089 ns | 0.332 / 0.139 ns | |
| din hold from the pin slow / fast, typical RC | | 0.636 / 0.208 ns | |
| din hold from the pin slow (max RC) / fast (min RC) | | 0.640 / 0.206 ns | 0.206 ns (flow_din_hold, at least 0.1) |
| gearbox setup slow / fast, typical RC; max / min RC | 1.940 / 3.584 ns; 1.907 / 3.546 ns | | 1.907 ns |
| gearbox hold slow / fast, typical RC; max / min RC | 0.571 / 0.086 ns; 0.587 / 0.089 ns | | 0.086 ns |
| inter-clock uncertainty, setup / hold | 0.300 / 0.250 ns | | |
| clk_word after clk / before clk that the gearbox takes | | | 0.336 / 2.207 ns |
| detailed route violations, antenna nets | 0, 0 | 0, 0 | 0 (flow_violations, at most 0) |
| derate, early and late, cells and nets | 5 % | 5 % | 5 % (flow_derate, at least 5) |
| routed cells, hold buffers | 1,538, 20 | 7,212, 81 | |
| CPU minutes: global route, detailed route and fill | 0.29, 1.31 | 1.30, 6.34 | |
| CPU / wall minutes in all | 2.65 / 2.57 | 10.71 / 6.45 | 13.4 / 6.5 |

The bench's own cpu_s (its children's CPU) was 801.8 s. All five flow rows are met at typ, the
only corner they name. huixt_tx's worst hold is its gearbox at fast: repaired to 0.1 ns after the
tree, it lost 14 ps in routing.

signoff counts a command bench as one core. The bench keeps three threads busy while huixt_tx
runs and two after it, where it kept six (four for huixt_rx and two for huixt_tx), so the benches
beside it share more of the cores. Its allowance in signoff/huixt.toml is still 100 minutes. Its
rows lead the locked file, and in the .ci/run of commit dddb2f7 the sign-off run started the flow
within a second of its own start.

In the .ci/run of commit 3192844 (both configurations SIGNOFF PASS), with the settings of the
padding and track trials above and huixt_rx on four threads, the bench took 72.4 CPU minutes
(cpu_s 4,346.6) and 24.1 minutes of wall, starting about 31 minutes into the sign-off run. huixt_rx
took 62.6 CPU minutes (51.0 in detailed routing and fill) and 24.0 of wall, with the violations by
iteration of the aligned trial (3,578, 1,238, ...) and 0 at the end, so four threads routed it as
two did. The rows read 0.797 ns of setup (huixt_rx, slow, max RC), 0.104 ns of hold (huixt_rx,
fast, typical RC), 0 violations and a 5 % derate. The first detailed-routing iteration took 17.8
CPU minutes in 5.0 of wall on four threads.

### din from its pin, clock uncertainty and cost after the fifth review

huixt_rx's SDC now times din from the wclk pin (R5-5): `set_input_delay -clock wclk`, 1.0 ns max
and 0.0 ns min, with no reference pin in either read of the file. OpenSTA can't replace or unset an
input delay that had a reference pin (the note in the sign-off tool's sdc.tcl), so din never takes
one, not even for its max. rx_des's own 67 to 145 ps from WCLK to DOUT is left as margin, and the
lane row lane_dout_delay holds it at or above 0. Hold repair after the tree pads the din inputs.
flow/corners.tcl reports the worst hold slack from the din pins at slow and fast, on typical and
scaled RC (lines `din_hold CORNER RC SLACK`), and the flow bench prints them and their worst as
din_hold_ns, which the row flow_din_hold holds at 0.1 ns or more.

Both SDCs now state clock uncertainty (R5-13): 0.1 ns of setup for the source's period jitter, and
0.05 ns of hold, since a same-edge check sees no jitter but the flow's extraction misses some of
the tree's skew. huixt_tx's gearbox takes clk's word on the same clk_word edge, so between the two
clocks the uncertainty carries a skew budget of 0.2 ns at the pins on top of each check's own:
0.3 ns of setup and 0.25 ns of hold, set both ways. OpenSTA takes an inter-clock uncertainty in
place of the clocks' own, not beside it. The gearbox's tolerance is the worst slack between clk and
clk_word plus the uncertainty it was timed with, since a late clk_word eats hold and an early one
setup. flow/corners.tcl reports those slacks (`gearbox_setup`, `gearbox_hold`), the bench reads the
uncertainty back from write_sdc's 6_corners.sdc as it does the derate, and prints
gearbox_clk_word_late_ns and gearbox_clk_word_early_ns. huixt/datasheet.py states both from the
flow bench's figures of the run it is written from. On the routed huixt_tx of the .ci/run of
commit dddb2f7 the same hold paths had 0.249 ns at fast (typical RC) with no uncertainty.

The first routed huixt_rx with din from the pin (trial sdc below) needed 21 hold buffers after the
tree and gave 0.137 ns of din hold at fast on min RC. One trial (adj7, repair margin 0.1 ns) ended
at 0.101 ns there and 0.107 ns on typical RC, so huixt_rx now repairs hold to 0.15 ns
(HOLD_SLACK_MARGIN in flow/huixt_rx/config.mk). huixt_tx keeps 0.1 ns, because at 0.15 ns it took
82 hold buffers and 1,600 cells against 20 and 1,538. The bench as committed reads a din hold of
0.208 / 0.206 ns at fast and 0.636 / 0.640 ns at slow on typical / scaled RC, and its gearbox takes
clk_word up to 0.336 ns after clk and 2.207 ns before it (table in Flow bench, above).

#### Cost

The flow bench took 49.6 CPU minutes in the .ci/run of commit dddb2f7 (huixt_rx 43.7 on four
threads, huixt_tx 5.9 on two) against its budget of 40. Each trial below ran side by side with a
reference of main's tree on the same receive logic, every flow on two OpenROAD threads, on this
8-core machine shared with other work. CPU minutes are user and system time from `/usr/bin/time`
over the stages. Every trial and reference routed with 0 violations and 0 antenna nets.

| batch (start, load) | receive logic | run | change beside the reference | huixt_rx CPU / wall min | detailed routing CPU min | violations by iteration | routed cells |
|---|---|---|---|---|---|---|---|
| 1 (19:19, 7 to 11) | commit 0d229a8 | reference | | 36.95 / 22.3 | 30.2 | 3,578, 1,238, 1,198, 60, 0 | 9,066 |
| 1 | | sdc | din from the pin, clock uncertainty | 36.66 / 22.0 | 29.9 | 3,463, 1,163, 1,143, 45, 0 | 9,096 |
| 1 | | density | as sdc, CORE_UTILIZATION 35, PLACE_DENSITY 0.45 | 33.43 / 20.6 | 25.9 | 3,076, 1,119, 980, 30, then 1 to 3 until iteration 21, 0 at 22 | 9,232 |
| 2 (19:46, 5 to 10) | commit 0d229a8 | reference | | 35.01 / 20.6 | 28.4 | 3,578, 1,238, 1,198, 60, 0 | 9,066 |
| 2 | | adj5 | as sdc, global routing layer adjustment 0.5 | 26.09 / 15.6 | 19.5 | 2,487, 664, 578, 0 | 9,096 |
| 2 | | density_adj5 | as adj5, CORE_UTILIZATION 35, PLACE_DENSITY 0.45 | 24.24 / 14.8 | 17.5 | 2,548, 550, 439, 13, then 1 or 2 until iteration 19, 0 at 20 | 9,232 |
| 3 (20:09, 6 to 8) | commit d13ffc7 | reference | | 28.01 / 15.6 | 23.1 | 2,703, 1,027, 1,013, 53, 4, 4, 0 | 7,077 |
| 3 | | adj5 | as batch 2 | 21.22 / 12.1 | 15.6 | 1,876, 454, 364, 0 | 7,152 |
| 3 | | adj7 | as sdc, layer adjustment 0.7 | 14.80 / 8.9 | 8.8 | 1,663, 180, 96, 0 | 7,154 |

What each lever did:
- din from the pin and the clock uncertainty cost nothing measurable (36.66 against 36.95 CPU
  minutes), for 30 more cells. Setup at slow on max RC fell from 0.797 to 0.673 ns with the 0.1 ns
  of setup uncertainty.
- Global routing's layer adjustment sets how much of each layer's tracks its guides may fill. At
  0.3 the guides crowd Metal2, where the cells' pin stubs already take much of the room, and the
  detailed router spends its first three iterations ripping up shorts there. At 0.5 detailed
  routing took 31 to 33 % less CPU on both receive logics, and at 0.7 62 % less. It reached 0
  violations in iteration 3, where the references needed iteration 4 or 6. At 0.7 global routing
  still ends with no overflow, after 11 of its 30 extra iterations (1 or 2 at 0.3 and 0.5), and
  Metal2 holds 64 % of its derated tracks. We kept 0.7 (flow/fastroute.tcl). Setup at slow on max
  RC was 1.083 ns at 0.7 and 1.229 ns at 0.5, against the reference's 1.619 ns.
- A lower density saved 9 % of huixt_rx's CPU at 0.3 and 7 % at 0.5, for 28 % more core area
  (414,554 against 322,782 um2), and its router spent 16 to 18 iterations on its last one to three
  violations. We did not keep it.
- The resized receive logic (commit a6a6839) has 7,077 routed cells where the old one had 9,066.
  Its reference took 28.0 CPU minutes against 35.0 and 37.0 in the two batches before, about 22 %
  less, and its core is 239,441 um2 against 322,782.
- OpenROAD threads: the bench now gives huixt_rx two and huixt_tx one, so that it holds two or
  three cores where it held six, nearer the one core that signoff counts for a command bench.
  Side by side on the committed settings (commit 6a9dd6d), with the machine quiet (load 1 to 4),
  huixt_rx took 9.17 CPU minutes on four threads against 9.18 on two (3.8 and 5.5 minutes of
  wall), and 8.95 on one against 9.51 on two (8.9 and 5.7 of wall). huixt_tx took 2.17 on one
  thread and 2.20 on two. Every thread count gave the same layout and slacks, so the threads change
  the wall and the load that the bench puts beside the other benches, not its own CPU on a quiet
  machine. Their share of the 49.6 CPU minutes of the .ci/run is not known, although there the old
  huixt_rx's placement alone took 4.4 CPU minutes on four threads against 1.7 on two here.
- We did not change the detailed router's own arguments. With guides that fit, it reaches 0
  violations in four iterations, and the first three, which rip up every net, hold about 90 % of
  its CPU.

The bench as committed ran as `signoff sim signoff/huixt.toml flow --corner typ` on the tree of
commit b90e762, with both ends of main's tree (commit f3e748d, whose RTL and flow are those of
d13ffc7) run side by side through flow/run_flow.sh on the same threads. The machine was otherwise
quiet (load average 3 to 5), so these figures sit below what a CI beside the other benches would
read.

| | huixt_tx CPU / wall min | huixt_rx CPU / wall min | both ends CPU min |
|---|---|---|---|
| main's tree, commit f3e748d | 3.93 / 3.86 | 19.27 / 10.88 | 23.2 |
| flow bench as committed | 2.65 / 2.57 | 10.71 / 6.45 | 13.4 (cpu_s 801.8, 6.5 minutes of wall) |

The run before it, at a load of 5 to 14 and with huixt_tx also repaired to 0.15 ns, read 28.8
against 17.4 CPU minutes (cpu_s 1,044.9), so the bench costs about 0.6 of main's flow either way.
The .ci/run of commit dddb2f7 read 49.6 CPU minutes for the old receive logic on four and two
threads, with the other benches beside it. No CI has run this tree yet, so its own figure is not
known.

### Failures met

- huixt_rx missed setup by 34 ps at slow on max RC (0.179 ns on the flow's typical RC). The path
  was the APB read from paddr[1] to prdata[14], combinational through the register mux, and it
  carried three sg13g2_dlygate4sd3_1 cells (2.3 ns). Hold repair had put them there. The ports'
  -min input delay of 0.1 ns counted from the ideal clock while the registers see 0.4 to 0.5 ns
  of tree latency, so the clocked inputs missed hold once the tree was built. huixt_rx got 76
  hold buffers, 39 of them straight at an input port, and huixt_tx 35, 33 at a port. Fix: port
  delays count from the mean clock arrival (`at_mean_arrival` of the sign-off tool's sdc.tcl),
  the flow skips its own repair after the tree (SKIP_CTS_REPAIR_TIMING) and flow/post_cts.tcl
  reads the SDC again with the tree built, then repairs. On huixt_tx the worst hold slack after
  the tree was -0.17 ns against ideal-clock ports and none was left once the SDC was read again,
  so no hold buffer went in. Its first run, with the old ports, gave 2.796 / 3.689 ns of setup
  and 0.251 / 0.116 ns of hold at slow / fast on typical RC, in 10.2 CPU minutes. huixt_rx was
  started again with the fix (build/flow/huixt_rx_ports). It got 1 hold buffer instead of 76, and
  after global routing its worst setup slack was 0.967 ns against 0.103 ns before (hold 0.110 ns,
  the flow's estimate over both corners). We stopped it in the second detailed-routing iteration
  for lack of time (3,725 violations after the first), so it gives no routed figure.
- The first huixt_tx report gave the fast corner 0.80 of the typical RC where 0.89 was meant.
  OpenROAD's adjust_rc scales by the ratio to the last factor it was given, and that factor
  survives a fresh extract_parasitics. Fix: flow/corners.tcl sets the factor back to 1 after each
  SPEF is written, and the SPEFs now hold 1.110 and 0.890 of the typical total capacitance on
  both ends. The finish stage of that run was repeated for its figures.
- At the floorplan huixt_rx showed -5.3 ns of recovery on the reset net (1,117 loads, no buffer
  yet). Placement buffering cleared it, as in the trial before the flow was built.
- The first .ci/run with the flow bench (commit 406bea1) ended in SIGNOFF FAIL after 1:36:09. The
  xtalk bench at typ, the logic bench and the clkrx bench at typ, 1.14 V and -40 C ran past their
  time-outs of 10 and 15 minutes, and so the swapped-push-sign fault had no clean run to compare.
  The flow's four OpenROAD threads and two more flow runs outside CI (another four) loaded the
  machine to 16, and those benches run at nice 5. Fix: each bench's time-out is about three times its
  CPU time (signoff/huixt.toml). Every other row of that run was met, the flow rows with them.

## Link budget and datasheet (huixt/linkbudget.py, huixt/datasheet.py, huixt/runfiles.py)

Both documents are written from a finished sign-off run (`make link-budget`, `make datasheet`, with
RUN and RUN_NAME). The link budget rebuilds each corner's model from the parameter file and trained
codes that the blocks bench left in its run folder, and it stops when its 1e-12 eye differs from the
one the bench printed (height, width and margin at the trained code, height and width at code 0
and with both aggressors quiet, within 0.1 %). On the .ci/run of commit 88e4f5b all three corners
pass that check.
The datasheet reads signoff's report.json and spec/values.csv of both configurations, takes each
row's worst figure a corner from values.csv, and stops when its verdict or worst figure disagrees
with signoff's.

### Failures met

- The model's own noiseless height reads the worst pattern low. At slow, at the best phase of the
  trained eye (521.2 ps, SGN 0 MAG 2), the statistical engine's worst one less worst zero is 427.2 mV,
  while an exact min-sum over the same 209 cursors and eight states gives 435.8 mV. The engine rounds
  each cursor's contributions to 0.1 mV bins on running sums, and the worst chain of states collects
  those roundings (at most 15.3 mV summed over the cursors). Fix: the budget's noiseless items come from
  the exact min-sum (chain_extreme) rather than from `Eye.noiseless_height`. No row reads the binned
  figure (the lane's agreement uses `Link.noiseless_height` on exact bit sequences), and the 1e-12
  height moved from 421.02 to 421.57 mV when we halved the bins at slow with 256 phases, so the model
  is left as it is.
- signoff's report.json gives the stretch row offset_raw, which has no limit, as its first value
  (2.17 mV, typ sample 1) rather than its worst. The datasheet takes a row without a limit by its
  largest magnitude from values.csv, 11.5 / 9.2 / 14.8 mV at typ / slow / fast, as the README does.
- Every row of the lane configuration reads "schematic" in values.csv's netlist column, and the lane
  bench writes origin "schematic" into lane_agreement.json, while the run folders of the blocks, lane,
  slicer and clkrx benches hold the extracted slicer (rx_slicer without estimated wire loads in
  their cells.spice). The datasheet therefore tags each figure from the cells.spice of its bench's
  own run folder, not from either label. The lane bench writes that origin whatever its netlist
  holds, and nothing reads it.

## Crosstalk code on the transistor lane (benches/lane.py, huixt/crosstalk.py, mk/lane.mk)

`make lane-xtalk-off` runs the blocks bench at typ, then the lane bench twice side by side on the codes
and model parameters of that one blocks run. Both lane runs hold vref_code 49, trim0 8, trim1 15 and
crosstalk sign 1, and they differ in the crosstalk magnitude alone (the trained 10 against 0). The cells
are the schematics with the drawn slicer's extracted and reduced netlist, as in the sign-off run. The
blocks run trained the same codes as the .ci/run of commit 88e4f5b, and the run at the trained code
repeats that run's lane figures exactly. The table below is the target's run at commit 206ac5e
(build/lane_xtalk/result.md).

| figure | code 1 / 10 | code 1 / 0 |
|---|---|---|
| errors in bits compared | 0 in 128 | 0 in 128 |
| eye height at the slicer input | 443.3 mV | 447.0 mV |
| eye width at the slicer input | 0.882 UI | 0.881 UI |
| model's eye height on the same bits | 459.3 mV | 462.8 mV |
| agreement with the model | 3.61 % | 3.53 % |
| energy | 6.475 pJ/bit | 6.185 pJ/bit |
| victim held high, excursion per aggressor edge, mean / worst | +14.4 / -48.4 mV | -44.5 / -45.6 mV |
| victim held high, both aggressors still, largest excursion | -45.2 mV | +0.7 mV |
| victim held low, excursion per aggressor edge, mean / worst | -43.6 / -46.9 mV | -43.5 / -46.5 mV |
| lane deck | 995 CPU s | 968 CPU s |

The excursion is read at the slicer input at every bit boundary where the victim holds its bit over
the two bits before (14 boundaries with an aggressor edge on a high victim, 7 on a low one). It is the
largest move from the level a quarter UI before the boundary, up to a quarter UI after it, per
aggressor edge and positive when the victim follows the aggressor.

- The trained code does not pay on transistors. Code 0 gives 3.7 mV more height, the same width within
  0.001 UI, and 0.29 pJ/bit (4.5 %) less energy. The model moves the same way on the same bits (3.5 mV
  more at code 0), so the agreement holds at both codes. The blocks bench's own model eyes say the same
  (448.3 mV trained against 450.2 mV at code 0, cancel_lift -0.42 %).
- At code 0 a quiet victim moves against the aggressor by about 44 mV per edge, high or low, which is the
  channel's far-end crosstalk, about 8 % of the 532 mV far-end swing (14 to 546 mV).
- At code 10 a low victim sees the same crosstalk, since no push acts on a zero. On a high victim the
  push halves the dip of a rising aggressor, but it lifts the whole bit, so the victim then stands about
  40 mV high (66 mV under two pushes) until the push ends. That end shows as a drop of 38 to 45 mV at the
  next boundary, whether the aggressor falls there or holds. A push handed from one aggressor to the
  other at the same boundary leaves the dip whole (-48.4 mV). These per-boundary figures were read by
  hand from the two runs' saved waveforms.
- The eye height is set by the zeros. Read by hand at the slicers' sampling instants of the same runs,
  the worst zero is 58.4 mV at code 10, a zero after a one into which both aggressors rose, against
  54.2 mV at code 0, while the worst one is 501.7 against 501.2 mV. The push's post-cursor on a following
  zero costs more than the push gains on the ones. The architecture names this post-cursor among the
  reasons it expects no gain on this channel.

- huixt_rx's first three detailed-route iterations cost 12 to 22 CPU minutes each. Detailed
  routing builds its grid from the tracks of every routing layer, and our TopMetal1 and TopMetal2
  tracks lay off the 0.48 x 0.42 um grid of the layers below, which gave 1.7 times the grid nodes.
  Pin access also searched 5,073 groups of abutting cells for 4 to 6 CPU minutes, once in global
  routing and again in detailed routing. Fix: the top metals' tracks on multiples of the grid, one
  site of padding in detailed placement, and detailed routing on the access points of global
  routing. Beside a reference the whole flow took 73.0 against 89.2 CPU minutes and 52.3 against
  66.7 (the second with TopMetal2 still off the grid in x), and the two trials gave the same
  violations and slacks.

## Lane bench on its own block runs (benches/lane.py, signoff/huixt.toml, mk/lane.mk)

The lane bench runs its own block runs and trains its own codes on them (blocks.run_blocks()), then
its latency run, then the deck. It no longer waits for the blocks bench's run folder of the same
sign-off run, so no bench reads another's results. The block runs come first because the aggressor
sources take their edges from the blocks run's TX run, and the latency run times those sources.
`--block-jobs 1` holds the block runs to one ngspice at a time for hand runs side by side.

Figures below are from `signoff sim signoff/huixt.toml lane --corner CORNER` on commit 8f521c6
(slow, fast) and e7a6474 (typ, the same benches), each with its own block runs, on the schematic
cells with the drawn slicer's extracted and reduced netlist. The instants are each slicer's median
after the start of the UI it decides.

| figure | typ | slow | fast |
|---|---|---|---|
| trained codes: Vref, trims, crosstalk SGN / MAG | 49, 8 / 15, 1 / 10 | 47, 8 / 15, 0 / 2 | 49, 17 / 17, 1 / 3 |
| errors in bits compared | 0 in 128 | 0 in 128 | 0 in 128 |
| eye height at the slicer input | 456.6 mV | 441.8 mV | 468.5 mV |
| model's eye of the same bits, own instants | 459.3 mV | 445.3 mV | 473.3 mV |
| agreement with the model | 0.60 % | 0.79 % | 1.02 % |
| energy | 6.50 pJ/bit | 5.19 pJ/bit | 7.61 pJ/bit |
| slicer apertures | 47.0 / 46.9 ps | 66.8 / 69.5 ps | 30.1 / 30.9 ps |
| lane instants, slicer 0 / 1 | 275.8 / 275.5 ps | 373.5 / 376.5 ps | 230.6 / 235.6 ps |
| model instants (timing.sample) | 294.8 / 298.3 ps | 384.0 / 389.4 ps | 232.7 / 234.6 ps |
| lane less model | -19.0 / -22.8 ps | -10.5 / -12.9 ps | -2.1 / +1.0 ps |
| VREF at a one's instant less a zero's, slicer 0 / 1 | +13.21 / +13.19 mV | +11.80 / +11.67 mV | +13.45 / +13.27 mV |
| DOUT after WCLK rising, smallest / largest | 100.4 / 148.6 ps | 144.7 / 212.6 ps | 67.5 / 105.6 ps |
| CKP period, peak to peak / rms | 10.2 / 1.92 ps | 24.9 / 5.62 ps | 26.6 / 5.74 ps |
| CKN period, peak to peak / rms | 29.8 / 7.50 ps | 9.9 / 2.52 ps | 35.2 / 5.83 ps |
| CKP fall to next CKN fall, peak to peak / rms | 19.7 / 5.75 ps | 13.7 / 3.71 ps | 22.7 / 4.35 ps |
| aggressor source ramps, 0-100 %, rise / fall | 63.0 / 60.1 ps | 82.7 / 78.5 ps | 51.5 / 49.0 ps |
| lane deck / whole bench | 905 / 1,287 CPU s | 834 / 1,150 CPU s | 942 / 1,294 CPU s |

- Sampling instants. The lane read its eye, VREF and the agreement record at the clock crossings
  (CKP and CKN falling at half supply), while the blocks bench adds each slicer's measured aperture
  to the same crossings. Fix: each slicer's aperture (measured.aperture) is added to its own
  crossings. On the typ waveforms of commit 46c9caf's run the eye is 451.6 mV with the apertures
  (47.0 / 46.9 ps) against 443.6 mV at the crossings. The lane's instants still lie 19 to 23 ps
  earlier in the UI than the model's at typ and 11 to 13 ps at slow, against the 5 ps asked, and
  agree within 2.1 ps at fast. The rest of the gap lies between the blocks bench's clock run (IN
  from a bench source on a 0011 pattern, no data on the lane's supply) and the lane itself, and it
  stays listed (signoff/pending, model_sampling_instant).
- Aggressor edges. The aggressor line sources had 60 ps ramps (0-100 %) at every corner. They now
  ramp over the driver's own 10-90 % times over 0.8, rising and falling apart, read from the
  open-circuit edge shapes of the blocks run's TX run at the corner (50.4 / 48.1 ps at typ,
  66.2 / 62.8 ps at slow, 41.2 / 39.2 ps at fast). The latency run's aggressor step takes the same
  ramp. The far-end crosstalk at these edges was not measured apart (no `--crosstalk` run).
- Operating point at fast. With source stepping alone (gminsteps=0) the deck's operating point failed
  at fast with Vref 49, trims 17 / 17 and crosstalk code 1 / 2: source stepping failed and the
  transient's own operating point stopped with "timestep too small" at the transmitter pad's ESD
  diode (diodevdd_2kv), where code 1 / 1 converged. An `op` analysis of the same deck converged at
  1 / 2 by source stepping, so only the transient's operating point takes the failing path. Fix: the
  deck keeps ngspice's order, dynamic gmin stepping before source stepping. `make lane-op`
  (`benches/lane.py --op-only`, the deck's transient to 20 ps) then converged at every crosstalk
  magnitude of both signs at fast, 14 to 35 CPU s each (32 runs), and the slow and fast lane runs
  above converged by gmin stepping, as did typ. A whole lane run at fast at code 1 / 2 (commit
  e7a6474, the parameters of the fast run's own block runs, codes from lane/codes_fast_op.json)
  ran 128 bits without error, with a 469.1 mV eye and 1.02 % agreement.
- VREF follows the sampled bit (new row lane_vref_data, at most 3 mV). It fails at every corner:
  VREF stands 11.7 to 13.5 mV higher at a one's instant than at a zero's, for both slicers. The
  cause is the slicer's coupling of IN and G1 into the VREF trunks; the repair belongs to the slicer
  and the ladder and is not on this tree.
- rx_des's DOUT changes 67.5 ps after WCLK rising at the earliest (fast), so the new row
  lane_dout_delay (at least 0) holds at every corner.
- The clocks carry data-dependent jitter that the model's 2 ps rms of random jitter does not cover:
  the CKP and CKN periods vary by 9.9 to 35.2 ps peak to peak (1.9 to 7.5 ps rms), and the spacing
  from a CKP fall to the next CKN fall by 13.7 to 22.7 ps (3.7 to 5.8 ps rms). The bench prints
  these spreads at each corner and no row holds them.

## Blocks bench after the fifth review: trim table, VREF kicks and cost (benches/blocks.py, huixt/blockmeas.py)

The reference for the trim table is `make trim-sweep` on this tree's extracted slicer (nominal devices,
VREF code 48 from rx_vref, each code from its own operating point): monotonic at every corner, largest
step 2.30 / 2.10 / 2.76 mV and reach +33.3 / -32.2, +29.8 / -29.8 and +37.9 / -38.2 mV from code 16
at typ / slow / fast, 234 to 261 CPU s a corner. The blocks bench's figures below come from
`signoff sim signoff/huixt.toml blocks` on the extracted slicer, one corner a run.

### Trim table
- Each slicer's trim changed 50 ps after the other slicer's clock edge, inside that slicer's aperture.
  The change now comes 250 ps after the other's edge, past its read (121 to 125 ps at typ), and the
  bench stops if a read comes within 50 ps of it. On its own this left the table wrong: the first
  decision after a change of several trim bits was still off by up to 16 mV at typ (codes 8 and 24,
  -14.5 and +16.3 mV from the sweep). A trim change takes longer than the 375 ps left before the
  slicer's own edge to settle. Fix: each code is read on its second decision.
- At slow the second decision after a change of 15 or 16 units (codes 16 to 0 and 7 to 8) was still
  about 2 mV off. Fix: such a change gets a third decision (SLOW_UNITS).
- The first fix paired slicer 0 at code c with slicer 1 at code 31 - c, so IN stepped up to 69 mV
  between the two slicers' decisions. A slicer's threshold moves with the level IN left before it. With
  both codes held from the operating point (slicer 0 at 16, slicer 1 at 31, stiff VREF), slicer 1's
  threshold at code 31 read -34.02 mV where the table had -35.60 mV. Fix: slicer 0 takes codes 0 to 16
  while slicer 1 takes 15 to 31, as in the trim sweep, so that IN steps about 33 mV before every read.
  Each slicer's table takes the other's shifts, from that slicer's own code 16, for the codes it skips.
  This also keeps the run at 36 code slots, where both slicers at every code with a settling decision
  would take 64.
- With that pairing slicer 1 went from code 31 to 16 at the first resolve decision, and at slow the
  timed +20 mV decision gave no valid output within 750 ps. Fix: both slicers read code 16 again, with
  the third decision for the 15-unit change, before the resolve decisions. That read, with IN near both
  thresholds, gives the offsets. The paired read of code 16 lay 0.4 to 0.8 mV off it at typ, so the
  table's shifts are taken from the paired read, where every code sees the same step of IN.
- The remaining error is on the VREF side of the table (codes 17 to 31), up to -1.48 mV at typ. With
  the codes held from the operating point, slicer 1's threshold at code 31 reads -34.02 mV on the
  bench's stiff VREF and -32.94 mV on rx_vref at code 48, so about 1.1 mV of it is the stiff VREF. The
  trim runs on rx_vref were tried at typ and failed: VREF moves with every trim change for several ns,
  the pairs at codes 0 and 31 missed three times, and the table came out up to 327 mV off. Not mended
  (signoff/pending, blocks_trim_table).
- Resolve is now timed on Q, which rx_des takes, rather than on the first valid output of Q and QB.
  At typ both give 331.1 / 331.4 ps.

The tree of commit 82945bc, one `signoff sim` of the blocks bench a corner, against the trim sweep
(commit 87e966e gave the same figures to the printed digits):

| corner | trim table steps | off the sweep, codes 0 to 16 / 17 to 31 | offsets | trained VREF, trims, SGN, MAG |
|---|---|---|---|---|
| typ | -2.50 to -1.88 mV | +0.15 to -0.20 / -0.28 to -1.48 mV | 0.54 / 0.79 mV | 48, 17 / 17, 1, 6 |
| slow | -2.27 to -1.52 mV | +0.34 to -0.12 / -0.20 to -1.54 mV | 0.99 / 0.64 mV | 49, 17 / 17, 0, 12 |
| fast | -2.83 to -2.14 mV | +0.36 to -0.18 / -0.11 to -0.78 mV | 0.99 / 1.12 mV | 48, 17 / 17, 1, 0 |

Every table is monotonic, and the trims trained on the model are those the slicer bench's calibration
finds (17 / 17 at every corner). The model's eyes: 448.6 / 418.0 / 474.5 mV high, 0.902 / 0.900 /
0.902 UI wide, sampling margin 0.447 / 0.298 / 0.336 UI at typ / slow / fast.

### VREF kick-back
The clock run's IN carried 0011, so the bit sampled after slicer 0's decision repeated that decision
and the bit after slicer 1's inverted it. VREF follows the bit being sampled, and the fit took that as
kicks of 6.62 and -8.85 mV at typ. IN now carries PRBS7 (seed 0x33, whose 12-bit windows in the run keep the
fit's condition number under 3.2), and VREF at the instants of the last six periods is fitted as the kick of
the decision before by its slicer, the bit being sampled and a straight line for the ladder still
settling. The ripple is what the kicks and the line leave, so the follow stays in the band. The fit
refuses a pattern that confounds the two (0011 is rank-deficient).

| corner | kick, slicer 0 / 1 | follow (half of one minus zero) | ripple | VREF band |
|---|---|---|---|---|
| typ | -1.65 / -0.91 mV | 6.94 mV | 16.20 mV | 19.49 mV (18.35 with 0011) |
| slow | -0.78 / -1.36 mV | 6.33 mV | 14.53 mV | 17.25 mV |
| fast | -1.98 / -1.05 mV | 7.45 mV | 17.83 mV | 21.79 mV |

VREF stands 13.9 mV higher while a one is sampled than while a zero is at typ, which matches the
13.6 mV read in the lane.

### Cost
The old and new benches ran side by side at typ on this machine (load average about 5), one
ngspice process each: the tree of commit 4a5b348 took 307.3 CPU s (ngspice 265.5) and that of commit
87e966e 312.0 (ngspice 270.4). The trim level
run holds 9138 time points against 7457 and took 99.8 against 90.0 CPU s. The tolerances, set before
the run: latency and push skew within 0.1 ps, sampling instants within 3 ps, apertures within 2 ps,
eye heights within 1 %, widths and margin within 0.01 UI, trims 16 or 17 on both slicers, kicks of one
sign under 3 mV, band within 2 mV of 19.5 mV, new CPU within 15 % above the old. All held:

| figure | old | new |
|---|---|---|
| eye height, mV | 448.29 | 448.62 |
| eye width, UI | 0.89934 | 0.90213 |
| sampling margin, UI | 0.44119 | 0.44722 |
| code 0 height, mV / width, UI | 450.16 / 0.90523 | 449.16 / 0.90497 |
| quiet height, mV / width, UI | 454.47 / 0.94437 | 453.47 / 0.94406 |
| VREF code, trims, SGN, MAG | 49, 8 / 15, 1, 10 | 48, 17 / 17, 1, 6 |
| sampling instants, ps | 294.8 / 298.3 | 296.2 / 300.0 |
| apertures, ps | 47.0 / 46.9 | 48.4 / 48.7 |

Levers tried, each at typ on the tree of commit 3d734be against that tree's run of a few minutes
before:
- Three resolve decisions and four aperture steps, against five and five. The trim level run took 8994
  time points against 9545, every printed figure and code equal, resolve and apertures within 0.01 ps,
  tables within 0.16 mV. Kept.
- A largest step of 50 ps in the slicer runs, against 20 ps: 9404 time points against 9545, with the
  trained Vref code and crosstalk magnitude moved (49 and 9 against 48 and 6) and resolve 3.5 ps
  shorter. Not kept.
- One period less of clock run. At slow the last three periods would be 1254.5, 1252.3 and 1250.8 ps,
  outside the 3 ps that the sampling instants need. Not run.
- The trim runs on rx_vref (above) took 221 CPU s of ngspice at typ, with three more aimed pair runs,
  against about 120 s, and were not kept for their figures.

The target of 180 CPU s a corner is still missed (signoff/pending, blocks_runtime). Of the 312 s at
typ, 99.8 s are the trim level run, 90.1 the clock run, 48.6 the TX run and 23.9 the pair run. Each
is a transient whose time points follow clock and decision edges, and nine tenths of the trim level
run's analysis time is device evaluation (matrix load 81.7 of 90.3 s). The two slicers hold most of
the devices in the trim runs, and their static trim decode holds 84 of each slicer's 124 transistors.

On the tree of commit 82945bc the blocks bench took 302.3 / 289.2 / 313.8 CPU s at typ / slow / fast
(typ and slow side by side on one ngspice process each, fast alone on two), with the machine at a
load of 3 to 6. The same corner moved by up to 50 CPU s between runs at other loads.

### Deterministic clock jitter in the model (huixt/model.py)
The lane's clocks carry data-dependent jitter (design review R5-15) that the model's 2 ps rms of
random jitter leaves out. The parameter dj_pp (s, peak to peak) adds a dual Dirac: the jitter kernel
of the statistical eye is the random jitter's Gaussian about each of two equal Diracs at +-dj_pp / 2,
and the logic bench's decisions draw the same. A parameter file without it assumes none, and the
blocks bench writes 0 until a figure from the lane's clock spreads is chosen. On the analytic RC
pulse of the tests, 31.25 ps (0.05 UI) of it narrows the 1e-12 eye by 0.0503 UI and leaves its
height as it was.

## VREF kept from the data (rx_slicer, layout/rx_slicer.py, benches/handoff.py)

In the lane VREF sat 12 to 14 mV higher at a one's sampling instant than at a zero's, already 60 ps
before the clock edge (design review R5-4). The handoff bench now drives PRBS7 over the lane's victim
line into rx_vref at the trained code and both drawn slicers, so it gives the same figure in about five
minutes a corner: VREF at each slicer's CK crossings, the mean where the slicer decided a one less the
mean where it decided a zero. On the drawing of commit 4a5b348 it read 12.3 / 11.8 / 12.7 mV at typ /
slow / fast.

- Cause. With the eight extracted coupling capacitors between G1 or IN and VREF or G2 taken out of the
  netlist (8.06 fF a slicer), the typ figure fell from 12.3 to 1.1 mV, so the drawn wiring carried
  nearly all of it, and the device capacitances and CALB the rest. G2 counts as VREF, since it reaches
  VREF through the always-on 100 ohm gate. Magic on copies of the drawing with layers or rows taken away
  placed the couplings: G1 to VREF 4.5 fF, 4.2 of it where the calibration gate put VREF's and G1's
  diffusions across one off gate (their Metal1 straps and Metal2 risers side by side), G1 to G2 1.8 fF
  where a G1 finger of the input pair meets a G2 finger (gate risers 0.31 um apart), and IN to VREF
  1.5 fF on neighbouring Metal4 trunks.
- Fix, in the circuit. VREF reaches G1 in calibration through a T-switch: two gates in series (MTG5 from
  VREF, MTG2 to G1) whose middle node VC a 2 um NMOS holds at VSS in data mode. G1 then meets only VC,
  a quiet node, and VREF only VC. G2 carries an off dummy equal to MTG2 with its far side on the rails.
  The CAL inverter went from 0.3 / 0.6 um to 1 / 2 um, so that CALB, kicked by IN through MTG1N's
  channel, settles in tens of ps.
- Fix, in the drawing. The IN and G1 trunks keep 1.9 um from every trunk that VREF drives (VREF, G2 and
  the unit gates). The T-switch's VREF side is its own island nearest the axis, so VREF's tracks end
  before G1's and IN's terminals begin. Where a G1 finger meets a G2 finger in the input pair, the shared
  TAIL column is 0.32 um wider and a VDD riser runs up between the two gate risers to VDD's track.
- T-switch sizes. With both gates at 12 um the CAL path was 200 ohm against the IN gate's 100, and the
  slicer bench's calibration at slow took trim 13 for a slicer whose own offset is 2 mV, a residual of
  7.3 mV with nominal devices. At 24 um each the CAL path is 100 ohm again: trim 17, residual 1.6 mV.
  VREF then holds the junctions of the two 12 um off gates it had before (the former off calibration
  gate and G2's dummy), because G2's dummy no longer reaches VREF.
- VREF settling. The T-switch's G2 dummy is twice as wide as the former off gate, and G2 hangs on
  VREF through the always-on gate, so VREF carries more junction. The rxfront bench's full-scale step
  at slow then took 22.2 ns to settle to half a step, against 20.5 ns before and the 20 ns budget.
  Settling-only runs of the same deck with rx_vref's capacitor at 10, 8, 7.5 and 7 um a side gave 22.2,
  20.4, 20.1 and 19.7 ns. The capacitor is now 7 um a side (0.074 pF), and VREF's ripple over the
  decisions rose from 4.0 to 4.6 mV at slow.
- A run of the rxfront bench at slow on the 12 um T-switch stopped with Q at 0.76 V where the trim
  search reads it, 1.2 ns after a decision at code 8. It did not recur on the final drawing.
- CK and the unit gates (R4-4). The wider pass gates moved the trunks, and at 2.8 um from CK the bit-1
  unit-gate trunks took 0.13 fF from it. At 3.3 um every unit gate is under 0.02 fF from CK again. A
  trial that put G1 and G2 on the lowest tracks of their channel saved only 0.2 fF and moved CK's trunk
  the same way, so it was not kept.
- Trim kicks (R5-1). The fix leaves the trim path as it was. A unit gate that switches between VDD and
  VREF still moves its node's charge (1.6 to 11.5 fF of it to VREF alone) into the ladder, and VREF's
  capacitance is unchanged, so a trim change kicks VREF as before. Changing trims only while both
  slicers are in reset, away from the other slicer's edge, remains the remedy. No trim change was run.

Extracted couplings are from `signoff extract signoff/huixt_slicer.toml rx_slicer` (capacitance only).
The handoff figures come from `signoff sim signoff/huixt.toml handoff --corner C` on the reduced
extracted slicer with schematic rx_vref, clk_rx, clk_split, rx_des, rx_term and io_pad. The "before"
runs used the extracted netlist of commit 4a5b348 on the bench of commit 59264e5 (SIGNOFF_NETLIST
pointing at that netlist), the "after" runs the drawing of commit a26c2bb.

| extracted slicer, one slicer | commit 4a5b348 | commit a26c2bb |
|---|---|---|
| G1 to VREF | 4.506 fF | 0.210 fF |
| G1 to G2 | 2.083 fF | 0.417 fF (their Metal5 bridges) |
| IN to VREF | 1.471 fF | 0.002 fF |
| G1 to GP1 | 1.206 fF | 0.087 fF |
| VREF wiring in all | 126.4 fF | 126.1 fF |
| CK to the nearest unit gate | 0.016 fF | 0.018 fF |
| mirrored decision-node couplings, judged / rails | within 0.02 / 0.044 fF | within 0.026 / 0.046 fF |
| DRC, LVS, area | clean, match, 4436 um2 | clean, match, 4518 um2 |

| handoff bench, VREF one-minus-zero (slicer 0 / slicer 1) | typ | slow | fast |
|---|---|---|---|
| commit 4a5b348 | 11.46 / 12.31 mV | 10.95 / 11.79 mV | 11.76 / 12.65 mV |
| commit fa6f956 (the drawing of commit a26c2bb, rx_vref's capacitor at 7 um) | 1.57 / 1.62 mV | 1.51 / 1.61 mV | 1.59 / 1.63 mV |

### Handoff bench on the lane's ladder and line (R5-12)

- The bench's first run on the line counted 45 errors in 96 bits at typ and slow: its data put bit 0
  under CKN, so slicer 1 took the even bits, and the word compare, which pairs QE with the bit after it
  only at even offsets, read every pair swapped. Fix: the first data edge a clock period after the
  source's first rising edge, so that CKP's first falling edge decides bit 0 (0 errors since).
- On the tree of commit fa6f956 (`signoff sim signoff/huixt.toml handoff --corner C`, drawn slicers
  at trim 17, rx_vref at the trained code, PRBS7 over the victim line), 96 bits a corner:

| handoff bench | typ | slow | fast |
|---|---|---|---|
| set-up / hold margin at rx_des (at least 60 ps) | 978.4 / 231.2 ps | 869.2 / 332.3 ps | 1065.2 / 162.1 ps |
| slicer clock to Q, largest / smallest | 249.1 / 221.6 ps | 352.0 / 315.1 ps | 168.8 / 153.5 ps |
| errors | 0 in 96 | 0 in 96 | 0 in 96 |
| VREF one-minus-zero, worse slicer | 1.62 mV | 1.61 mV | 1.63 mV |

## The lane on the repaired slicer (sign-off run of commit fa6f956)

`signoff run signoff/huixt.toml` on the tree of commit fa6f956 (the lane, blocks and slicer branches
merged; extracted slicer with the calibration T-switch), every bench once a corner. The lane bench
ran its own block runs beside the blocks bench and trained the same codes as it at every corner.

| figure | typ | slow | fast |
|---|---|---|---|
| trained codes: Vref, trims, crosstalk SGN / MAG | 48, 17 / 17, 1 / 10 | 48, 17 / 17, 1 / 1 | 47, 17 / 17, 1 / 0 |
| errors in bits compared | 0 in 128 | 0 in 128 | 0 in 128 |
| eye height at the slicer input | 456.9 mV | 443.1 mV | 463.7 mV |
| agreement with the model | 0.48 % | 0.51 % | 2.02 % |
| energy | 6.48 pJ/bit | 5.16 pJ/bit | 7.52 pJ/bit |
| lane less model instants, slicer 0 / 1 | -17.8 / -21.6 ps | -9.2 / -11.5 ps | -0.1 / +2.9 ps |
| VREF at a one's instant less a zero's, slicer 0 / 1 (row lane_vref_data, 3 mV) | +2.39 / +2.31 mV | +2.08 / +2.06 mV | +2.31 / +2.37 mV |
| DOUT after WCLK rising, smallest (row lane_dout_delay, 0 ps) | 100.1 ps | 144.7 ps | 67.0 ps |
| CKP period / CKN period / spacing, peak to peak | 8.4 / 30.1 / 19.7 ps | 28.1 / 10.4 / 13.7 ps | 23.7 / 30.3 / 19.7 ps |
| each slicer's instant spread over the compared bits | 5.3 / 18.0 ps | 16.1 / 7.8 ps | 13.2 / 17.7 ps |
| blocks run: kicks, follow, ripple | -0.49 / -0.42, 1.17, 2.72 mV | -0.35 / -0.46, 1.01, 2.31 mV | -0.51 / -0.39, 1.17, 2.81 mV |
| lane deck / whole bench / blocks bench | 889 / 1,221 / 280 CPU s | 829 / 1,124 / 246 CPU s | 968 / 1,304 / 279 CPU s |

- VREF follows the bit by 2.1 to 2.4 mV, against 11.7 to 13.5 mV before, so the row lane_vref_data
  holds. The blocks bench's clock run now fits kicks of one sign on both slicers, and the model's VREF
  band fell from 19.5 to 3.7 mV at typ (3.2 at slow, 3.8 at fast).
- rx_vref settles a full-scale step to half a step in 16.9 / 19.7 / 14.8 ns (rxfront bench on the same
  tree), within the 20 ns budget.
- Clock jitter in the model. The model's dual Dirac (dj_pp) at each corner's larger instant spread
  (18.0 / 16.1 / 17.7 ps) narrows the 1e-12 eye of the trained code from 0.902 / 0.912 / 0.905 to
  0.874 / 0.887 / 0.878 UI and the sampling margin from 0.440 / 0.304 / 0.334 to 0.426 / 0.291 /
  0.320 UI, and takes at most 0.8 mV of height (`python3 -m huixt.model` on the blocks bench's
  parameter files of this run with dj_pp set). The blocks bench, which builds the model before the
  lane runs, has no measure of the lane's spread, so the signed figures take none.

## Slicer bench: the tries at the threshold at slow (benches/slicer.py)

The sign-off run of commit fa6f956 stopped the slicer bench on three mismatch samples at slow (12,
15, 16): no decision landed within 1 mV of its own threshold in three tries (last misses 2.20 / 0.96,
1.66 / 0.29, 0.96 / 1.06 mV). Each try aimed at the threshold its last decision gave, less how far that
input had landed past its aim. With both slicers near their thresholds, each decision's reading and
landing move by the other slicer's decision of the half period before: on sample 12 slicer 0's
readings spread from -4.3 to -2.8 mV and its landings from +0.3 to +1.5 mV. A run with rx_vref's
capacitor at 10 um a side gave the same misses, so the ladder's capacitance is not the cause. Fix: each
try aims at the mean of the thresholds read so far less the mean landing, and a sample has five
tries. Sample 12 then landed within 1 mV at its second try, 15 and 16 also ran, and all 16 samples at
slow ran (`signoff sim signoff/huixt.toml slicer --corner slow --samples 16`, worst residual 4.25 mV,
968 CPU s for the 17 runs).

The trim sweep (`make trim-sweep`) aims its single decisions the same way and keeps a threshold once
its input lies within 0.2 mV of it. At slow on this drawing it stopped at codes 6 / 21 (0.43 /
0.66 mV off after four decisions); with the mean aim, and with six decisions and 0.5 mV, it stopped at
codes 0 and 8, where slicer 0's readings at code 8 spread from 10.3 to 14.5 mV and its inputs landed
up to 3.2 mV past their aims. The sweep keeps its four decisions, 0.2 mV and last-reading aim, which
gave the typ and fast tables, and has no slow table on this drawing (signoff/pending,
blocks_trim_table).

## Handoff and slicer benches at the lane's trained codes (benches/handoff.py, benches/slicer.py)

The handoff bench held rx_vref at the codes trained before the trim-table repair (49 / 47 / 49) and
drove its data with the transmitter's 10-90 % pad edges (52 / 66 / 40 ps) as 0-100 % ramps, 20 %
sharper than the driver. The slicer bench measured at Vref code 48 at fast, where the trained code is
now 47. Fix: rx_vref at 48 / 48 / 47 in both, and the handoff's data ramps the pad edges over 0.8 (65 /
82.5 / 50 ps), as the lane's aggressor sources take them; the handoff's PRBS7 comes from huixt/prbs.py
with the same seed and sequence. On commit cd404a0 (`signoff sim`, each corner):

| handoff bench | typ | slow | fast |
|---|---|---|---|
| set-up / hold margin at rx_des | 975.6 / 231.5 ps | 866.7 / 331.9 ps | 1067.5 / 162.6 ps |
| slicer clock to Q, largest / smallest | 247.4 / 221.9 ps | 354.4 / 314.6 ps | 166.6 / 153.9 ps |
| errors | 0 in 96 | 0 in 96 | 0 in 96 |
| VREF one-minus-zero, worse slicer | 1.62 mV | 1.62 mV | 1.61 mV |

The slicer bench at fast and code 47 (16 samples): resolve 234.2 ps, nominal offset 1.86 mV, worst
residual 3.43 mV, raw offset up to 22.4 mV (sigma 4.72 mV), every sample calibrated.

