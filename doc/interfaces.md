# Huixt lane: block interfaces and timing

The contract between the blocks of the lane: ports, polarity, bit order and the bench time
base. Every block file in `cells/` keeps to it; the lane top level (`lane/lane.spice`) and the
benches are written against it.

## Conventions for every cell file

- One block a file, `cells/NAME.spice`, one `.subckt NAME <signal ports in the order below> VDD VSS`.
  Internal sub-subcircuits are allowed inside the file only with the prefix `NAME__` (for example
  `rx_vref__tg`), so names never clash when the lane includes all files.
- Devices only from the kit: `sg13_lv_nmos`, `sg13_lv_pmos` (W, L, ng, with `as ad ps pd` written
  out: outer diffusion 0.34 um long, a shared inner one 0.38 um, so for one finger
  `as = ad = W*0.34u`, `ps = pd = 2*(W + 0.34u)`), `rppd` (resistors), `cap_cmim` (capacitors),
  `diodevdd_2kv` / `diodevss_2kv` (pad protection), and `cparasitic c=...` for estimated wire loads.
  No V, I, E, F, G, H, B, S, W, A, T, O, L, K element and no plain R or C inside a cell.
- Each net that leaves a device carries an estimated wire load (`cparasitic`): about 0.2 fF/um of
  estimated route length, 1 fF at least for a local net; the estimate is written beside it.
- Each device has a short comment with the reason for its size, citing the sizing tables in
  `tables/` (written by `make tables`) where they were used.
- Logic levels are full CMOS (VSS to VDD) except where stated. VDD is 1.2 V at typ, 1.14 V at
  slow, 1.26 V at fast.

## Ports

| cell | signal ports, in order (then VDD VSS) |
|---|---|
| tx_ser8to2 | D0 D1 D2 D3 D4 D5 D6 D7 CK200 CK200B CK400 CK400B CK800 CK800B DE DO |
| tx_xtd | ALE ALO ARE ARO DE DO SGN PDEN CK800 CK800B PUL_E PUL_O PUR_E PUR_O PDL_E PDL_O PDR_E PDR_O |
| tx_final | DE DO PUL_E PUL_O PUR_E PUR_O PDL_E PDL_O PDR_E PDR_O CK800 CK800B D PUL PUR PDL PDR |
| tx_pdrv | D PUL PUR PDL PDR XM0 XM1 XM2 XM3 GM GPL0 GPL1 GPL2 GPL3 GNL0 GNL1 GNL2 GNL3 GPR0 GPR1 GPR2 GPR3 GNR0 GNR1 GNR2 GNR3 |
| tx_driver | GM GPL0 GPL1 GPL2 GPL3 GNL0 GNL1 GNL2 GNL3 GPR0 GPR1 GPR2 GPR3 GNR0 GNR1 GNR2 GNR3 PAD |
| io_pad | PAD CORE |
| rx_term | IN |
| rx_vref | C0 C1 C2 C3 C4 C5 C6 VREF |
| rx_slicer | IN VREF CK CAL T0 T1 T2 T3 T4 Q QB |
| rx_des | QE QO CKP CKN DOUT0 DOUT1 DOUT2 DOUT3 DOUT4 DOUT5 DOUT6 DOUT7 WCLK |
| clk_rx | IN CK |
| clk_split | CK CKP CKN |

`tx_xtd` carries one port more than the architecture table lists: PDEN, which enables the
pull-down pushes (PDL, PDR). The plan has them built, measured and off by default; PDEN is that
default (tied low in the lane, high in the crosstalk bench where the pull-downs are measured).

## Bit order and polarity

- The serial order on the line is D0 first, D7 last, of each 8-bit word. DE carries D0 D2 D4 D6,
  DO carries D1 D3 D5 D7; each pair (DE(m), DO(m)) leaves tx_final with DE(m) first.
- The aggressor streams ALE/ALO (neighbour L) and ARE/ARO (neighbour R) are that neighbour's
  bits split the same way, and reach tx_xtd at the same time as DE/DO.
- Crosstalk sign: the channel's far-end crosstalk on the victim is p times the aggressor's step.
  SGN = 1 means p = -1 (a rising aggressor edge pulls the victim down), SGN = 0 means p = +1.
- Pushes, for neighbour L in slot x (E or O) with victim bit v = DE or DO of that slot and the
  neighbour's transition into that slot (even slot: ALO of the previous pair to ALE; odd slot:
  ALE to ALO of the same pair):
  - PUL_x = v AND (SGN ? rising : falling)       (push up, on for the FEXT that pulls a one down)
  - PDL_x = PDEN AND v AND (SGN ? falling : rising)  (pull down, for FEXT that lifts a one)
  - the same for R. The push lasts exactly the UI of the transition.
- tx_pdrv: GM = NOT D (the SST main stage inverts, so PAD follows D). For leg i of half L:
  GPLi = NOT (PUL AND XMi) drives the leg's PMOS (push up when low); GNLi = PDL AND XMi drives
  the leg's NMOS (pull down when high). Same for R. XM3..XM0 is the code magnitude, binary,
  leg i weighted 2^i.
- tx_driver: main segment 50 ohm (rppd + switch) to VDD or VSS; each half L, R has 4 binary
  tri-state legs, the LSB leg about 2.1 kohm, so a half at full code (15 units) is about 140 ohm.
- rx_vref: VREF rises monotonically with the code C6..C0, from 0.02 VDD at code 0 to 0.60 VDD
  at code 127.
- rx_slicer: a PMOS-input StrongARM; CK high resets, CK falling starts a decision. Q = 1 when
  IN > VREF + offset at the decision; Q/QB come from a NOR SR latch that holds through reset.
  TRIM T4..T0 is offset binary, code 0..31: a higher code lowers the effective threshold
  (more Q = 1 decisions with CAL = 1), code 16 adds no trim. CAL = 1 ties the data input
  transistor's gate to VREF in place of IN (both inputs at VREF).
- clk_rx: CK in phase with the forwarded clock at IN, onto the bus of the 16 lanes. clk_split, one
  in each lane on that lane's supply: CKP in phase with CK, CKN its complement.
- Slicer 0 is clocked by CKP and gives QE; slicer 1 by CKN and gives QO. rx_des pairs each QE
  bit with the QO bit decided half a period after it: DOUT(2k) from QE, DOUT(2k+1) from QO,
  k = 0..3 in time order. WCLK is CKP divided by 4 (200 MHz); the divider has no reset, so the
  word boundary is arbitrary until the logic aligns it.

## Bench time base

All bench sources are PWL voltage sources from one time base, each through 50 ohm (a bench
resistor) into the block, with 40 ps linear edges (0 to 100 %).

- CK800 rises at t = k * 1250 ps (edge centre), CK800B is its complement.
- CK400 and CK200 (and complements) rise at the same instants of the time base as CK800; the
  TX logic section below gives the delay, if any, that the serialiser needs on them.
- The TX logic section states when D[7:0] and ALE..ARO change, against CK800.
- The forwarded clock: the clock lane's tx_final gets DE = 1, DO = 0 and its own bench clock,
  CK800 shifted by a quarter period (312.5 ps) less a constant set once at typical.

## TX logic timing

Times in ps on the bench time base above (k, w, m integers). Measured by `benches/tx_logic.py`
(tx_ser8to2, tx_xtd, tx_final on transistors, tx_final into tx_pdrv) at each corner.

| bench source | changes at | note |
|---|---|---|
| CK800 / CK800B | 1250 k (rising / falling) | |
| CK400 / CK400B | 500 + 2500 k (rising / falling) | bench delay 500 ps |
| CK200 / CK200B | 1000 + 5000 k (rising / falling) | bench delay 1000 ps |
| D[7:0] of word w | 2250 + 5000 w, held 5000 | 1250 ps after a CK200 rising edge |
| ALE, ALO of pair m (and ARE, ARO) | 5000 + 1250 m + 225 | neighbour's bits 2m (E) and 2m+1 (O) |
| SGN, PDEN | static | a change with a pair's data applies to that pair |

- The delays put each serialiser stage's output change about half-way between the next stage's
  closing edges (the CK400 stage keeps 43 to 55 % of its half period on each side, the CK800
  retiming more than 90 %, at every corner). D[7:0] may move by up to about +-1 ns from
  2250 + 5000 w: the CK200 stage closes at 3500 and 6000 + 5000 w and keeps >= 44 % of its
  2500 ps half period on both sides at the nominal time.
- Pair m = 4 w + j (j = 0..3; DE(m) = bit 2j, DO(m) = bit 2j+1 of word w) is launched by the CK800
  rising edge at 5000 + 1250 m; DE and DO change t_DE after that edge.
- tx_final sends DE(m) from the CK800 falling edge at 5625 + 1250 m and DO(m) from the rising
  edge at 6250 + 1250 m, each t_f later: bit n = 8 w + j of the line stream is on D from
  5625 + 625 n + t_f for one UI.
- Latency: D[7:0] change of a word to its first bit's edge at D: 3375 + t_f = 5 UI + 250 ps + t_f.
  CK800 edge that launches DE(m) to DE(m)'s edge at D: 625 + t_f = 1 UI + t_f.
- PUL, PUR, PDL, PDR leave tx_final in the UI of the victim bit they act on (the UI of the
  neighbour's transition), with the same t_f; output-to-output skew below.
- The clock lane (tx_final with DE = 1, DO = 0) sends D = 1 from each CK800 falling edge and
  D = 0 from each rising edge: D is CK800 inverted, t_f later.

| corner | t_DE (DE/DO after CK800 rising), ps | t_f (CK800 edge to tx_final outputs), ps | D[7:0] to first bit at D, ps | launching edge to DE(m) at D, ps | tx_final skew into tx_pdrv |
|---|---|---|---|---|---|
| typ | 212 to 236 | 248 | 3623 = 5 UI + 498 ps | 873 = 1 UI + 248 ps | 0.7 ps |
| slow | 304 to 327 | 349 | 3724 = 5 UI + 599 ps | 974 = 1 UI + 349 ps | 1.1 ps |
| fast | 156 to 170 | 182 | 3557 = 5 UI + 432 ps | 807 = 1 UI + 182 ps | 0.4 ps |

t_DE and t_f at the 50 % crossings against the source edge centre of the time base; t_f is the
median over D's edges (rising and falling edges differ by a few ps). Margins at each latch stage
(closest input transition to the closing edge at the block's buffered clock, in % of that clock's
half period, worst of both sides, the latch's own setup time not subtracted): tx_ser8to2
>= 43 % at every corner; tx_xtd's flip-flops >= 33 %; tx_final's E latches (setup) >= 42 %,
its O latches (hold, against DO and the odd pushes launched by the same edge) >= 12 %, 75 ps
at fast.

Pin loads: tx_ser8to2 D0..D7 ~4 fF, CK200/CK400/CK800 and complements ~5 fF; tx_xtd ALE..ARO
~5 fF plus the gates behind its polarity select (~15 fF in all), CK800/CK800B ~11 fF, SGN and
PDEN ~4 fF, DE/DO ~20 fF; tx_final data pins ~5 fF, CK800/CK800B ~7 fF. DE/DO carry ~33 fF in
all (tx_final, tx_xtd, ~40 um route).

## Logic ports

The logic has two ends, `huixt_tx` (rtl/huixt_tx.sv) beside the transmitter and `huixt_rx`
(rtl/huixt_rx.sv) beside the receiver, joined only by the lane and the sideband. Both core
clocks run at 100 MHz from one reference (mesochronous). Reset is asynchronous in assertion
and synchronous in release, inside each end. A 16-bit word is one core clock of line data
(1.6 Gb/s); bit 0 of a word goes first on the line.

| huixt_tx port | dir | width | function |
|---|---|---|---|
| clk | in | 1 | core clock, 100 MHz |
| rst_n | in | 1 | reset, active low |
| clk_word | in | 1 | word clock, 200 MHz, from the same source as clk, rising edges aligned with clk's |
| word | out | 8 | to tx_ser8to2 D[7:0] (D0 first on the line), changes after clk_word rising edges |
| payload | in | 16 | mission-mode word, taken on clk when payload_take is high |
| payload_take | out | 1 | high in PAYLOAD mode: payload is sent |
| xt_sgn | out | 1 | crosstalk sign (SGN of tx_xtd) |
| xt_mag | out | 4 | crosstalk magnitude (XM3..XM0 of tx_pdrv) |
| pden | out | 1 | pull-down pushes enable (PDEN), register, reset 0 |
| phase | out | 7 | training phase offset of the forwarded clock, signed, 1/64 UI a step, -32..+32; 0 in mission mode |
| sb_in | in | 1 | sideband from the RX end |
| sb_out | out | 1 | sideband to the RX end, idle high |
| psel, penable, pwrite | in | 1 | APB |
| paddr | in | 8 | APB byte address, word aligned |
| pwdata | in | 32 | APB |
| prdata | out | 32 | APB |
| pready, pslverr | out | 1 | APB (pready always 1; pslverr on an unmapped address) |

| huixt_rx port | dir | width | function |
|---|---|---|---|
| clk | in | 1 | core clock, 100 MHz |
| rst_n | in | 1 | reset, active low |
| wclk | in | 1 | WCLK from rx_des, 200 MHz, any phase against clk |
| din | in | 8 | DOUT[7:0] from rx_des, taken on wclk rising; din[0] is earliest in time and always comes from slicer 0 (QE), din[1] from slicer 1 (QO), and so on |
| rx_word | out | 16 | aligned received word, bit 0 first on the line |
| rx_valid | out | 1 | rx_word holds a payload word (READY and PAYLOAD, and no word lost in the receive FIFO since the sequence started) |
| vref_code | out | 7 | rx_vref C6..C0 |
| trim0, trim1 | out | 5 | slicer 0 and slicer 1 trim T4..T0 (offset binary, 16 adds no trim) |
| cal0, cal1 | out | 1 | slicer 0 and slicer 1 CAL |
| ready | out | 1 | the sequence finished and PAYLOAD runs |
| error | out | 1 | a sticky error is set, a lost word included (its code is in the register block) |
| sb_in | in | 1 | sideband from the TX end |
| sb_out | out | 1 | sideband to the TX end, idle high |
| psel ... pslverr | | | APB, as on huixt_tx |

The register map of both ends is in doc/registers.md.

## Model parameters

The model of one corner reads one JSON file that the blocks bench writes from the block runs at
that corner (`build/params/CORNER.json` while designing; in the bench's run folder under
signoff). Keys, all SI units:

| key | meaning |
|---|---|
| corner, process, vdd, temp | the corner |
| origin | "schematic" or "extracted" (the slicer's source) |
| ui | 625e-12 |
| tx.r_up, tx.r_down | main segment's Thevenin resistance at tx_driver's output (before io_pad), output high and low |
| tx.v_high, tx.v_low | main segment's open-circuit levels |
| tx.edge_dt | sample step of the edge shapes |
| tx.edge_rise, tx.edge_fall | the main segment's open-circuit edge, normalised 0 to 1 (rise) and 1 to 0 (fall), from the edge's start; both start at the same time after the launching CK800 edge |
| tx.push_r | 16 values: Thevenin resistance of one half's push legs to VDD at magnitude code 0..15 with the victim high (code 0 a large value, the legs off) |
| tx.push_skew | push edge against the main edge at tx_driver's output (positive: late) |
| tx.latency | launching CK800 edge to the main edge's 50 % point at tx_driver's output |
| pad.c_tx, pad.c_rx | io_pad capacitance at the pad, near and far end |
| rx.r_term | rx_term resistance |
| vref.volts | 128 values, VREF at each code |
| slicer[k].offset | slicer k's input-referred offset at trim 16 (nominal devices), k = 0, 1 |
| slicer[k].trim_cal | 32 values: threshold shift against trim 16 at each trim code, at VREF_CAL (a higher code lowers the threshold: negative shift) |
| slicer[k].trim_mid | the same at the mid-eye code of the far-end swing |
| slicer[k].resolve | clock edge to a valid SR-latch output at +-20 mV, worst sign |
| timing.sample | 2 values: slicer k's sampling instant after the start of the UI it decides, where a UI starts when an isolated rising victim edge crosses half of the far-end swing at the slicer input (aggressors quiet, training phase 0, the deck's clock-shift constant) |
| vref_kick | 2 values: VREF's step after slicer 0 and after slicer 1 decides, at the next sampling instant |
| vref_ripple_pp | VREF's peak-to-peak spread at the sampling instants in the lane |
| noise_rms, rj_rms | 1e-3 and 2e-12: the noise and random jitter the model assumes |

## Model interface

`huixt/model.py` (NumPy, with the channel fit of `channel/fit.py`) gives:

- `load_params(path) -> dict`: reads and checks a parameter file; a missing key, a wrong length
  or a non-finite value raises `ModelError`.
- `Link(params, channel_toml=None)`: the victim's and each aggressor's pulses at the slicer
  input, per push code, at the parameters' temperature.
- `Link.eye(sgn, mag, aggressors="prbs"|"quiet") -> Eye`: the 1e-12 statistical eye with the
  stated noise and jitter. `Eye` holds height (V, at the best phase), width (UI, 1e-12 contour),
  margin (UI, at the real sampling instants, the smaller side), the contour and the bathtub.
- `Link.best_code()`: the model's own best crosstalk code (for comparison with the scan's choice).
- `Link.noiseless_height(victim, left, right, sgn, mag, instants)`: the noiseless eye height of
  the exact bit sequences at the given sampling instants (for the agreement with a transistor run).
- `DecisionLane(link, seed, first_slicer=0)`: a stateful per-word decision model for the logic
  bench. `decide(bits, sgn, mag, phase, vref_code, trims, cal)` returns the two slicers'
  decisions of the victim bits given (line order, continuing the stream), with seeded noise and
  the aggressors on their own seeded PRBS; bit i is decided by slicer (first_slicer + i) % 2.
  With cal[k] set, slicer k decides VREF against VREF (offset and trim only).

## Lane agreement file

The lane bench writes `lane_agreement.json` into its run folder (`build/runs/CORNER/lane/`
while designing, `$SIGNOFF_DIR/lane/` under signoff). `Link.noiseless_height` takes its bits,
codes and instants, and the lane's agreement compares that height with `eye_height`. SI units.

| key | meaning |
|---|---|
| corner, vdd, temp, origin | the corner; origin as in the parameter file |
| ui | 625e-12 |
| codes | vref_code, trim0, trim1, xt_sgn, xt_mag of the run |
| history | bits in each list before the first decided one (16) |
| victim | victim bits in line order: `history` bits, then one for each compared sampling instant |
| left, right | aggressor L and R bits in the same UIs, lists as long as victim |
| first_slicer | the slicer (0 or 1) that decides victim[history]; the two alternate from there |
| instants | 2 values: slicer k's sampling instant after the start of the UI it decides, as timing.sample: the median of its clock's falling crossings at half supply plus its aperture |
| aperture | 2 values: each slicer's aperture from the blocks run's parameters (measured.aperture), added to its clock crossings |
| instant_spread | 2 values: the peak-to-peak wander of each slicer's instants in the run |
| far_high, far_low | far-end levels: medians at the sampling instants that end three equal bits |
| vref | mean VREF at the sampling instants |
| eye_height | the transistor eye at the slicer input at those instants (lane.eye_height_mv in volts) |

The UI start comes from the bench's latency run, where the isolated one sent as bit 16 crosses
(far_high + far_low) / 2 at the victim's far end with both aggressors quiet. That far end has
io_pad and rx_term but not the slicers' inputs.
