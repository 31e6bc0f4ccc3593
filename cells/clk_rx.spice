* clk_rx: forwarded-clock receiver, one clock to the bus of 16 lanes' phase splitters

.subckt clk_rx IN CK VDD VSS
* ---- stage 1: AC-coupled, self-biased inverter
* XRF carries no mean current, so A settles at stage 1's own switching point and B keeps
* 50 % duty. The tilt on A over a half period is alike on both edges and moves no duty.
XCC IN A cap_cmim w=58u l=58u      ; 5.0 pF: ~8 x the stage-1 input (300 um of gate at 2.0 fF/um, tables/delay.txt), so A keeps ~90 % of the line swing
XRF B A VSS rppd w=6u l=9.9u b=0  ; 0.44 kohm (429 ohm body + 2 x 6 ohm heads): tau 2.2 ns with XCC; 6 um wide for the 1.8 mA peak ((B - A) up to 0.8 V): 0.3 mA/um, as rx_term
XN1 B A VSS VSS sg13_lv_nmos w=100u l=0.13u ng=20 as=20.5p ad=19p ps=118.2u pd=107.6u     ; drives B (~0.7 pF: stage 2 and its own drains) from a +-0.21 V input; its speed sets most of the delay drift
XP1 B A VDD VDD sg13_lv_pmos w=200u l=0.13u ng=20 as=41p ad=38p ps=228.2u pd=207.6u       ; Wp/Wn 2: switching point 0.51 VDD at every corner (B duty ~50 %)
* ---- stage 2: inverter to the clock bus
XN2 CK B VSS VSS sg13_lv_nmos w=100u l=0.13u ng=20 as=20.5p ad=19p ps=118.2u pd=107.6u    ; bus ~1.3 pF (16 splitter inputs of ~68 fF, 0.19 pF of route and taps) at fan-out ~1.9; 80 or 140 um moved the drift by under 2 ps
XP2 CK B VDD VDD sg13_lv_pmos w=250u l=0.13u ng=25 as=49p ad=49p ps=269.8u pd=269.8u ; Wp/Wn 2.5: at Wp/Wn 2 the switching point sat low at ss, -40 C. 25 fingers of 10 um: at 12.5 um fingers the operating point at tt, 1.14 V, -40 C ran into NaN
* ---- estimated wire loads (0.2 fF/um of route)
XWIN IN VSS cparasitic c=4f     ; pad strap to XCC, ~20 um
XWA A VSS cparasitic c=6f       ; XCC / XRF / stage-1 gates, ~30 um
XWB B VSS cparasitic c=10f      ; stage-1 drains to stage-2 gates, ~50 um
XWCK CK VSS cparasitic c=4f     ; to the cell edge, ~20 um (the bus is in the lane and clk_fanout15)
.ends clk_rx
