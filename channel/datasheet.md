# Interposer channel: datasheet

The lane's bench channel: three coupled interposer lines (aggressor L, victim V, aggressor R)
and the forwarded-clock line alone. It is a bench part, not IP: its ladders use ideal R, L, C
and K. One RLGC description (`channel/channel.toml`) feeds both the ngspice ladders and the
analytic scikit-rf network.

| file | what |
|---|---|
| `channel/channel.toml` | the RLGC description per mm, with the physical reasoning |
| `channel/gen_ladder.py` | writes `chan3.spice` and `chan1.spice` (generated, committed; do not edit) |
| `channel/rlgc.py` | `network(f, n=3 or 1, pad=, temp=)`: analytic 6-port (or 2-port) skrf Network |
| `channel/measure.py` | FEXT pulse, sign, FFT response, waveform difference (tests in `tests/test_channel_*.py`) |
| `channel/check.py` | the ngspice checks below; prints figures, writes `doc/channel.png` |

## Subcircuits

- `.subckt chan3 NL NV NR FL FV FR REF`: near ends N*, far ends F*, REF the ground plane.
- `.subckt chan1 N F REF`: the through line alone (the same self R, L, C, G, no coupling).

## Description (per mm, 27 C)

| item | value | note |
|---|---|---|
| length | 8 mm, 8 pi-sections | 53 ps of flight |
| R_dc | 0.75 ohm (6 ohm in all) | far-end high 1.2 * 50 / 106 = 566 mV |
| skin | R_ac = 2.70 ohm * sqrt(f / 1 GHz), equal reactance | fitted to S21 = -2.0 dB at 800 MHz |
| L, C | 0.3333 nH, 0.1333 pF | 50 ohm, v = c/2 |
| tan delta | 0.01 | G = w C tan delta |
| Cm / C to each neighbour | 0.10 | outer-to-outer capacitance neglected (screened) |
| Lm / L to each neighbour | 0.50 | fitted to 8 % FEXT |
| Lm / L outer-to-outer | 0.20 | from k(s) = 1/(1 + (s/h)^2) |
| temperature | all series R with tc1 = 3.93e-3 / K | R_dc follows rho, the skin term sqrt(rho) |

Ladder fits over 10 MHz to 10 GHz: 5 parallel R-L skin branches per section (worst |Z| error
2.5 %, DC exact), 3 series G-C branches per capacitance (G within 18 %; G is 1 % of wC).

## Figures (channel/check.py, ngspice ladders; 50 ohm ports, 150 fF pads at every end,
## 50 ohm source, 60 ps 0-100 % edge, 0 to 1.2 V)

| figure | -40 C | 25 C (typ) | 125 C | target |
|---|---|---|---|---|
| s21_800mhz_db (chan1) | -1.684 | -2.001 | -2.426 | -2.0 +- 0.2 at typ |
| s21_victim_800mhz_db (chan3, neighbours in 50 ohm) | -1.736 | -2.049 | -2.469 | |
| fext_peak_pct_l / _r (rising edge) | 8.87 / 8.87 | 8.05 / 8.04 | 7.05 / 7.04 | 8 +- 1 at typ |
| fext_fall_pct_l (falling edge) | 8.86 | 8.04 | 7.03 | |
| fext_sign p | -1 | -1 | -1 | rising aggressor, victim dips |
| fext_width_ps (full width at half peak) | 61 | 61 | 60 | |
| fext_peak_delay_ps (source edge to victim peak) | 67 | 68 | 69 | |
| far_high_dc_mv (50 ohm source, 1.2 V) | 575 | 566 | 554 | about 570 |
| pulse_vs_fft_pct (one-UI pulse, tran vs iFFT of ac) | 0.08 | 0.09 | 0.11 | a few % |
| pulse_peak_mv (one-UI pulse, 1.2 V source) | 532 | 519 | 501 | |
| fext_rlgc_pct_l (analytic network) | 8.81 | 7.93 | 6.93 | |
| fext_vs_rlgc_pct (ladder FEXT waveform vs analytic, % of peak) | 4.5 | 4.0 | 3.8 | <= 6 |
| s21_rlgc_vs_ladder_db (800 MHz) | -0.013 | -0.0004 | +0.018 | <= 0.1 |

The FEXT share is of the aggressor's far-end DC swing (566 mV at typ). FEXT is the victim's far
end with its own near end driven low through 50 ohm and the other aggressor quiet (driven low
through 50 ohm). The tolerances are checked at 25 C; the -40 C and 125 C columns are the same
checks with the copper's temperature coefficient (`make channel-corners`), not targets.

Section count (25 C, the FEXT waveform against the distributed line): 4 sections 11.9 %,
6: 6.5 %, 8: 4.0 %, 16: 2.5 % of the FEXT peak; S21 at 800 MHz moves by 0.005 dB over the
same range. The pulse check compares the ladder with its own ac response, so it checks the
transient time step and the FFT grid; `fext_vs_rlgc_pct` and `s21_rlgc_vs_ladder_db` check
the ladder against the line. Above the 10 GHz fit band the ladder's S21 falls faster than the
line's (figure), where the 60 ps edge carries little energy.

Cost: the FEXT deck (chan3, 13 ns at a 0.5 ps step) runs in 4.7 s; the whole check in 12 s.

![S21 and FEXT](../doc/channel.png)

## Not done

- Near-end crosstalk is not reported (the lane's receivers sit at the far end).
- The scikit-rf vector fit for the model is not built; `rlgc.network()` gives its input.
- The copper temperature coefficient makes the channel corner-dependent through `.temp`:
  -2.43 dB and 7.0 % FEXT at 125 C, -1.68 dB and 8.9 % at -40 C. Setting `tc_r_per_k = 0`
  removes it.
