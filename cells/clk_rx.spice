* clk_rx: forwarded-clock receiver with CKP/CKN outputs

.subckt clk_rx IN CKP CKN VDD VSS
* ---- stage 1: AC-coupled, self-biased inverter
* XRF carries no mean current, so A settles at stage 1's own switching point and B keeps
* 50 % duty. The tilt on A over a half period is alike on both edges and moves no duty.
XCC IN A cap_cmim w=58u l=58u      ; 5.0 pF: ~8 x the stage-1 input (300 um of gate at 2.0 fF/um, tables/delay.txt), so A keeps ~90 % of the line swing
XRF B A VSS rppd w=6u l=9.9u b=0  ; 0.44 kohm (429 ohm body + 2 x 6 ohm heads): tau 2.2 ns with XCC; 6 um wide for the 1.8 mA peak ((B - A) up to 0.8 V): 0.3 mA/um, as rx_term
XN1 B A VSS VSS sg13_lv_nmos w=100u l=0.13u ng=20 as=20.5p ad=19p ps=118.2u pd=107.6u     ; drives B (~1.3 pF: CKN 0.6 pF through NT/PT, stage 2 0.5 pF, own drains) from a +-0.21 V input; smaller sizes left more delay drift
XP1 B A VDD VDD sg13_lv_pmos w=200u l=0.13u ng=20 as=41p ad=38p ps=228.2u pd=207.6u       ; Wp/Wn 2: switching point 0.51 VDD at every corner (B duty ~50 %)
* ---- stage 2: inverter to CKP, matched transmission gate to CKN
XN2 CKP B VSS VSS sg13_lv_nmos w=60u l=0.13u ng=12 as=12.9p ad=11.4p ps=75.16u pd=64.56u   ; 0.6 pF load: Ron 11 ohm (0.66 kohm*um / 60 um), fan-out ~1.5 from its 0.42 pF input
XP2 CKP B VDD VDD sg13_lv_pmos w=150u l=0.13u ng=15 as=30p ad=30p ps=166u pd=166u ; Wp/Wn 2.5: at Wp/Wn 2 the switching point sat low at ss, -40 C, and CKN rose 15 ps after CKP fell. 15 fingers of 10 um: at 12 of 12.5 um the operating point at tt, 1.14 V, -40 C ran into NaN
XNT CKN VDD B VSS sg13_lv_nmos w=35u l=0.13u ng=7 as=8.4p ad=6.65p ps=50.0u pd=37.6u     ; always-on gate, n side: its width sets the CKN edges against CKP's; 35 um centres the skew of both edge pairs with the drawn slicers' clock load (30 um: +10.2 ps at slow; 40 um: -11.8 ps)
XPT CKN VSS B VDD sg13_lv_pmos w=46u l=0.13u ng=7 as=11.0p ad=8.7p ps=64.6u pd=48.6u     ; always-on gate, p side: carries CKN's upper swing; 52 ohm at the rail, ~10x at mid-rail (tables/ron.txt). 46 um, 1.3 x the n side as before (40 um at 30 um n side): at ss, 1.14 V, -40 C both gate devices are barely on at mid-rail
* ---- estimated wire loads (0.2 fF/um of route)
XWIN IN VSS cparasitic c=4f     ; pad strap to XCC, ~20 um
XWA A VSS cparasitic c=6f       ; XCC / XRF / stage-1 gates, ~30 um
XWB B VSS cparasitic c=12f      ; stage-1 drains to stage-2 gates and NT/PT, ~60 um
XWP CKP VSS cparasitic c=4f     ; to the cell edge, ~20 um (the bus is in the lane and clk_fanout15)
XWN CKN VSS cparasitic c=4f     ; to the cell edge, ~20 um
.ends clk_rx
