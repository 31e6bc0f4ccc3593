* rx_vref: 7-bit rppd R-2R reference with an rppd range divider

.subckt rx_vref C0 C1 C2 C3 C4 C5 C6 VREF VDD VSS
* VREF = VDD * (0.018 + 0.0046 * code). The R-2R ladder's MSB node is VREF itself, and RB and RC
* scale its 0 to 127/128 VDD into the range, which leaves the binary weights alone. At 1.26 V the
* mean step is 5.80 mV, so the largest may exceed it by only 3 %. Every ladder resistor is the same
* unit, and the switches are so wide (under 0.2 % of a leg) that their on-resistance can only lower
* the carry steps, never raise them.

* ---- code buffers: the switches need the true code, so each bit is inverted twice
XB0N cb0 C0 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; static, drives one switch pair (~100 fF of gate) in about 0.3 ns: small, light on the code line
XB0P cb0 C0 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u    ; static
XB1N cb1 C1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XB1P cb1 C1 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XB2N cb2 C2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XB2P cb2 C2 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XB3N cb3 C3 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XB3P cb3 C3 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XB4N cb4 C4 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XB4P cb4 C4 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XB5N cb5 C5 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XB5P cb5 C5 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XB6N cb6 C6 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XB6P cb6 C6 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* ---- leg switches
XS0N d0 cb0 VSS VSS sg13_lv_nmos w=24u l=0.13u ng=6 as=5.76p ad=4.56p ps=34.88u pd=26.28u         ; 27 ohm on (655 ohm*um, tables/ron.txt): 0.17 % of a leg
XS0P d0 cb0 VDD VDD sg13_lv_pmos w=72u l=0.13u ng=12 as=15.48p ad=13.68p ps=89.16u pd=76.56u      ; 29 ohm on (2067 ohm*um): about the NMOS's, so a leg's resistance hardly follows its bit
XS1N d1 cb1 VSS VSS sg13_lv_nmos w=24u l=0.13u ng=6 as=5.76p ad=4.56p ps=34.88u pd=26.28u
XS1P d1 cb1 VDD VDD sg13_lv_pmos w=72u l=0.13u ng=12 as=15.48p ad=13.68p ps=89.16u pd=76.56u
XS2N d2 cb2 VSS VSS sg13_lv_nmos w=24u l=0.13u ng=6 as=5.76p ad=4.56p ps=34.88u pd=26.28u
XS2P d2 cb2 VDD VDD sg13_lv_pmos w=72u l=0.13u ng=12 as=15.48p ad=13.68p ps=89.16u pd=76.56u
XS3N d3 cb3 VSS VSS sg13_lv_nmos w=24u l=0.13u ng=6 as=5.76p ad=4.56p ps=34.88u pd=26.28u
XS3P d3 cb3 VDD VDD sg13_lv_pmos w=72u l=0.13u ng=12 as=15.48p ad=13.68p ps=89.16u pd=76.56u
XS4N d4 cb4 VSS VSS sg13_lv_nmos w=24u l=0.13u ng=6 as=5.76p ad=4.56p ps=34.88u pd=26.28u
XS4P d4 cb4 VDD VDD sg13_lv_pmos w=72u l=0.13u ng=12 as=15.48p ad=13.68p ps=89.16u pd=76.56u
XS5N d5 cb5 VSS VSS sg13_lv_nmos w=24u l=0.13u ng=6 as=5.76p ad=4.56p ps=34.88u pd=26.28u
XS5P d5 cb5 VDD VDD sg13_lv_pmos w=72u l=0.13u ng=12 as=15.48p ad=13.68p ps=89.16u pd=76.56u
XS6N d6 cb6 VSS VSS sg13_lv_nmos w=24u l=0.13u ng=6 as=5.76p ad=4.56p ps=34.88u pd=26.28u
XS6P d6 cb6 VDD VDD sg13_lv_pmos w=72u l=0.13u ng=12 as=15.48p ad=13.68p ps=89.16u pd=76.56u
XSTN dt VDD VSS VSS sg13_lv_nmos w=24u l=0.13u ng=6 as=5.76p ad=4.56p ps=34.88u pd=26.28u         ; always on: the termination leg gets the same switch as a leg at 0

* ---- legs: two units each
XRL0A d0 m0 VSS rppd w=1u l=30.7u b=0  ; unit, 8.0 kohm (7.93 kohm body + 2 x 35 ohm heads): the ladder's mean 0.14 mW at 1.2 V holds the 0.1 pJ/bit budget
XRL0B m0 n0 VSS rppd w=1u l=30.7u b=0  ; unit
XRL1A d1 m1 VSS rppd w=1u l=30.7u b=0
XRL1B m1 n1 VSS rppd w=1u l=30.7u b=0
XRL2A d2 m2 VSS rppd w=1u l=30.7u b=0
XRL2B m2 n2 VSS rppd w=1u l=30.7u b=0
XRL3A d3 m3 VSS rppd w=1u l=30.7u b=0
XRL3B m3 n3 VSS rppd w=1u l=30.7u b=0
XRL4A d4 m4 VSS rppd w=1u l=30.7u b=0
XRL4B m4 n4 VSS rppd w=1u l=30.7u b=0
XRL5A d5 m5 VSS rppd w=1u l=30.7u b=0
XRL5B m5 n5 VSS rppd w=1u l=30.7u b=0
XRL6A d6 m6 VSS rppd w=1u l=30.7u b=0
XRL6B m6 VREF VSS rppd w=1u l=30.7u b=0
XRTA dt mt VSS rppd w=1u l=30.7u b=0   ; termination, as a leg
XRTB mt n0 VSS rppd w=1u l=30.7u b=0

* ---- series resistors
XRS1 n0 n1 VSS rppd w=1u l=30.7u b=0   ; unit
XRS2 n1 n2 VSS rppd w=1u l=30.7u b=0
XRS3 n2 n3 VSS rppd w=1u l=30.7u b=0
XRS4 n3 n4 VSS rppd w=1u l=30.7u b=0
XRS5 n4 n5 VSS rppd w=1u l=30.7u b=0
XRS6 n5 VREF VSS rppd w=1u l=30.7u b=0

* ---- range divider
XRB VREF VSS VSS rppd w=1u l=46.3u b=0    ; 12.03 kohm, 1.50 x the ladder's 8.0 kohm: gain 0.59 of the ladder
XRC VDD VREF VSS rppd w=0.5u l=510.5u b=0 ; 262 kohm: offset 0.018 VDD; narrow and long, since its 140 ohm of heads only moves the offset

* ---- decoupling
XCD VREF VSS cap_cmim w=7u l=7u  ; 0.074 pF: with the two drawn slicers' VREF wiring (2 x 126 fF, extracted) and their calibration T-switches' G2 dummies the node settles a full-scale step to half a step in 19.7 ns at slow (10 um a side: 22.2 ns); more capacitance would take less kick-back but miss that

* ---- wire loads
XWB0 cb0 VSS cparasitic c=2f   ; buffer -> switch gates, ~10 um
XWB1 cb1 VSS cparasitic c=2f
XWB2 cb2 VSS cparasitic c=2f
XWB3 cb3 VSS cparasitic c=2f
XWB4 cb4 VSS cparasitic c=2f
XWB5 cb5 VSS cparasitic c=2f
XWB6 cb6 VSS cparasitic c=2f
XWD0 d0 VSS cparasitic c=1f    ; switch -> leg, local
XWD1 d1 VSS cparasitic c=1f
XWD2 d2 VSS cparasitic c=1f
XWD3 d3 VSS cparasitic c=1f
XWD4 d4 VSS cparasitic c=1f
XWD5 d5 VSS cparasitic c=1f
XWD6 d6 VSS cparasitic c=1f
XWDT dt VSS cparasitic c=1f
XWM0 m0 VSS cparasitic c=1f    ; leg midpoint, local
XWM1 m1 VSS cparasitic c=1f
XWM2 m2 VSS cparasitic c=1f
XWM3 m3 VSS cparasitic c=1f
XWM4 m4 VSS cparasitic c=1f
XWM5 m5 VSS cparasitic c=1f
XWM6 m6 VSS cparasitic c=1f
XWMT mt VSS cparasitic c=1f
XWN0 n0 VSS cparasitic c=2f    ; ladder node, ~10 um between resistor ends
XWN1 n1 VSS cparasitic c=2f
XWN2 n2 VSS cparasitic c=2f
XWN3 n3 VSS cparasitic c=2f
XWN4 n4 VSS cparasitic c=2f
XWN5 n5 VSS cparasitic c=2f
XWVREF VREF VSS cparasitic c=4f  ; ladder, divider and capacitor, ~20 um
.ends rx_vref
