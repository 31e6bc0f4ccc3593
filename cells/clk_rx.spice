* clk_rx: forwarded-clock receiver of the Huixt lane (IHP SG13G2, sg13_lv devices).
*
* Ports (docs/interfaces.md): IN CKP CKN VDD VSS
*   IN  the forwarded 800 MHz clock behind io_pad and rx_term (50 ohm to VSS): about 0.05 .. 0.50 V
*       through the channel (2 dB at 800 MHz), centred near 0.28 V, far below a CMOS threshold.
*   CKP in phase with IN (rail to rail), CKN its complement (B through the gate: within about
*       50 mV of each rail, which the feedback resistor's current costs B). Each drives this lane's slicer
*       (25 fF CK pin), rx_des (about 4 fF) and lane/clkload.spice's clk_fanout15 (15 more lanes
*       and 0.64 mm of bus wire): about 0.6 pF per phase.
*
* Two stages (design review DR2):
*   Stage 1: AC coupling through XCC into the inverter N1/P1, self-biased at its own switching
*     point by the rppd feedback resistor XRF from B to A. In steady state the mean current in XRF
*     is zero, so mean(B) equals the bias of A; with the inverter's switching point at VDD/2 the
*     bias settles at VDD/2 and B has 50 % duty. Wp/Wn = 2 puts the switching point at 0.509 VDD
*     (typ) / 0.506 VDD (slow) / 0.514 VDD (fast) in a DC sweep of the inverter.
*   Stage 2: N2/P2 inverts B into CKP; the always-on transmission gate NT/PT passes B to CKN with
*     an RC delay matched to the inverter's delay, so CKP and CKN cross within the skew budget.
*   Coupling time constant tau = R(XRF) * C(XCC) = 0.44 kohm * 5.06 pF = 2.2 ns at typ
*   (0.49 kohm * 5.56 pF = 2.7 ns at slow, wcs and 125 C; 0.39 kohm * 4.55 pF = 1.8 ns at fast;
*   from a DC and an ac run of the two parts): <= 5 ns, so the bias settles well inside the
*   lane's 40 settling bits (25 ns); benches/clkrx.py measures settle_ns. The tilt it puts on A over a
*   half period is symmetric on both edges, so it moves no duty.
*
* Measured by benches/clkrx.py (bench clock 50 ohm, 60 ps edges, io_pad, channel/chan1.spice,
*   io_pad, rx_term; loads as above; figures over the last 4 of 24 periods, schematic with wire
*   loads), on the rx_slicer, io_pad and rx_term netlists present when these figures were taken;
*   rerun `make rxclk-corners` after a change to any of them.
*                         typ      slow     fast     budget (architecture)
*   duty error, worst     -0.52 %  -0.93 %  -0.12 %  <= 2 %     (CKN; CKP within 0.12 %)
*   skew CKP rise/fall    -4.1/+3.5 -5.9/+6.2 -2.1/0.0 ps  <= 10 ps (CKN edge minus CKP edge)
*   delay IN -> CKP       85.8     129.3    52.2 ps  drift 77 ps: over the 40 ps budget, see below
*   settle (duty to 1 %)  3.9      4.0      2.6 ns   within the 25 ns of settling bits
*   energy per period     4.09     3.27     5.84 pJ  (3.3 mW at typ; 0.13 pJ/bit of a lane at 1/16)
*   IN swing              418      407      427 mV
*   Delay drift: stage 1 switches on the line's +-0.21 V around its threshold, so its drive, and
*   B's edges, move with the corner more than a full-swing gate's; a full-swing FO4 inverter alone
*   moves 46 ps from fast to slow (tables/delay.txt: 50 ps fast, 96 ps slow). In the design runs
*   (a lumped 0.6 pF load), doubling every device and XCC took the drift from 84 to 74 ps at
*   1.7 x the energy, and these sizes on 0.3 pF still drifted about 65 ps: no sizing tried came
*   near 40 ps.
*
* Sizing numbers: inverter input capacitance 2.0 fF per um of total gate width, drain junction
*   0.35 fF/um, Ron*W nmos 0.66 kohm*um, pmos 2.07 kohm*um at typ (tables/README.md, tables/ron.txt,
*   tables/delay.txt).
.subckt clk_rx IN CKP CKN VDD VSS
* ---- stage 1: AC-coupled, self-biased inverter
XCC IN A cap_cmim w=58u l=58u      ; 5.0 pF: ~8 x the stage-1 input (300 um of gate at 2.0 fF/um, tables/delay.txt), so A keeps ~90 % of the line swing
XRF B A VSS rppd w=6u l=9.9u b=0  ; 0.44 kohm (429 ohm body + 2 x 6 ohm heads): tau 2.2 ns with XCC; 6 um wide for the 1.8 mA peak ((B - A) up to 0.8 V): 0.3 mA/um, as rx_term
XN1 B A VSS VSS sg13_lv_nmos w=100u l=0.13u ng=20 as=20.5p ad=19p ps=118.2u pd=107.6u     ; drives B (~1.3 pF: CKN 0.6 pF through NT/PT, stage 2 0.5 pF, own drains) from a +-0.21 V input; smaller sizes left more delay drift
XP1 B A VDD VDD sg13_lv_pmos w=200u l=0.13u ng=20 as=41p ad=38p ps=228.2u pd=207.6u       ; Wp/Wn 2: switching point 0.51 VDD at every corner (B duty ~50 %)
* ---- stage 2: inverter to CKP, matched transmission gate to CKN
XN2 CKP B VSS VSS sg13_lv_nmos w=60u l=0.13u ng=12 as=12.9p ad=11.4p ps=75.16u pd=64.56u   ; 0.6 pF load: Ron 11 ohm (0.66 kohm*um / 60 um), fan-out ~1.5 from its 0.36 pF input
XP2 CKP B VDD VDD sg13_lv_pmos w=120u l=0.13u ng=12 as=25.8p ad=22.8p ps=145.2u pd=124.6u ; Wp/Wn 2: CKP rising as fast as falling, so both CKP/CKN edge pairs match
XNT CKN VDD B VSS sg13_lv_nmos w=30u l=0.13u ng=6 as=7.2p ad=5.7p ps=42.88u pd=32.28u     ; always-on gate, n side: its width sets the CKN edges against CKP's; 30 um centres the skew of both edge pairs (26..33 um swept)
XPT CKN VSS B VDD sg13_lv_pmos w=33u l=0.13u ng=6 as=7.92p ad=6.27p ps=46.88u pd=35.28u    ; always-on gate, p side: carries CKN's upper swing; 63 ohm at the rail (n side 22 ohm), ~10x at mid-rail (tables/ron.txt): its RC into 0.6 pF matches stage 2
* ---- estimated wire loads (0.2 fF/um of route)
XWIN IN VSS cparasitic c=4f     ; pad strap to XCC, ~20 um
XWA A VSS cparasitic c=6f       ; XCC / XRF / stage-1 gates, ~30 um
XWB B VSS cparasitic c=12f      ; stage-1 drains to stage-2 gates and NT/PT, ~60 um
XWP CKP VSS cparasitic c=4f     ; to the cell edge, ~20 um (the bus is in the lane and clk_fanout15)
XWN CKN VSS cparasitic c=4f     ; to the cell edge, ~20 um
.ends clk_rx
