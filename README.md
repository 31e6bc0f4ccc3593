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

RESULTS_TABLE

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
| `docs/` | interfaces, design review, design notes, plots |
