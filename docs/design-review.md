# Huixt design review: findings, the test or run that shows each fix, and its state

Two reviews were held on the plan before circuits existed. This table names each finding, the test
or run that shows its fix, and its state in this tree. Figures come from the schematic (first-cut
transistors, estimated wire loads) unless a row says otherwise; each names the run that made it.

## First review (DR1 to DR10)

| id | finding (short) | shown by | state |
|---|---|---|---|
| DR1 | the crosstalk segment capped at 38 ohm could push only 13 % | xtalk bench: span_pct and the span of each half at each corner | fixed: span 26.9 / 25.8 / 28.0 % of the main swing (row >= 20), each half 15.6 / 15.0 / 16.3 % at typ / slow / fast (xtalk bench, schematic, `make xtalk-corners`) |
| DR2 | a CMOS stage cannot take the 0 to 0.57 V forwarded clock | clkrx block run (`make clkrx`): duty error and CKP/CKN skew | fixed: duty error -0.52 / -0.93 / -0.12 %, CKP/CKN skew within +-4.1 / +-6.2 / +-2.1 ps at typ / slow / fast (clkrx bench, schematic, with the 16-lane load); the delay drift over corners is 77 ps against a 40 ps budget and stays open (signoff/pending: clk_rx_drift) |
| DR3 | the push was timed by the victim's latency, the bench aggressors by nothing | lane bench: aggressors launched at the victim's pad bit time measured at the corner; push_offset_ps printed | fixed: the lane bench measures the victim's bit time at the near-end pad at each corner in a short run first and launches the aggressors and their streams there; pushes land -15.3 / -11.8 / -12.7 ps from their aggressor's edge at the near-end pads (worst of 13 timed pushes) at typ / slow / fast (lane bench, schematic) |
| DR4 | the even slot's transition needs the previous pair's odd bit | xtalk bench: misplaced_pushes = 0 (row xtalk_timing), odd-length pattern in both slots | fixed: misplaced_pushes = 0 at typ, slow and fast (xtalk bench, schematic), with 0001111 in both slots, both neighbours and both signs |
| DR5 | the swapped push sign could never fail a binding row | `[[fault]]` tests/faults/swapped_push_sign.patch aimed at xtalk_monotonic | fixed: the patch is a `[[fault]]` of signoff/huixt.toml with fails = spec:xtalk_monotonic; on a scratch copy the xtalk bench at typ gave monotonic = 0, steps = 0 and 38 misplaced pushes |
| DR6 | the Vref ladder stopped below the top of the eye | rxfront block run (`make vref`): range and step | fixed: VREF 0.0183 to 0.601 VDD, step 5.51 / 5.23 / 5.78 mV, monotonic over all 128 codes, settles in 14.5 / 18.5 / 11.5 ns at typ / slow / fast (rxfront bench, schematic, `make vref`) |
| DR7 | the clock shift centred the clock edge, not the sampling instant; no row held the real sampling margin | the forwarded clock's shift is a constant set at typ from the slicer's pass window with clk_rx in front; row sampling_margin waits for the model | fixed for the placement: benches/clkshift.py at typ finds the slicers' pass window with clk_rx in front from -117.2 to +495.3 ps of clock-lane delay (612.5 ps wide, aggressors quiet, no noise), so the lane's constant is 123.4 ps and the lane runs error-free at all three corners with it; the row sampling_margin waits for the model (signoff/pending) |
| DR8 | the slicer-to-deserialiser hand-off was not budgeted | handoff block run (`make handoff`): setup and hold margins against the slicers' clock-to-Q | fixed: rx_des captures each slicer on its own next deciding edge; set-up margin 854 / 679 / 977 ps, hold margin 223 / 322 / 156 ps at typ / slow / fast against the slicers' clock-to-Q (handoff bench, schematic; binding: set-up at slow, hold at fast, each >= 60 ps) |
| DR9 | no word alignment between training and mission mode | logic bench, all 8 phases | waits for the logic (signoff/pending: logic_bench, word_alignment_marker) |
| DR10 | the margin scan could not fail | logic bench, closed-eye case | waits for the logic (signoff/pending: logic_bench) |

## Second review (cases 1 to 5)

Found by reading the plan and the specification; nothing was simulated by that review.

| case | finding (short) | state |
|---|---|---|
| 1 | PRBS7 (period 127) shares no factor with the 16-bit word, so a PRBS check cannot find the word boundary; the fix is a repeated marker word whose rotations all differ, aligned across two received words | held for the plan; not built yet (signoff/pending: word_alignment_marker) |
| 2 | the margin scan steps the transmitter's code on one die and counts errors on the other, with no return path | held for the plan; not built yet (signoff/pending: logic_split_ends) |
| 3 | the energy row shares clk_rx among 16 lanes, but the deck loaded it with one lane | fixed: one clk_rx drives 16 lanes; the lane and clkrx decks load CKP/CKN with lane/clkload.spice (clk_fanout15: kit gate loads equal to the other 15 lanes' slicer and rx_des clock pins, within -8 to +2 % in charge per edge at the three corners, plus 16 lanes of bus wire), and clk_rx is sized for it |
| 4 | a 6-bit 000111 pattern puts each edge polarity in one slot only | fixed: the xtalk bench drives 0001111 (odd length) at least twice with the victim high, for each neighbour and both signs, so each polarity falls in both slots; a missing push counts as misplaced |
| 5 | offset calibration ran at an unstated Vref, before Vref is trained | held for the plan; not built yet (signoff/pending: offset_cal_vref) |
