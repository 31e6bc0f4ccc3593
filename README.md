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
          RTL 8b@200M <- [rx_des 2:8] <- QE,QO <- 2 x [rx_slicer]+trim <- IN  [rx_term 50 ohm]   [clk_rx] -> CKP/CKN
                                                      ^ VREF <- [rx_vref ladder]
```

## Results

Every figure below is from the schematic (first-cut transistors on the kit's models, with
estimated wire loads); nothing is from a model or an extracted layout yet. Each names the run that
made it. Corners: typ (tt, 1.20 V, 25 C), slow (ss, 1.14 V, 125 C), fast (ff, 1.26 V, -40 C).
A short transistor run proves no low error rate: the lane compares 136 bits a corner, after 40
settling bits, with the codes written in the deck (Vref code 48, trim code 16 on both slicers,
crosstalk code 10 with SGN = 1, pull-downs off, forwarded-clock constant 123.4 ps), not yet
trained by the logic. Lane figures: `benches/lane.py` at each corner (typ through `signoff sim`,
slow and fast run directly), about 30 CPU minutes a corner.

| figure (row) | typ | slow | fast | limit | run |
|---|---|---|---|---|---|
| PRBS7 bit errors, both aggressors on PRBS9 / PRBS11 (prbs_typ, prbs_corners) | 0 | 0 | 0 | 0 | lane bench |
| bits compared after 40 settling bits (prbs_bits) | 136 | 136 | 136 | >= 127 | lane bench |
| ideal elements in the cells and the lane top level (transistor_only) | 0 | 0 | 0 | 0 | lane bench |
| energy per bit, clock lane / 16 (energy; energy_stretch) | 6.19 pJ | 5.11 pJ | 7.52 pJ | <= 16 (stretch 10) at typ | lane bench |
| aggressor edge to push edge at the near-end pads, worst | -15.3 ps | -11.8 ps | -12.7 ps | | lane bench (DR3) |
| victim eye height at the slicer input, at the sampling instant, 136 bits | 452 mV | 432 mV | 469 mV | | lane bench |
| crosstalk segment span, both halves, % of swing (xtalk_span) | 26.9 | 25.8 | 28.0 | >= 20 | xtalk bench |
| span of one half, % of swing | 15.6 | 15.0 | 16.3 | | xtalk bench |
| steps, monotonic, zero (xtalk_steps, xtalk_monotonic, xtalk_zero) | 15, 1, 0.0 | 15, 1, 0.0 | 15, 1, 0.0 | >= 8, 1, <= 0.5 LSB | xtalk bench |
| misplaced pushes, both slots, neighbours and signs (xtalk_timing) | 0 | 0 | 0 | 0 | xtalk bench |
| model eye height, width, sampling margin, agreement (eye_height, eye_width, sampling_margin, model_agreement) | not built | | | | signoff/pending |
| slicer resolve and residual offset on the extracted slicer (slicer_resolve, offset_residual) | not built | | | | signoff/pending |
| logic bench, reset test, flow slack (logic_*, flow_*) | not built | | | | signoff/pending |

Block runs (no row of their own; the design-review fixes, doc/design_review.rst):

| figure | typ | slow | fast | budget | run |
|---|---|---|---|---|---|
| channel S21 at 800 MHz with 150 fF pads | -2.00 dB | -2.43 dB | -1.68 dB | -2 dB at typ | `make channel-check` (25, 125, -40 C) |
| channel FEXT peak per aggressor, % of far-end swing | 8.05 | 7.0 | 8.9 | 8 at typ | `make channel-check` |
| main segment output impedance, up / down | 49.9 / 49.8 ohm | 54.4 / 54.6 | 45.8 / 46.7 | 50 +-12 % | txdrv bench |
| pad capacitance | 149.8 fF | 159.1 | 140.9 | 150 | txdrv bench |
| tx_final output-to-output skew | 0.7 ps | 1.1 | 0.4 | <= 5 | tx_logic bench |
| serialiser worst timing margin, % of half period | 45.8 | 43.6 | 46.9 | >= 20 | tx_logic bench |
| clk_rx duty error, CKP/CKN skew | -0.52 %, 4.1 ps | -0.93 %, 6.2 ps | -0.12 %, 2.1 ps | <= 2 %, <= 10 ps | clkrx bench (DR2) |
| clk_rx delay (drift 77 ps, budget 40: open) | 85.8 ps | 129.3 ps | 52.2 ps | drift <= 40 | clkrx bench |
| VREF range, largest step | 0.018-0.601 VDD, 5.51 mV | 5.23 mV | 5.78 mV | 0.02-0.60 VDD, <= 6 mV | rxfront bench (DR6) |
| slicer resolve +-20 mV (block run, not the row's bench) | 327 ps | 457 ps | 233 ps | <= 450 design, 550 row | rxfront bench |
| slicer trim range, largest step | +41/-47 mV, 3.21 | +33/-39 mV, 2.81 | +53/-59 mV, 4.02 | +-40 mV, <= 4 mV | rxfront bench (open) |
| rx_des set-up / hold margin against the slicers | 854 / 223 ps | 679 / 322 ps | 977 / 156 ps | >= 60 each | handoff bench (DR8) |
| slicers' pass window (clock-lane delay), width | -117 to +495 ps, 612 ps | | | constant 123.4 ps set at typ | clkshift bench (DR7) |


## Commands

- Run the lane (PRBS7 through the transistor lane and the coupled channel at the typical corner):
  `make lane`
- Run the tests (pytest, then `signoff run` whole on each configuration in `signoff/`):
  `make test` (this is what `.ci/run` calls, after installing the Python packages it needs)

Other targets: `make tables` (gm/ID, on-resistance and delay tables that the sizes come from),
`make channel` and `make channel-check` (the channel ladder and its S21 and crosstalk checks),
`make xtalk` (crosstalk segment at typ), `make clkrx`, `make vref`, `make handoff` (design-review
block runs at typ), `make help`.

## Tools the project needs

ngspice 45, Python 3.11 with numpy, scipy, scikit-rf, matplotlib and pytest (`requirements.txt`),
the IHP SG13G2 kit under `$PDK_ROOT`, GNU make, and `signoff`, the project's sign-off command. Its
last line is the verdict: only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything
that failed is on the pending list, `signoff/pending`, which CI prints; `SIGNOFF FAIL` or
`SIGNOFF ERROR` fails CI.

## Layout of the repository

| folder | what |
|---|---|
| `cells/` | one block a file: the eleven leaf cells, hand-written SPICE on the kit's devices |
| `lane/` | the lane top level (`lane.spice`) and the 16-lane clock fan-out load, included by decks |
| `channel/` | the RLGC description of the coupled interposer channel, its ladder generator and checks |
| `benches/` | the benches: command benches that build plain ngspice decks and print `name = value` |
| `huixt/` | measurement code (PRBS, bit comparison, energy, element count, eye) and the ngspice runner |
| `tables/` | sizing tables swept on the kit (`make tables`, generated files) |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `tests/` | pytest tests; own inputs in `tests/cases/`, planted test bugs in `tests/faults/` |
| `doc/` | interfaces, design review, design notes, plots |
