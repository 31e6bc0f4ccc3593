Design review
=============

The plan of the lane was reviewed in three rounds before any circuit was drawn, and the landed
lane in a fourth and a fifth. The reviewers worked concrete cases through it and reported only
faults they could show. Every finding of the first three rounds was fixed in the plan, and no
requirement was eased.
This document keeps each finding with its failing case, its severity, the fix, the test or run
that covers it and its state in this tree.

Figures come from the transistor blocks on the kit's models, the lane's slicers as the extracted
netlist of the drawn slicer (layout/rx_slicer.py, capacitance extracted) and every other block as
its schematic with estimated wire loads, or from the statistical model (huixt/model.py), which the
blocks bench builds at each corner from those block runs; each names the bench that made it. The
model's eye figures are 1e-12 estimates with 1 mV rms noise and 2 ps rms random jitter. The logic
bench (benches/logic.py) runs the RTL of both ends in Icarus on the model's parameter files of all
three corners and gives 0 failures in 35 cases, with two listed misses (R4-6). Three figures joined by
slashes are typ / slow / fast.

The lane bench runs its own block runs at each corner, trains its codes on their model with the
RTL and runs the whole transistor deck with them, on the extracted slicer. The sign-off run of
commit fa6f956 gave 0 errors in 128 compared bits at each corner, 6.48 / 5.16 / 7.52 pJ per bit,
and the model's noiseless eye within 0.5 / 0.5 / 2.0 % of the transistor eye (row
model_agreement, 20 %).

Severity and state
------------------

Severity:

- **blocking**: the lane or its bring-up cannot work at some corner.
- **major**: a locked row, a budget or a check is missed, or cannot fail, while the lane still runs.
- **moderate**: a margin, an input check, a command or a test is short while every row still holds.

State:

- **fixed**: the fix is built and the named run shows it.
- **open**: the fix is not finished in this tree, or it is built but a budget of the plan is
  still missed. The row of ``signoff/pending`` says why.
- **not built yet**: the part that carries the fix is not in this tree. The row of
  ``signoff/pending`` that lists it is named.

First round
-----------

.. list-table::
   :header-rows: 1
   :widths: 5 27 7 22 17 22

   * - id
     - failing case
     - severity
     - fix
     - covered by
     - state
   * - DR1
     - The crosstalk segment was capped at 38 ohm or more at full code. Into 50 ohm it lifts a
       high victim by 13.6 %, under the 20 % of row xtalk_span, at every corner.
     - major
     - The span is the whole segment, both halves at full code, each half about 140 ohm. It is
       designed for 25 % at typ and at least 22 % at every corner.
     - xtalk bench (``make xtalk-corners``): span_pct, span_l_pct, span_r_pct, row xtalk_span.
       Blocks bench: push legs in the model's parameter files.
     - fixed: both halves 26.9 / 25.8 / 28.0 % of the main swing, one half 15.6 / 15.0 / 16.3 %
       (xtalk bench). The model carries the push as legs of the resistance measured at each code,
       in parallel with the main segment (blocks bench).
   * - DR2
     - The forwarded clock ends in 50 ohm to VSS and swings about 0 to 0.57 V. At slow it peaks
       at 0.51 to 0.54 V against a 0.57 V inverter threshold, so there is no clock.
     - blocking
     - Stage 1 is AC-coupled through cap_cmim into an inverter self-biased by rppd (tau 5 ns or
       less). Stage 2 is an inverter for CKP and a matched transmission gate for CKN.
     - clkrx bench (``make rxclk-corners``): duty_err_pct, skew_ps, delay_ps, settle_ns, rows
       clk_fanout_duty, clk_fanout_skew and clk_fanout_skew_cold
     - fixed for duty and skew: duty error 0.50 / 0.81 / 0.28 %, CKP/CKN skew -1.1 / -0.5 /
       -3.1 ps at the worst edge with the 16-lane load (clkrx bench). At ss, 1.14 V, -40 C the
       skew was 15.3 ps. clk_rx was mended (7.2 ps), and row clk_fanout_skew_cold holds that
       crossing (doc/crossed-corners.md). Open: the delay drifts 78 ps over corners
       (87.7 / 131.6 / 53.8 ps) against 40 ps (clk_rx_drift), 100 ps with the crossed corners
       (crossed_clk_rx_drift).
   * - DR3
     - The push was timed by the victim's CK800-to-pad latency, the bench aggressors by nothing.
       At slow, with aggressors timed at typ, the push starts about 0.16 UI after a FEXT pulse
       only about 0.1 ns wide.
     - major
     - Aggressor lines and their AL/AR streams are launched at the victim's bit time at the pad,
       measured at the corner. The model sweeps +-20 ps around it.
     - lane bench: push_offset_ps at the near-end pads. Blocks bench: push_skew in the model's
       parameter files.
     - fixed in the lane bench: it measures the victim's pad bit time in a short run at each
       corner and launches the aggressors there. Pushes land -15.6 / -11.8 / -13.4 ps from their
       aggressor's edge at code 10 (lane bench, doc/design-notes.md). The model takes the push
       skew that the blocks bench measures at its corner. Its sweep of +-20 ps is not built, and
       no row of ``signoff/pending`` lists it.
   * - DR4
     - At half rate the even slot's transition runs from AL(2m-1) to AL(2m), a bit of the
       previous pair. Built on the present pair, every even-slot push lands one UI early while
       the step checks still pass.
     - major
     - CK800 flip-flops in tx_xtd hold the previous pair's odd bits. That path is budgeted
       against tx_final's set-up.
     - xtalk bench: misplaced_pushes, row xtalk_timing
     - fixed: misplaced_pushes = 0 at typ, slow and fast (xtalk bench).
   * - DR5
     - The planted fault "swapped push sign" could not fail a binding row. The scan trains the
       sign, pushes are outward only, and the uncancelled eye at slow (about 220 to 287 mV)
       already clears 180 mV, so the faults check itself fails.
     - major
     - The sign slip is aimed at the xtalk bench at a fixed code (row xtalk_monotonic). The fault
       that moves the model is a slip the scan cannot undo, shown on the model to cross 180 mV or
       0.55 UI at slow.
     - signoff faults check: ``[[fault]]`` swapped_push_sign (fails spec:xtalk_monotonic_at_typ,
       the locked xtalk_monotonic row at typ) and main_resistor_tenth (fails
       spec:eye_height_at_slow, the locked eye_height row at slow)
     - fixed: with tests/faults/swapped_push_sign.patch on a scratch copy the xtalk bench at typ
       gave monotonic = 0, steps = 0 and 38 misplaced pushes. With
       tests/faults/main_resistor_tenth.patch (tx_driver's main resistor at a tenth of its
       width) the blocks bench at slow gave an eye height of 85.0 mV against 180 mV, and
       training stopped at NO_EYE (model from block runs on the extracted slicer, a scratch copy
       run by ``signoff sim``; 96.7 mV on the first-cut schematic slicer).
   * - DR6
     - rx_vref spanned 0.08 to 0.40 VDD. At typ its top (480 mV) lies under the lowest one
       (500 to 530 mV) once cancellation works, so every good code ties at the end code and Vref
       is set about 20 mV low.
     - major
     - A 7-bit ladder over 0.02 to 0.60 VDD with steps of 6 mV or less at fast. A window that
       touches an end code is flagged, and ties go to the smaller code.
     - rxfront bench (``make vref``): range, step, settling. Logic bench: case no_eye_end_code.
     - fixed: rx_vref is a 7-bit R-2R ladder with VREF from 0.0181 to 0.603 VDD, largest step
       5.54 / 5.27 / 5.82 mV, monotonic over all 128 codes, settled in 14.7 / 18.0 / 12.0 ns
       (rxfront bench, first-cut slicers). With the two drawn slicers (123 fF of VREF wiring
       each) and its capacitor at 0.15 pF, rxfront at slow gives 0.0181 to 0.603 VDD, 5.27 mV
       and 20.5 ns against 20 (budget missed by a little, pending vref_settle). In the logic
       bench a Vref window that runs into code 127 ends in NO_EYE.
   * - DR7
     - The clock shift centred the clock edge, not the slicer's sampling instant, and no row held
       the real sampling margin. At slow the placement errors add up to about 130 to 170 ps
       against a half eye of 172 ps at 0.55 UI.
     - major
     - The shift constant is set at typ from the slicers' measured pass window with clk_rx in
       front. Placement has its own budget of 0.15 UI a side, and the locked row sampling_margin
       is taken from the model.
     - clkshift bench (``make clkshift``). Blocks bench: sampling_margin_ui at each corner, row
       sampling_margin.
     - fixed: at typ the slicers pass from -117.2 to +495.3 ps of clock-lane delay (612.5 ps
       wide, aggressors quiet, no noise, 33 runs), so the lane's constant is 123.4 ps (clkshift
       bench). The data eye is 0.902 / 0.913 / 0.906 UI wide and the sampling margin
       0.445 / 0.360 / 0.400 UI (blocks bench, model from schematic block runs). The clkshift
       bench was not run again after the clk_rx fix of the crossed corners, which moved the
       typ delay by 1.9 ps.
   * - DR8
     - The slicer-to-deserialiser hand-off was not budgeted. Capturing on the opposite edge
       leaves about 120 ps at slow, or 25 ps if the slicer just meets 550 ps.
     - major
     - rx_des's capture edge is chosen by a budget in ps. Set-up is taken against the slicer's
       slowest clock-to-Q at slow and hold against its fastest at fast, each at least 60 ps.
     - handoff bench (``make rxclk-corners``): setup_margin_ps, hold_margin_ps
     - fixed: rx_des captures each slicer on its own next deciding edge. Set-up margin
       853 / 675 / 977 ps, hold margin 223 / 323 / 157 ps, with the real slicers and the mended
       clk_rx in front (handoff bench).
   * - DR9
     - rx_des's divider and the 8-to-16 pairing start in any of 8 phases, and a self-synchronising
       checker passes in all of them. 7 of 8 power-ups declare ready with words rotated by 2 to
       14 bits.
     - blocking
     - An alignment step. The checker reports the bit offset, and the RX logic rotates the word
       by it and keeps it in a register. The PRBS check passes only on zero errors.
     - logic bench: the model lane started at every bit offset and both byte pairings (case
       alignment_every_offset, counted in logic_cases)
     - fixed: 16 of the bench's trainings lock at ALIGN 0 to 15 once each, each checked against
       its lane offset and pairing and followed by 80 non-PRBS payload words whole and in order
       (logic bench, model lane).
   * - DR10
     - The margin scan could not fail. With a closed eye every window is 0 codes wide, and the
       scan keeps the centre of nothing and either declares ready or blames the PRBS step.
     - blocking
     - A sticky no-eye error when the best window is under a register minimum (6 codes by
       default) or touches an end code.
     - logic bench: case no_eye_closed (counted in logic_cases)
     - fixed: a closed eye ends in NO_EYE, and so does a Vref window that runs into code 127
       (logic bench, model lane).

Second round
------------

This round read the plan and the specification. Nothing was simulated for it.

.. list-table::
   :header-rows: 1
   :widths: 5 27 7 22 17 22

   * - id
     - failing case
     - severity
     - fix
     - covered by
     - state
   * - R2-1
     - PRBS7 cannot show the word boundary. 127 and 16 share no factor, so a stream 3 bits late
       equals an aligned one 24 words later, and a self-seeding checker counts no errors at any
       offset.
     - blocking
     - A repeated 16-bit marker whose rotations all differ, searched across two received words.
     - logic bench: alignment in all 16 bit offsets, checked with non-PRBS payload words
     - fixed: every ALIGN value 0 to 15 is shown, each followed by payload words whole and in
       order (logic bench, DR9).
   * - R2-2
     - The margin scan set a code on one die from errors counted on the other, with no path
       between them. All codes tie and code 0 is kept.
     - blocking
     - Two ends, huixt_tx and huixt_rx, joined only by the lane and a sideband.
     - logic bench: two instances joined only by the model lane and the sideband
     - fixed: the RTL of both ends runs in Icarus joined only by the model lane and the
       sideband, and it trains to READY on the model of every corner (logic bench).
   * - R2-3
     - clk_rx was charged to 16 lanes in the energy row but loaded by one. One clk_rx drives 32
       slicers and 16 deserialisers, and at one lane's load every clock row passed.
     - major
     - The 16-lane clock load in the lane and clkrx decks (clk_fanout15 in lane/clkload.spice).
     - clkrx bench: rows clk_fanout_duty, clk_fanout_skew, clk_fanout_load
     - fixed: clk_fanout15 matches the other 15 lanes' clock pins within -8 to +2 % in charge
       per edge at the three corners (clkrx bench, clkload_err_pct), and clk_rx meets the duty
       and skew rows with it (DR2).
   * - R2-4
     - A 000111 pattern put each edge polarity in one slot only, rising edges always odd. A
       broken odd-slot detector passed.
     - major
     - The odd-length pattern 0001111 in both slots, for each neighbour and sign. A missing push
       counts as misplaced.
     - xtalk bench: row xtalk_timing
     - fixed: the xtalk bench drives 0001111 at least twice with the victim high, for each
       neighbour and both signs, and finds misplaced_pushes = 0 at typ, slow and fast.
   * - R2-5
     - Offset calibration ran at an unstated Vref. At the reset Vref of 24 mV, against about
       280 mV in use, a trim that cancels 40 mV cancels about 27 mV in use.
     - major
     - Calibrate at a stated mid-eye code (VREF_CAL), and again at the trained code.
     - slicer bench (benches/slicer.py): the RX end's calibration in Icarus on the transistor
       slicer's decisions at VREF_CAL, residual at the trained Vref
     - fixed: the RX end calibrates at VREF_CAL (48) in step 2 and again at the trained Vref in
       step 4. On the extracted slicer the worst residual of 16 samples is 5.1 / 5.0 / 6.0 mV
       against 12 mV and every sample calibrates (slicer bench in the sign-off run of commit
       446a50f; raw offsets 7.6 to 25.3 mV, the drawn slicer's systematic offset about +12 mV
       with the lane's pad and termination on IN). The CAL-mode offset
       first missed the data path's by up to 30 mV at slow; the input pass gates went to 12 um
       (design notes).

Third round
-----------

.. list-table::
   :header-rows: 1
   :widths: 5 27 7 22 17 22

   * - id
     - failing case
     - severity
     - fix
     - covered by
     - state
   * - R3-1
     - The margin scan could not train the crosstalk code. FEXT is a 61 ps pulse on the bit
       boundary and nearly nil at the sampling instant, so every code scores at or below code 0
       and magnitude 0 is kept.
     - major
     - Two passes. Vref is set at code 0, each code is then ranked by its error-free window of a
       training-only phase offset of the forwarded clock (SET_PHASE, PHASE port), and Vref is
       centred again at the winning code. The model reports the lift of width and height.
     - logic bench: on a condition where cancellation widens the eye, the scan's code comes
       within a phase step of the model's best margin at phase 0 and gains a step over code 0
       (cases cancel_widens and cancel_widens_early, judged so since R4-6); blocks bench prints
       both lifts
     - fixed: on a test condition (tests/cases/params_cancel.json on channel_cancel.toml, a slow
       rise and a fast late fall with strong legs) the right code widens the model's eye from
       50.0 to 52.6 phase steps, and the scan picked SGN 1 MAG 3 by window width. Under the
       margin ranking of R4-6 that condition is a listed miss and the same condition sampled 6
       steps earlier passes (see there). On the strong-coupling channel no code widens the eye
       and the two codes differ on a tie, which the bench keeps as a listed miss. On the product channel the eye is
       461.6 / 434.9 / 493.0 mV high against a quiet-aggressor ceiling of 469.4 / 439.9 /
       499.0 mV, and the trained code lifts the height by -0.73 / -0.16 / -0.21 % (blocks
       bench, model from schematic block runs). The stretch row cancel_lift (25 %) stays unmet,
       as the plan's estimate said.
   * - R3-2
     - Neither end learned that the other had been reset. After an RX reset past READY the TX end
       stays in PAYLOAD and the scan reads payload as NO_EYE. After a TX reset the TX end sends
       PRBS at code 0 while the RX end delivers it as payload.
     - blocking
     - Step 1 sends SET_CODE 0, SET_PHASE 0 and SET_MODE PRBS and waits for their ACKs. The TX
       end sends RESET after its own reset, and the RX end restarts.
     - logic bench: reset of each end alone, after READY and during the scan. Reset test in
       Icarus: row logic_reset.
     - fixed: the link recovers from each end reset alone, after READY and during the scan. The
       TX end holds its sideband idle 64 core clocks after reset, so a cut frame cannot hide
       its RESET frame. The reset test leaves 0 unknown outputs (logic bench).
   * - R3-3
     - The CI budget left out the fault reruns and the drawn slicer's configuration. The
       first-cut lane costs 40 CPU minutes a corner and 161 to 174 CPU minutes in all, with one
       corner taking 33 minutes serially.
     - major
     - A budget of 180 CPU minutes in all, faults and the slicer configuration included, with
       the lane deck at 15 CPU minutes a corner or less.
     - signoff report's run times and the CPU time of ``.ci/run``, summed
     - open, over the budget: ``.ci/run`` of commit 1266f73, with the slicers clocked through
       the lane's clock path (R4-2), took 39:11 on 8 cores and 246.8 CPU minutes of user time,
       95.4 of them in the slicer bench. Before that it stood at the budget's edge: ``.ci/run``
       of commit e7edb21 on a clean clone took 29:59.9
       on 8 cores and 177.4 CPU minutes of user time, that of commit bfab25e 29:45 and 180.2,
       that of 513f33a 29:29 and 178.2 (1.6 to 1.7 more of system time), against 30 and 180 (258 CPU minutes and 48 minutes
       at commit 556ba5f, 294 and 54 at 446a50f). The slicer's
       extracted netlist keeps the fingers on its decision nodes and merges the rest (261
       devices into 159), the clkrx bench runs 12 periods, pytest runs on 4 workers beside the
       slicer configuration, the lane's latency run goes on while the blocks bench trains, the
       lane deck's operating point skips gmin stepping, and the calibration and push-sign
       faults are judged on rows of one corner or three trainings (doc/design-notes.md, "CI
       cost"). The lane deck took 15.3 / 14.4 / 16.9 CPU minutes at typ / slow / fast against
       15 and sets the wall (lane_runtime); logic_runtime and blocks_runtime stay pending.
   * - R3-4
     - Offset calibration could fail in one direction without an error. With a raw offset beyond
       the trim range on the ones side, code 0 gives 16 ones and is kept, with no CAL_FAIL. A
       slicer stuck at 1 passes and is blamed on the scan.
     - major
     - Code 0 must give fewer than 8 ones, and some code 8 or more, otherwise CAL_FAIL.
     - logic bench: offsets beyond the range on both sides, and a stuck slicer
     - fixed: offsets beyond the trim range on either side and a slicer stuck at 0 or at 1 each
       end in CAL_FAIL (logic bench). With tests/faults/calibration_early.patch the bench gives
       11 failures; the faults check judges the fault on row logic_calibration, three of the
       bench's trainings, one on each corner's model.
   * - R3-5
     - The model's exactness claim was false for pushes. A push and the victim's own cursor share
       the victim bit, so a zero after a one pushed by both neighbours has probability 1/32, not
       the 1/128 of a sum over aggressors.
     - major
     - One joint state a UI, carried through a forward recursion over the cursors.
     - model test (tests/test_model.py): the statistical eye equals a brute-force enumeration
       over a short pulse
     - fixed: the statistical eye equals a brute-force enumeration of every pattern of three
       lines over 7 UI with the push rule, exactly. The RC known answers hold within 0.3 mV and
       0.002 UI (tests/test_model.py).

Fourth round
------------

This round was held on the landed lane, with the drawn slicer in every bench and the codes trained
by the RTL on the model. It read the netlists, the layout script, the RTL and the benches, ran the
benches again on copies, read the sign-off run's lane waveforms at each corner and checked the
model's eye against an independent one on the model's own pulses (within 0.2 % in height and
0.0002 UI in width). Its figures come from ``.ci/run`` of a clean clone of that tree.

.. list-table::
   :header-rows: 1
   :widths: 5 27 7 22 17 22

   * - id
     - failing case
     - severity
     - fix
     - covered by
     - state
   * - R4-1
     - The resolve row timed whichever SR-latch output was valid first, but rx_des takes Q
       alone. At slow, for a one, QB falls to 10 % at 512 ps while Q rises to 90 % through the
       NOR latch's two series PMOS at 499 to 612 ps. Timed on Q the locked 550 ps row fails. For a
       zero the roles swap, so no single output is first for both bits.
     - major
     - The row times the output that rx_des samples at +20 and -20 mV and keeps the slower. That
       output is made fast both ways, and the inversions to DOUT stay as they are.
     - slicer bench: resolve of Q at +-20 mV, clocked by clk_rx, at each corner (row
       slicer_resolve)
     - fixed: a driven SR latch (Q pulled up from ONB and down from RR, QB mirrored, small
       keepers) replaces the NOR latch, with Q still 1 for IN above VREF. Q at +-20 mV, the slower
       edge, clocked through the lane's clock path: 341.3 / 495.2 / 234.2 ps at typ / slow / fast
       (slicer bench, extracted slicer, nominal devices). The plan's 450 ps at slow is missed
       (pending slicer_resolve_budget).
   * - R4-2
     - CKN reaches the slicers through clk_rx's transmission gate with 10 to 90 % edges of
       207 / 322 / 154 ps against CKP's 89 / 131 / 67 ps, and at slow it peaks at 1.06 V of
       1.14 V. The slicer bench clocks with a 40 ps edge, so slicer 1 was never measured with the
       clock it gets.
     - major
     - Both phases come from stages of equal strength with sharp, rail-to-rail edges at every
       corner, and the slicer benches are clocked through that path.
     - clkrx bench: each phase's edge and swing on the slicer pins at each corner. Slicer bench
       clocked by clk_rx.
     - fixed: clk_rx drives one clock onto the bus and each lane splits it in its own clk_split
       (two inverters against a gate and an inverter, the last stages equal). At the slicer pins,
       with the 16-lane load: rail gap 0 %, worst 10 to 90 % edge 64.1 / 89.7 / 48.4 ps, edge
       match 16.3 / 15.2 / 15.7 % at typ / slow / fast (clkrx bench, rows clk_rail_gap, clk_edge,
       clk_edge_match). The slicer, blocks and rxfront benches clock the slicers through
       huixt/clockpath.py. The clock path's drift grew to 123 ps (pending clk_rx_drift); the row
       sampling_margin holds.
   * - R4-3
     - The drawn slicer's systematic offset of about +12 mV comes from its Metal5 bridges and
       spends half the trim reach. In the extracted netlist XN to OP is 1.894 fF against XP to ON
       1.147 fF. Equalised, the nominal offset falls from +11 to +1 mV at slow. Calibrated codes
       sit at 15 to 24, and at slow code 31 reaches only -19.5 mV.
     - major
     - The bridges are shielded or removed. The mirrored couplings of the decision nodes agree
       within 0.1 fF in the extracted netlist, and the drawn slicer's offset at nominal devices
       is under 3 mV.
     - ``python3 -m huixt.coupling build/extracted/rx_slicer.spice``: each coupling of XP, XN, OP
       and ON to CK, TAIL, each other and the mirrored nets against its mirror image, within
       0.1 fF (tests/test_coupling.py, in pytest after ``make extracted``). Slicer bench: offset
       at nominal devices.
     - fixed: the bridges stack as a palindrome (OP, XP, XN, ON) with VSS shields between them.
       Every judged coupling agrees with its mirror image within 0.02 fF (XN to OP 1.021 fF against
       XP to ON 1.029 fF). The nominal offset is 1.87 / 2.10 / 2.21 mV at typ / slow / fast (row
       slicer_offset_nominal, slicer bench, extracted slicer).
   * - R4-4
     - CK runs beside the trim DAC's bit-0 gate trunks: 1.38 fF from CK to GP0 and to GN0 in the
       extracted netlist, 0.21 fF or less to the other unit gates. Over all 32 codes at fast the
       steps alternate between 4.4 mV and 0.4 to 1.6 mV, over the 4 mV budget, and the rxfront
       bench swept only 10 codes at slow.
     - major
     - CK is kept clear of, or shielded from, every unit-gate trunk, and all 32 codes are swept at
       every corner.
     - ``make trim-sweep``: 32 codes at typ, slow and fast, largest step and monotonicity
     - fixed: CK's trunk is placed first and the unit-gate trunks keep 2.8 um from it, so CK
       couples under 0.02 fF to every unit gate. All 32 codes are monotonic at every corner, with
       steps of 1.74 to 2.76 mV. The reach is +33.3 / -32.2, +29.7 / -29.8 and +38.1 / -38.2 mV at
       typ / slow / fast against +-40 mV (pending slicer_trim_reach).
   * - R4-5
     - The self-synchronising PRBS7 checker counts an all-zero word as error-free. A lane stuck
       low passes the check with ERR_COUNT 0. On the model at typ the Vref codes above about 110
       read all zeros, an 18-code window that the scan takes for an eye, so a true eye narrower
       than 18 codes ends in NO_EYE or worse.
     - major
     - A run of seven or more zeros, which PRBS7 never sends, counts as errors.
     - logic bench: a lane stuck at 0 in the check step (prbs_stuck_in_check) and from reset
       (prbs_stuck_from_start), and a narrow eye beside the all-zero band
       (narrow_eye_beside_zeros)
     - fixed: the checker also flags every bit that ends seven or more zeros in a row, across
       word boundaries (rtl/huixt_prbs7_check.sv). Logic bench on the model at typ: a lane stuck
       at 0 from the start of step 6 stops on CHECK (0x56) with ERR_COUNT above 0 and never
       reaches READY; stuck at 0 from reset it stops on CAL_FAIL of slicer 0 (0x30). With the
       Vref ladder stretched eightfold about VREF_CAL, the true eye spans 11 codes (43 to 53)
       beside 73 all-zero codes, and the scan trains to READY at code 48. On the RTL before the
       fix the stuck lane passed the check and sat in step 6 waiting for the marker, and the
       narrow eye ended in NO_EYE (0x41).
   * - R4-6
     - The scan ranked crosstalk codes by the width of their phase window, but mission mode
       samples at phase 0. When every code passes phases -8 to +8 and one passes -32 to 0, the
       scan picks that one (width 33) and the lane runs at its last passing step, with no margin
       where code 0 had 8 steps a side.
     - major
     - Codes are ranked by the smaller of their two margins at phase 0, then by width, then by
       the tie rules. MIN_SIDE (8 steps by default) bounds that margin, and MIN_PHASE stays the
       minimum of the whole window.
     - logic bench: a case with an off-centre wide window (off_centre_window), and the scan
       cases judged by the model's margin at phase 0 (cancel_widens, strong_coupling); loop
       bench (tests/test_rtl.py): the review's windows, and a margin under MIN_SIDE
     - fixed: the sequencer ranks by the margin at phase 0, then the width, then the tie rules,
       and stops on NO_EYE 0x44 when the winner's margin is under MIN_SIDE (0x6C, 8 steps, 1 to
       32). In the loop bench every code passes -8 to +8 but one passes -32 to 0, and the scan
       keeps SGN 1 MAG 0 with 8 steps a side; windows of -20 to +6 stop on 0x44. In the logic
       bench at typ, with the lane's phase steps three times coarser for every code and SGN 0
       MAG 3 shifted to -32 to +3 or +4 (36 or 37 steps, the widest window), the scan chose SGN 0
       MAG 12 with -10 to +10;
       the RTL before the fix chose SGN 0 MAG 3. The scan cases now compare the scan's code
       with the model's margin at phase 0 (coarse 1e-12 eye at the real sampling instants): it
       must come within a step of the best code and gain a step over code 0. On the cancel
       condition the codes widen the left side of the eye while the right side sets the margin
       at phase 0 for every code, so no code gains a step there: the scan chose SGN 1 MAG 9,
       21.24 steps in the model against 21.18 for code 0, and cancel_widens is now a listed
       miss. The case cancel_widens_early samples the same condition 6 phase steps earlier
       (tests/cases/params_cancel_early.json), where the widened side sets the margin: the
       scan chose SGN 1 MAG 3, 24.73 steps in the model against 24.75 for the best code and
       20.65 for code 0. The strong-coupling case stays a listed miss: no code gains there,
       since code 0 already has the model's largest margin (25.96 steps). The logic bench in the
       .ci/run of commit 88e4f5b: 0 failures in 35 cases, 2 listed misses (strong_coupling,
       cancel_widens), 0 outputs unknown after reset.
   * - R4-7
     - The README's lane command failed on a fresh clone. With an empty HOME, ``make lane``
       stopped after the Python set-up with "there is no file
       build/extracted/rx_slicer_reduced.spice", because only ``make test`` built the layout.
     - major
     - Every target that simulates builds what it includes first. The targets that run
       ``signoff sim`` on the lane configuration (lane, clkrx, handoff, rxclk-corners, rxfront,
       vref, clkshift, tx-logic, txdrv, xtalk and their corner runs) and pytest depend on
       ``layout extracted``, and the layout waits for the Python environment.
     - a fresh clone with an empty HOME: ``make -n`` of each such target lists the layout and the
       extraction, and ``make lane`` ends with the lane's figures
     - fixed: on a fresh clone of commit 90268dd with an empty HOME, ``make lane`` made the
       Python environment, the layout and the extracted netlist, then ran the lane at typ to its
       figures in 27:45 on two cores: 0 errors in 128 bits, 6.25 pJ per bit, a transistor eye of
       454.6 mV against the model's 466.1 mV (agreement 2.5 %), extracted slicer.
   * - R4-8
     - The scan waits 12 core clocks after a code change, while the RTL alone takes 9 to 10 from
       din to the checker and rx_vref needs 20.5 ns to settle at slow, so a window edge can move
       by one code. The RX FIFO runs at 5 to 6 of its 8 words and drops words on full without a
       flag.
     - moderate
     - The wait, stated in core clocks, covers that latency with the FIFO's fill, the settling and
       one word of checker history. The FIFO is centred, and an overflow sets a sticky error.
     - tests/test_rtl.py: the latency bench (tests/rtl/huixt_latency_tb.sv) against the wait;
       the loop bench's stand-in lane passes Vref and trim changes on 27 ns late, and its pass 1
       window start and trims are checked to the code; the RX core clock held for 30 periods
       sets OVERFLOW
     - fixed: counting waits 13 core clocks after a Vref, trim or CAL change: 3 for the
       ladder's 20.5 ns at slow and one byte of rx_des, 9 from din to the checker, 1 for the
       checker's history. The FIFO starts reading at a synchronised fill of one word and runs at
       3 to 4 of its 8 words (5 to 6 before). From din to the checker's last error for a
       changed byte takes 7 to 9 core clocks, the history included, over 8 reset phases, 16
       word offsets and 4 wclk phases (9 to 11 with the old fill). With a wait of 11 the loop
       bench's pass 1 window starts at 31 instead of 30. A word dropped on a full FIFO sets the
       sticky OVERFLOW bit (STICKY[6]), which does not stop the sequence.
   * - R4-9
     - Near the trip point OP and ON plateau at 0.525 / 0.556 / 0.581 V, only 14 / 17 / 23 mV
       under the first inverters' thresholds, where both buffers firing was met once.
     - moderate
     - More margin, checked over the mismatch samples at the trip point.
     - slicer bench: row slicer.double_fires at the trip point over the mismatch samples
     - fixed: the first inverters went to 3 / 4 um, which switch at 0.55 / 0.59 / 0.62 V at slow
       / typ / fast, 14 to 17 mV higher than before. No double fire occurred in 16 samples at each
       corner (row slicer_double_fires). The worst sample's losing node still comes within 10 mV
       of the nominal threshold at slow.
   * - R4-10
     - The layout fault's patch (tests/faults/trim_open.patch), described as one open trim wire,
       removes three Via2s, one in every row with a GP3 terminal.
     - moderate
     - The patch removes one via, as described.
     - fault run of signoff/huixt_slicer.toml (lvs must fail with the patch)
     - fixed: the patch removes one Via2, the outermost GP3 via of the trim units' row (638 to 637
       Via2 shapes in the GDS), and lvs still fails with it (huixt_slicer faults).
   * - R4-11
     - The model stopped with a traceback on a channel file without one of the ``[ladder]`` keys,
       cut edge records longer than 400 ps without notice, and ran a noise of 1 V (a unit slip)
       to a closed eye with exit 0. The README's statement of the model's assumptions left out
       the VREF band that the model takes off the eye's height (15.8 mV at typ).
     - moderate
     - channel/rlgc.py checks the ``[ladder]`` table and names a missing key. The model carries
       edge records of up to 1 ns whole (the blocks bench writes 400 to 440 ps) and refuses
       longer ones. It refuses noise outside 0 to 50 mV rms and random jitter outside 0 to 50 ps
       rms, in a parameter file and on a Link. The README names the band and how it is made.
     - tests/test_model.py: a channel without skin_branches (also through the command), edges
       one sample past the span (rise and fall), a 600 ps ramp carried whole, noise of 1 V and
       jitter of 2 ns in a file and on a Link, both bounds met exactly
     - fixed: each case stops with a message naming the key, the edge or the bound, and the
       command exits 1 without a traceback (tests/test_model.py). Carried whole, the 436 ps
       edges of tests/cases/params_slow.json give a noiseless eye 2.3 mV higher than cut at
       400 ps (model, SGN 1, magnitude 0).
   * - R4-12
     - W_SCAN accepts values up to 65,535, for which step 3 cannot finish within the largest
       T_STEP3.
     - moderate
     - A bound on W_SCAN, with a status bit for writes out of range.
     - logic bench: writes of 4097, 65535 and 0 are refused with RANGE and 4096 is taken
       (scan_settings_range); the loop bench checks the same
     - fixed: W_SCAN takes 1 to 4096 words (13 bits). Step 3 measures at most 2,430 points, so at
       4096 words a point, a 200-clock sideband round trip (127 measured) and the largest W_FLUSH
       it ends within 12.6 million core clocks, under the largest T_STEP3 (16,777,215), when
       every request is acknowledged at its first try (doc/registers.md).

The round found the rest of what it checked sound. The pair, latch, resets and first inverters
match side for side in W, L and junctions. The threshold after a one and after a zero agree within
0.03 mV at slow. The reduced netlist keeps every capacitor and every finger on XP, XN, OP and ON.
Every sample calibrates, and the residual is measured at the code the RTL chose. Reset, the gray
FIFO, the time-outs and both CAL_FAIL ends hold, with no latch and a clean lint. The model's eye is
right.

Fifth round
-----------

This round was held on the landed tree after the fourth round's repairs. It read the new and changed
cells (clk_split, clk_rx, rx_slicer's driven SR latch), the benches, the receive logic, the flow's
constraints and the generated documents, ran the handoff bench and three slow decks again on copies,
timed the flow's database again in OpenSTA and read every bench's run folder of a ``.ci/run`` on a
clean clone. It found the slicer rows, the splitter, the driven latch and its keepers, the shielded
bridges and the CK clearance sound.

The analog findings' figures come from ``signoff run signoff/huixt.toml`` on the tree of commit
fa6f956 (extracted slicer; every bench of the configuration once at each corner, the lane on its
own block runs), from ``signoff sim`` of the handoff and rxfront benches on the same tree, and from
``make trim-sweep`` at typ and fast on the same tree. The fixes of R5-3, R5-5, R5-6 and R5-13 (the
receive logic) were built on later commits, with the figures in their rows below. The fixes of R5-7,
R5-9, R5-10 and R5-14 (CI cost, two benches and the documents) are not in this tree yet; each has
its row in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 27 7 22 17 22

   * - id
     - failing case
     - severity
     - fix
     - covered by
     - state
   * - R5-1
     - The blocks bench changed each slicer's trim 50 ps after the other slicer's CK edge, inside
       its 47 ps aperture. VREF dipped 10.7 to 13.0 mV at the codes where many unit groups switch,
       and the trim table stepped from -22.8 to +25.9 mV at typ. Training picked trims 8 / 15 at
       typ and slow where the slicer bench calibrates 17 / 17, so the lane ran slicer 0 about 15 to
       17 mV off centre.
     - major
     - Trim codes paired as in the trim sweep, each code read on a settled decision, both
       slicers' reads of code 16 before the resolve decisions; the lane deck's operating point
       mended in the deck (gmin stepping before source stepping).
     - blocks bench at each corner (table, trained trims); ``make trim-sweep``; lane bench on the
       trained codes (rows prbs_typ, prbs_corners)
     - open: every table monotonic, trims trained 17 / 17 at every corner, as the slicer bench's
       calibration of the nominal slicer, and the lane error-free on them (128 bits a corner). The
       tables lie within 0.33 / 0.23 mV of the sweep on codes 0 to 16 but up to 1.80 / 1.22 mV on
       codes 17 to 31 (typ / fast) against 1 mV, and the sweep did not converge at slow on this
       drawing (pending blocks_trim_table).
   * - R5-2
     - The lane's sampling instants were its clock crossings without the slicer's aperture, so the
       gap to the model's instants read 50 to 70 ps.
     - moderate
     - The lane adds each slicer's measured aperture (from its own block runs) to its clock
       crossings before it reads the eye and writes the agreement record.
     - lane bench: instants, and lane less model, printed at each corner (instant_gap_ps)
     - open: lane less model -17.8 / -21.6 ps at typ, -9.2 / -11.5 ps at slow, -0.1 / +2.9 ps at
       fast (slicer 0 / 1), against 5 ps (pending model_sampling_instant).
   * - R5-4
     - VREF at a one's sampling instant sat 13.6 / 12.1 / 13.5 mV above a zero's in the lane,
       already 60 ps before the clock edge: IN and G1 coupled into the VREF trunks (G1 to VREF
       4.5 fF, IN to VREF 1.5 fF a slicer), through an off CAL gate whose gate sat on a weak
       inverter. The clock run's 0011 pattern fitted the twin slicers' kicks with opposite signs.
     - major
     - A calibration T-switch (G1 meets only its grounded middle node), G1 and G2 risers
       shielded, IN and G1 trunks 1.9 um clear of every VREF trunk, a 1 / 2 um CAL inverter;
       rx_vref's capacitor at 7 um a side to keep the 20 ns settling. The blocks bench's clock run
       carries PRBS7 and fits the kick of the decision before apart from the bit sampled.
     - lane bench: row lane_vref_data (<= 3 mV at every corner); handoff bench; blocks bench's
       kicks; rxfront bench's settling
     - fixed: 2.39 / 2.08 / 2.37 mV in the lane (worse slicer), 1.62 / 1.62 / 1.61 mV in the
       handoff bench. Kicks -0.49 / -0.42, -0.35 / -0.46, -0.51 / -0.39 mV (one sign), follow 1.17 /
       1.01 / 1.17 mV, VREF band 3.7 / 3.2 / 3.8 mV. VREF settles in 16.9 / 19.7 / 14.8 ns. DRC
       clean and LVS match (huixt_slicer, SIGNOFF PASS), 4518 um2.
   * - R5-8
     - benches/lane.py waited up to 1,200 s for the blocks bench's run folder of the same
       sign-off run, and signoff starts the lanes first; the blocks bench cost 373 to 423 CPU s a
       corner.
     - major
     - The lane bench runs its own block runs and trains its own codes on them; the blocks bench
       made cheaper.
     - lane bench: codes printed beside the blocks bench's; blocks bench CPU (total_cpu_s)
     - open: the lane runs alone and trains the same codes as the blocks bench at every corner
       (Vref 48 / 48 / 47, trims 17 / 17, SGN 1, MAG 10 / 1 / 0). The blocks bench took 280 / 246 /
       279 CPU s (330 / 296 / 332 in the ``.ci/run`` of commit dddb2f7) against 180 after three
       recorded attempts (pending blocks_runtime).
   * - R5-11
     - The aggressor line sources kept 48 ps edges at every corner while the driver gives 52 /
       66 / 40 ps, so FEXT was drawn about 20 % short at fast.
     - moderate
     - The sources ramp over the lane's own TX run's 10-90 % edges divided by 0.8, at each corner.
     - lane bench: the ramps printed at each corner
     - fixed: 63.0 / 60.1, 82.7 / 78.5 and 51.5 / 49.0 ps, 0-100 %, rise / fall.
   * - R5-12
     - The handoff figures predated the driven latch, and the bench used a stiff VREF, no channel
       and trim 16.
     - moderate
     - The handoff bench drives PRBS7 over the lane's victim line into rx_vref at the trained
       code, both drawn slicers at trim 17. A lane row holds rx_des's DOUT delay after WCLK at or
       above 0 ps, for the receive logic's timing of din from the WCLK pin.
     - handoff bench at each corner; lane bench: row lane_dout_delay
     - fixed: set-up / hold 976 / 231 ps at typ, 867 / 332 ps at slow, 1068 / 163 ps at fast
       (>= 60 ps), 0 errors in 96 bits each. DOUT changes at least 100.1 / 144.7 / 67.0 ps after
       WCLK.
   * - R5-15
     - The lane's clocks carry data-dependent jitter (CKP's period 9 / 23 / 26 ps peak to peak,
       the slicers' spacing 16 to 20 ps) while the model assumes 2 ps rms of random jitter alone.
     - moderate
     - The lane prints both spreads at each corner; the model carries a dual-Dirac term (dj_pp),
       and the README states why its signed figures take none and what the lane's spread costs.
     - lane bench: ckp_period_pp_ps, ckn_period_pp_ps, spacing_pp_ps; tests/test_model.py (the
       dual Dirac on an analytic pulse)
     - fixed as stated: CKP period 8.4 / 28.1 / 23.7 ps, CKN 30.1 / 10.4 / 30.3 ps, spacing 19.7 /
       13.7 / 19.7 ps peak to peak. With each corner's larger instant spread (18.0 / 16.1 /
       17.7 ps) as a dual Dirac the model's 1e-12 eye narrows by 0.028 / 0.025 / 0.028 UI and its
       sampling margin by 0.014 / 0.013 / 0.014 UI; every row holds (README).
   * - R5-3
     - MIN_SIDE (8 steps) assumed the 0.15 UI placement budget, while the placement at slow
       already takes 0.155 UI, so a lane that meets every row could end in NO_EYE.
     - major
     - MIN_SIDE's default is 5 steps (0.078 UI), which accepts placements up to 0.197 UI; the
       placement budget stays, listed unmet with its figures.
     - logic bench: min_side_placed_late, min_side_two_steps_past; blocks bench at ss_cold
       (``benches/crossed.py blocks --at ss_cold``)
     - fixed: a 0.55 UI error-free window placed 0.196 UI late (the placement measured at ss,
       1.14 V, -40 C, slicer 1, model from block runs on the extracted slicer, commit a5cede3)
       trains to READY with a margin of 5 steps; two steps later (0.227 UI) the scan stops on
       NO_EYE (0x44) with 3. The budget of 0.15 UI stays unmet (pending sampling_placement:
       0.155 UI at slow, 0.196 UI at ss, 1.14 V, -40 C).
   * - R5-5
     - din's hold was timed from the word clock's tree rather than the WCLK pin edge that
       launches it.
     - major
     - din is timed from the wclk pin with a minimum input delay of 0, and hold repair on
       huixt_rx aims 0.15 ns, so it pads din; a lane row holds rx_des's DOUT delay after WCLK at or
       above 0.
     - flow bench: row flow_din_hold (>= 0.1 ns at slow and fast); lane bench: row lane_dout_delay
     - fixed: din's hold from the pin 0.636 / 0.640 ns at slow and 0.208 / 0.206 ns at fast
       (typical / scaled RC; ``signoff sim`` of the flow bench on commit b90e762). DOUT changes at
       least 100.1 / 144.7 / 67.0 ps after WCLK (R5-12).
   * - R5-6
     - A dropped payload word raised nothing on any port and rx_valid ran on over the gap.
     - major
     - OVERFLOW and FIFO raise ``error``, and either holds rx_valid low until the sequence
       restarts.
     - loop bench (held RX core clock, tests/test_rtl.py); logic bench: STICKY 0 in all bits at
       every READY
     - fixed: after the held clock ``error`` is 1 and rx_valid stays low for 100 core clocks and
       after STICKY is cleared, then READY and 140 payload words in order after a restart; every
       bring-up of the logic bench ends with STICKY 0 (0 failures in 39 cases, 2 listed misses).
   * - R5-13
     - T_ACK accepted values that always end in a SIDEBAND error; no SDC stated clock
       uncertainty; huixt_tx's gearbox tolerance of clk_word against clk was written nowhere; no
       case reset either end in pass 2; registers.md's statement on later codes' windows was
       wrong.
     - moderate
     - Both ends refuse T_ACK under 64 (one ACK frame and the synchronisers); both SDCs set clock uncertainty (0.1 ns setup, 0.05 ns hold; 0.3 / 0.25 ns
       between clk and clk_word, a 0.2 ns skew budget at the pins) and the datasheet states the
       gearbox's tolerance of clk_word against clk from the flow's figures;
       a case resets each end in pass 2; registers.md corrected.
     - loop bench (ACK waits, T_ACK range at both ends); logic bench: scan_settings_range,
       resets_in_pass2; flow bench: gearbox setup and hold slacks (huixt/flowreport.py, tests/test_flow_report.py); datasheet
     - fixed: the loop bench's longest ACK wait is 59 (RX end) and 58 (TX end) core clocks
       against 64; both pass-2 resets (TX end at code 1, phase +30; RX end at code 1, phase +31)
       end in READY with payload in order. The gearbox takes clk_word up to 0.336 ns after clk and 2.207 ns before it
       (worst hold slack 0.086 ns and setup slack 1.907 ns with the uncertainty added back; flow
       bench on commit b90e762).
   * - R5-7
     - ``.ci/run`` costs about 330 to 350 CPU minutes and 62 minutes on 8 cores, against 180 and
       30; on 2 cores it would pass the 120-minute cap.
     - major
     - The benches at the budgets of the plan (lane deck, slicer, clock and crosstalk benches).
     - ``.ci/run``: CPU minutes by bench
     - open: the receive logic keeps the winning code's window alone (huixt_rx 1,289 to 936 flops
       and 7,656 to 6,170 cells, Yosys); the ``.ci/run`` of commit a029280 took 19:13 on 8 cores
       and 113.4 CPU minutes, the flow 13.2 and the logic benches 3.9 of them (doc/design-notes.md,
       CI cost). The slicer, blocks and xtalk benches still miss their budgets there (pending
       slicer_bench, blocks_runtime, xtalk_runtime).
   * - R5-9, R5-10
     - The clkrx rows are met with a bench source (CKN's rising edge 41 % slower than CKP's in
       the lane at typ, against 30 %); the slicer bench holds its input still while in the lane the
       next bit swings it 280 ps after the edge.
     - moderate
     - The clock lane's own transmitter in the clkrx bench; the next bit in the slicer bench.
     - clkrx bench; slicer bench
     - not built yet: pending clkrx_lane_transmitter, slicer_next_bit.
   * - R5-14
     - Documents that overstate what was run or what signoff reads, and stale figures.
     - moderate
     - The documents corrected.
     - reading of the documents against the run folders
     - not built yet: pending documents_r5_14.

Minor findings
--------------

Two smaller findings of the first round were folded into the plan.

- rx_term spreads from 44.6 to 56.2 ohm over corners, so its budget reads 44 to 57 ohm. The
  driver's rppd moves the same way and the swing holds. rx_term measures 50.0 / 55.8 / 44.9 ohm
  (rxfront bench, DC at 0.3 V).
- The energy per bit is integrated over the compared bits only, because over every simulated bit
  it would read 31 % high. The lane bench integrates both supplies over the compared bits' time
  at the near-end pad, with the clock lane shared by 16 (lane bench, figures above).
