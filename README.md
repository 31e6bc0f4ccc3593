# Huixt: 1.6 Gb/s single-ended die-to-die lane with transmit crosstalk cancellation

Huixt is a single-ended die-to-die lane IP for wide interposer buses between chiplets and stacked
memory: 1.6 Gb/s NRZ, forwarded half-rate clock, in IHP SG13G2 1.2 V CMOS (sg13_lv devices). On
such a bus far-end crosstalk from the neighbouring lines, not loss, limits the eye, so the
transmitter carries beside its 50 ohm main segment a signed crosstalk segment. The segment is keyed
to each neighbour's transitions and pushes the victim's high level against the far-end crosstalk
for exactly the UI of the transition, because the push bits pass through the same clocked final
stage as the data.

```
 RTL 16b@100M -> 8b@200M                                 aggressor L / R: bench sources, 50 ohm, real edges
 D[7:0] ->[tx_ser8to2]-> DE,DO (800 Mb/s)                       |               |
 AL/AR even,odd (bench) ->[tx_xtd]-> pushes (even,odd)          v               v
                 [tx_final] shared 2:1 latch-mux, CK800  -> [tx_pdrv] -> [tx_driver] main + xtalk segment
                                                               -> io_pad =[ coupled 3-line RLGC channel ]= io_pad
   CK800 + 1/4 period -> [tx_final copy, 1010] -> [tx_pdrv] -> [tx_driver] -> io_pad = clock line = io_pad
                                                                                   |                 |
          RTL 8b@200M <- [rx_des 2:8] <- QE,QO <- 2 x [rx_slicer]+trim <- IN  [rx_term 50 ohm]   [clk_rx] -> CK (bus of 16 lanes)
                                                 CKP, CKN <- [clk_split] in each lane <- CK
                                                      ^ VREF <- [rx_vref ladder]
```

## Results

Each figure names the run that made it and where it comes from: **extracted layout** (the drawn
slicer's extracted netlist, capacitance only, in a deck whose other blocks are schematic; in the
lane configuration the fingers off the slicer's decision nodes are merged, doc/design-notes.md "CI cost"),
**schematic** (transistors on the kit's models with estimated wire loads) or **model** (the
statistical model built from the block runs at that corner, with the extracted slicer, a 1e-12
estimate, assumptions below). Corners: typ (tt, 1.20 V, 25 C),
slow (ss, 1.14 V, 125 C), fast (ff, 1.26 V, -40 C). The figures of the rows are from the `.ci/run` of commit a029280 on a clean clone
(`signoff run signoff/huixt.toml` and `signoff/huixt_slicer.toml`, both SIGNOFF PASS; every bench
once a corner, the lane on its own block runs). Its transistor and model figures are those of the
`.ci/run` of commit dddb2f7 to the last digit, which gave the figures of the sign-off run of commit
fa6f956 but for the slicer's samples (whose tries at the threshold are aimed anew, doc/design-notes.md)
and the slicer rows at fast (measured there at the trained Vref code 47); the logic and flow rows
are from the resized receive logic. The datasheet
(doc/datasheet.md) and the link budget (doc/link-budget.md) are generated from that run. The lane's configuration has
not been run with `--release`. A short transistor run proves no low
error rate: the lane compares 128 bits a corner after 16 settling bits, with both aggressors on
PRBS9 / PRBS11 and the codes that the real logic trained on the model of that corner.

The model assumes 1 mV rms of noise and 2 ps rms of random jitter at the slicer input. The model
takes a VREF band off the height of its eye, since the threshold may sit anywhere in it. The band is
VREF's ripple at the sampling instants, peak to peak once each slicer's kick-back is taken out,
plus twice the larger of the two slicers' kick-backs (half the difference between VREF's step
after a one and after a zero). The blocks bench measures both on its clock run at each corner,
where IN carries PRBS7 so that the kick-back of the decision before is fitted apart from the bit
being sampled. The band is 3.7 / 3.2 / 3.8 mV at typ / slow / fast (kick-backs -0.49 / -0.42 mV and
ripple 2.72 mV at typ; VREF 1.17 mV higher while a one is sampled). In the lane VREF stands 2.1 to
2.4 mV higher at a one's sampling instant than at a zero's (row lane_vref_data, at most 3 mV), where
the slicer as drawn before its calibration T-switch gave 11.7 to 13.5 mV. The model refuses noise
over 50 mV rms, random jitter over 50 ps rms or deterministic jitter over 100 ps, which would be
unit slips, and edge records longer than 1 ns.

The lane's clocks also carry data-dependent jitter: CKP's period varies by 8.4 / 28.1 / 23.7 ps peak
to peak and each slicer's sampling instant by up to 18.0 / 16.1 / 17.7 ps over the compared bits
(lane bench, typ / slow / fast). The model can carry it as a dual Dirac (parameter dj_pp), but the
figures below take none: the blocks bench builds the model before the lane runs and has no measure
of the lane's spread. Carried at those spreads, it narrows the 1e-12 eye of the trained code to 0.874
/ 0.887 / 0.878 UI and the sampling margin to 0.426 / 0.291 / 0.320 UI, and takes at most 0.8 mV of
height; every row still holds (model on the blocks bench's parameter files of the same run,
doc/design-notes.md).

| figure (row) | typ | slow | fast | limit | source, run |
|---|---|---|---|---|---|
| PRBS7 bit errors (prbs_typ, prbs_corners) | 0 | 0 | 0 | 0 | extracted slicer, lane bench |
| bits compared (prbs_bits) | 128 | 128 | 128 | >= 127 | extracted slicer, lane bench |
| ideal elements in the lane (transistor_only) | 0 | 0 | 0 | 0 | the cells' own netlists, lane bench |
| energy per bit, clock lane / 16 (energy, energy_stretch) | 6.48 pJ | | | <= 16 (stretch 10) at typ | extracted slicer, lane bench |
| transistor eye at the slicer input, 128 bits, noiseless | 456.9 mV | 443.1 mV | 463.7 mV |  | extracted slicer, lane bench |
| model's noiseless eye of the same bits, at its own sampling instants | 459.1 mV | 445.3 mV | 473.1 mV |  | model, lane bench |
| agreement (model_agreement) | 0.5 % | 0.5 % | 2.0 % | <= 20 % | model against the extracted-slicer lane, lane bench |
| VREF at a one's sampling instant less a zero's, worse slicer (lane_vref_data) | 2.39 mV | 2.08 mV | 2.37 mV | <= 3 mV | extracted slicer, lane bench |
| rx_des's DOUT after WCLK rising, earliest (lane_dout_delay) | 100.1 ps | 144.7 ps | 67.0 ps | >= 0 ps | extracted slicer, lane bench |
| eye height, 1e-12 (eye_height) | 462.9 mV | 435.8 mV | 492.7 mV | >= 180 mV | model, blocks bench |
| eye width, 1e-12 (eye_width) | 0.902 UI | 0.912 UI | 0.905 UI | >= 0.55 UI | model, blocks bench |
| margin at the real sampling instant (sampling_margin) | 0.440 UI | 0.304 UI | 0.334 UI | >= 0 | model, blocks bench |
| eye with both aggressors quiet, height / width | 469.1 mV, 0.949 UI | 438.8 mV, 0.946 UI | 497.6 mV, 0.951 UI | | model, blocks bench |
| height lift of the trained code over code 0 (cancel_lift, stretch) | -0.41 % | 0.21 % | 0.00 % | >= 25 % | model, blocks bench |
| logic trains to READY on the model (training) | yes | yes | yes |  | blocks bench |
| crosstalk segment span, both halves (xtalk_span) | 26.9 % | 25.8 % | 28.0 % | >= 20 % | schematic, xtalk bench |
| steps, monotonic, misplaced pushes (xtalk_steps, xtalk_monotonic, xtalk_timing) | 15, 1, 0 | 15, 1, 0 | 15, 1, 0 | >= 8, 1, 0 | schematic, xtalk bench |
| slicer resolve of +-20 mV on Q, the slower sign, clocked through the lane's clock path (slicer_resolve) | 342 ps | 496 ps | 234 ps | <= 550 ps (plan 450 at slow) | extracted layout, slicer bench |
| offset with nominal devices, worse slicer (slicer_offset_nominal) | 1.74 mV | 2.02 mV | 1.86 mV | <= 3 mV | extracted layout, slicer bench |
| residual offset after trim, worst of 16 samples (offset_residual) | 3.5 mV | 4.3 mV | 3.4 mV | <= 12 mV | extracted layout, slicer bench |
| raw offset, worst of 16 samples / sigma (offset_raw, offset_raw_sigma) | 18.4 / 3.9 mV | 14.8 / 3.1 mV | 22.4 / 4.7 mV | | extracted layout, slicer bench |
| samples that stop on CAL_FAIL, double fires at the threshold (calibration_samples, slicer_double_fires) | 0, 0 | 0, 0 | 0, 0 | 0, 0 | extracted layout, slicer bench, 16 samples |
| the drawn slicer alone, resolve of +-20 mV on Q, 150 ps clock edges (slicer_resolve_drawn) | 376 ps | 526 ps | 256 ps | <= 550 ps | extracted layout, slicer bench --alone, huixt_slicer |
| CKP/CKN duty error and skew at the slicers' pins, 16-lane load (clk_fanout_duty, clk_fanout_skew) | 0.26 %, -3.7 ps | 0.47 %, -5.1 ps | 0.16 %, -2.2 ps | +-2 %, +-10 ps | schematic clk_rx and clk_split with the extracted slicers' load, clkrx bench |
| CKP/CKN skew at 1.14 V and -40 C (clk_fanout_skew_cold) | -2.1 ps | -2.3 ps | -1.3 ps | +-10 ps | schematic, clkrx bench |
| CKP/CKN rail gap, 10-90 % edge, edge match (clk_rail_gap, clk_edge, clk_edge_match) | 0 %, 65.6 ps, 15.8 % | 0 %, 91.6 ps, 14.8 % | 0 %, 49.8 ps, 15.6 % | <= 5 %, <= 150 ps, <= 30 % | schematic, clkrx bench |
| clk_fanout15 charge against 15 splitter inputs (clk_fanout_load) | -0.1 % | +1.3 % | -1.5 % | +-10 % | schematic, clkrx bench |
| logic bench failures, cases, unknown outputs after reset (logic_bench, logic_cases, logic_reset) | 0, 39, 0 (2 listed misses) | | | 0, >= 8, 0 | RTL on the model, logic bench |
| logic through the stock flow, worst of both ends at slow and fast: setup, hold, route violations, derate (flow_setup, flow_hold, flow_violations, flow_derate) | 1.710 ns, 0.086 ns, 0, 5 % | | | >= 0, >= 0, 0, >= 5 % | routed layout of the stock OpenROAD flow, flow bench |
| din's hold into huixt_rx's FIFO from the wclk pin, worst of slow and fast (flow_din_hold) | 0.206 ns | | | >= 0.1 ns | routed layout of the stock OpenROAD flow, flow bench |

The slicer rows, the lane and the block runs of the model use the drawn slicer's extracted netlist
(`make layout`; DRC, LVS and extraction by `signoff`, doc/rx_slicer_layout.png); its own configuration
(signoff/huixt_slicer.toml) runs the slicer alone and the trim-open layout fault. Every bench that
times a slicer clocks it through the lane's clock path (huixt/clockpath.py: a 50 ohm bench source,
the pads and clock line, rx_term, clk_rx, the 16-lane bus and the lane's clk_split). A rail gap of
0 % means that both phases reach both rails. Every sample of every corner calibrates, and the
slicer bench's calibration of the nominal slicer settles at code 17 for both slicers at every corner.

Trained codes (the RTL on the model of each corner; the blocks bench and the lane bench's own block
runs of the same sign-off run trained the same codes):

| corner | Vref code | trim 0 / trim 1 | crosstalk SGN / MAG |
|---|---|---|---|
| typ | 48 | 17 / 17 | 1 / 10 |
| slow | 48 | 17 / 17 | 1 / 1 |
| fast | 47 | 17 / 17 | 1 / 0 |

The trims trained on the model are those at which the slicer bench's calibration of the nominal
slicer settles on transistors (17 / 17 at every corner). The blocks bench now changes a trim only
where the other slicer has no decision to be disturbed, and its trim tables are monotonic; they lie
within 0.33 mV of `make trim-sweep` on codes 0 to 16 but up to 1.8 mV on codes 17 to 31
(signoff/pending, blocks_trim_table).

The receive hand-off holds on the lane's own VREF ladder and line: the handoff bench drives PRBS7 over
the victim line into rx_vref at the trained code and both drawn slicers at trim 17, and rx_des's
set-up / hold margins are 976 / 231 ps at typ, 867 / 332 ps at slow and 1068 / 163 ps at fast
(at least 60 ps), 0 errors in 96 bits a corner (`signoff sim signoff/huixt.toml handoff`, commit
cd404a0, rx_vref at the trained codes 48 / 48 / 47 and the data source's edges those of the
transmitter).

The crosstalk code barely moves the eye on this channel. The far-end crosstalk is a 61 ps pulse on
the bit boundary, and the eye's edges are set by cases that no push reaches (a zero bumped up by
falling neighbours, a falling victim with falling neighbours). The model puts the whole cost of
crosstalk at 3 to 5 mV of height and about 0.04 UI of width (quiet ceiling against code 0), so the
scan's choice among nearly equal codes falls to its tie rules, and the stretch row cancel_lift stays
unmet as the plan's estimate said. On a labelled test condition with strong, slew-asymmetric
coupling (tests/cases/params_cancel.json) the right code widens the model's eye from 50.0 to 52.6
phase steps, on its left side. The scan ranks codes by their margin at phase 0, where the right side
sets the margin for every code on that condition, so the logic bench lists the case as a miss
(signoff/pending, logic_cancel_widens). Sampled 6 phase steps earlier
(tests/cases/params_cancel_early.json), the widened side sets the margin, and the scan picks a code
within a phase step of the model's best margin, more than a step above code 0 (logic bench,
cancel_widens_early).

The transistor lane agrees. At typ, `make lane-xtalk-off` on the tree of commit 206ac5e (schematic
cells with the extracted slicer, 128 bits each, 0 errors in both) gave an eye height of 443.3 mV at
the trained code SGN 1 MAG 10 and 447.0 mV at MAG 0, widths of 0.882 and 0.881 UI, and 6.47 against
6.19 pJ/bit. The model's noiseless eye of the same bits moved by the same 3.5 mV. The pushes halve
a rising neighbour's dip on a high victim, but the zero after a pushed one sets the height
(doc/design-notes.md, "Crosstalk code on the transistor lane").

Block runs with no row of their own (schematic blocks; the slicer as named):

| figure | typ | slow | fast | budget | run |
|---|---|---|---|---|---|
| channel S21 at 800 MHz with 150 fF pads | -2.00 dB | -2.43 dB | -1.68 dB | -2 dB at typ | `make channel-check` |
| channel FEXT peak per aggressor, % of far-end swing | 8.05 | 7.0 | 8.9 | 8 at typ | `make channel-check` |
| main segment output impedance, up / down | 49.9 / 49.8 ohm | 54.4 / 54.6 | 45.8 / 46.7 | 50 +-12 % | txdrv bench |
| pad capacitance | 149.8 fF | 159.1 | 140.9 | 150 | txdrv bench |
| tx_final output-to-output skew | 0.7 ps | 1.1 | 0.4 | <= 5 | tx_logic bench |
| serialiser worst timing margin, % of half period | 45.8 | 43.6 | 46.9 | >= 20 | tx_logic bench |
| clock path delay, far-end pad to the slicers' pins through clk_rx and clk_split (drift 123 ps: open) | 156.0 ps | 227.0 ps | 104.0 ps | drift <= 40 | clkrx bench, `signoff sim` |
| clk_split delay (CK to CKP) and energy per bit on its own supply | 79.0 ps, 0.169 pJ | 112.0 ps, 0.149 pJ | 57.2 ps, 0.190 pJ | | clkrx bench, `signoff sim` |
| VREF range, largest step, settling (rx_vref, R-2R, 29 transistors) | 0.018-0.603 VDD, 5.54 mV, 16.9 ns | 0.018-0.603 VDD, 5.27 mV, 19.7 ns | 0.018-0.603 VDD, 5.82 mV, 14.8 ns | 0.02-0.60 VDD, <= 6 mV, <= 20 ns | rxfront bench, extracted slicers, tree of commit fa6f956, `signoff sim` |
| trim reach from code 16, largest step, monotonic (32 codes) | +33.2 / -32.0 mV, 2.27 mV, yes | not converged on this drawing (+29.8 / -29.8 mV, 2.10 mV, yes on commit 1266f73) | +38.2 / -38.0 mV, 2.75 mV, yes | +-40 mV, <= 4 mV | `make trim-sweep` on the tree of commit fa6f956, extracted slicer on the lane's clock path, nominal devices |
| rx_des set-up / hold margin against the slicers | 976 / 231 ps | 867 / 332 ps | 1068 / 163 ps | >= 60 each | handoff bench on the lane's line and rx_vref, extracted slicer, commit cd404a0, `signoff sim` |
| slicers' pass window (clock-lane delay), width | -210.9 to +395.3 ps, 606.3 ps | | | constant 220.3 ps set at typ | clkshift bench, extracted slicer, clk_split in the path, `signoff sim` |

The crossed corners (slow and cold, fast and hot at low supply, passives against transistors) are in
doc/crossed-corners.md; the design review's findings and the tests that cover them are in
doc/design_review.rst.

## Commands

- Run the lane (the blocks bench, the training on the model, then PRBS7 through the transistor lane
  and the coupled channel at the typical corner): `make lane`
- Run the tests (pytest beside `signoff run` of the drawn slicer's configuration, then `signoff run`
  of the lane's; each whole): `make test`, which `.ci/run` calls

Both make their own Python environment first (`make venv`: build/venv from requirements.txt with
Python 3.11). Other targets: `make help` lists them (tables, channel, layout, model, logic,
training plot, crossed corners and the block runs). `make flow` places and routes both logic ends
with the kit's stock OpenROAD flow at `$FLOW_HOME`; the `flow` bench of the sign-off run does the
same, both ends side by side (huixt_rx on two OpenROAD threads, huixt_tx on one), and prints the flow rows. `make lane-xtalk-off`
runs the transistor lane at typ at the trained crosstalk code and at magnitude 0 side by side
(doc/design-notes.md, "Crosstalk code on the transistor lane"). `make link-budget` and `make
datasheet`, each with `RUN=build/signoff RUN_NAME="..."`, write doc/link-budget.md and
doc/datasheet.md from a finished sign-off run.

## Tools the project needs

ngspice 45, Icarus Verilog 13, Python 3.11 with the packages of `requirements.txt` (numpy, scipy,
scikit-rf, matplotlib, pytest, pytest-xdist, cocotb, gdstk), the IHP SG13G2 kit under `$PDK_ROOT`, GNU make,
Verilator and Yosys for the RTL checks, OpenROAD with the flow scripts at `$FLOW_HOME` for `make flow`, and `signoff`, the project's sign-off command. Its last line
is the verdict: only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed
is on the pending list, `signoff/pending`, which CI prints; `SIGNOFF FAIL` or `SIGNOFF ERROR` fails
CI.

## Layout of the repository

| folder | what |
|---|---|
| `cells/` | one block a file: the twelve leaf cells, hand-written SPICE on the kit's devices |
| `lane/` | the lane top level (`lane.spice`) and the 16-lane clock fan-out load, included by decks |
| `channel/` | the RLGC description of the coupled channel, its ladder generator, checks and scikit-rf fit |
| `rtl/` | the logic: huixt_tx and huixt_rx (SystemVerilog), register map in doc/registers.md |
| `flow/` | the logic's stock OpenROAD flow settings and constraints for both ends (`make flow`) |
| `layout/` | the drawn slicer (gdstk script, `make layout`; GDS built, never committed; `make extracted`: its extracted netlist with the fingers off the decision nodes merged, huixt/reduce.py; `python3 -m huixt.coupling build/extracted/rx_slicer.spice`: the decision nodes' mirrored couplings, within 0.1 fF, also in pytest) |
| `benches/` | command benches that build plain ngspice decks (and the logic bench) and print `name = value` |
| `huixt/` | the statistical model, measurement code, the logic runner and the ngspice runner |
| `tables/` | sizing tables swept on the kit (`make tables`, generated files) |
| `signoff/` | the sign-off configurations, the locked limits and the pending list |
| `tests/` | pytest tests and the logic bench; own inputs in `tests/cases/`, planted test bugs in `tests/faults/` |
| `doc/` | datasheet and link budget (generated), interfaces, registers, design review, design notes, crossed corners, plots |
