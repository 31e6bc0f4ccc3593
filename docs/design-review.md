# Huixt design review: findings, the test or run that shows each fix, and its state

Two reviews were held on the plan before circuits existed. This table names each finding, the test
or run that shows its fix, and its state in this tree. Figures come from the schematic (first-cut
transistors, estimated wire loads) unless a row says otherwise; each names the run that made it.

## First review (DR1 to DR10)

| id | finding (short) | shown by | state |
|---|---|---|---|
| DR1 | the crosstalk segment capped at 38 ohm could push only 13 % | xtalk bench: span_pct and the span of each half at each corner | RESULT_DR1 |
| DR2 | a CMOS stage cannot take the 0 to 0.57 V forwarded clock | clkrx block run (`make clkrx`): duty error and CKP/CKN skew | RESULT_DR2 |
| DR3 | the push was timed by the victim's latency, the bench aggressors by nothing | lane bench: aggressors launched at the victim's pad bit time measured at the corner; push_offset_ps printed | RESULT_DR3 |
| DR4 | the even slot's transition needs the previous pair's odd bit | xtalk bench: misplaced_pushes = 0 (row xtalk_timing), odd-length pattern in both slots | RESULT_DR4 |
| DR5 | the swapped push sign could never fail a binding row | `[[fault]]` tests/faults/swapped_push_sign.patch aimed at xtalk_monotonic | RESULT_DR5 |
| DR6 | the Vref ladder stopped below the top of the eye | rxfront block run (`make vref`): range and step | RESULT_DR6 |
| DR7 | the clock shift centred the clock edge, not the sampling instant; no row held the real sampling margin | the forwarded clock's shift is a constant set at typ from the slicer's pass window with clk_rx in front; row sampling_margin waits for the model | RESULT_DR7 |
| DR8 | the slicer-to-deserialiser hand-off was not budgeted | handoff block run (`make handoff`): setup and hold margins against the slicers' clock-to-Q | RESULT_DR8 |
| DR9 | no word alignment between training and mission mode | logic bench, all 8 phases | waits for the logic (signoff/pending: logic_bench, word_alignment_marker) |
| DR10 | the margin scan could not fail | logic bench, closed-eye case | waits for the logic (signoff/pending: logic_bench) |

## Second review (cases 1 to 5)

Found by reading the plan and the specification; nothing was simulated by that review.

| case | finding (short) | state |
|---|---|---|
| 1 | PRBS7 (period 127) shares no factor with the 16-bit word, so a PRBS check cannot find the word boundary; the fix is a repeated marker word whose rotations all differ, aligned across two received words | held for the plan; not built yet (signoff/pending: word_alignment_marker) |
| 2 | the margin scan steps the transmitter's code on one die and counts errors on the other, with no return path | held for the plan; not built yet (signoff/pending: logic_split_ends) |
| 3 | the energy row shares clk_rx among 16 lanes, but the deck loaded it with one lane | RESULT_C3 |
| 4 | a 6-bit 000111 pattern puts each edge polarity in one slot only | RESULT_C4 |
| 5 | offset calibration ran at an unstated Vref, before Vref is trained | held for the plan; not built yet (signoff/pending: offset_cal_vref) |
