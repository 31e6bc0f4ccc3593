* rx_slicer: PMOS-input StrongARM slicer with offset trim and SR latch

.subckt rx_slicer IN VREF CK CAL T0 T1 T2 T3 T4 Q QB VDD VSS
* ---- clocked tail and input pair
* PMOS inputs because the line swings 0 to 0.57 V and VREF sits at 0.25 to 0.35 V.
XMT TAIL CK VDD VDD sg13_lv_pmos w=12u l=0.13u ng=4 as=3.18p ad=2.28p ps=20.12u pd=13.52u  ; tail: 1.5 x the input width so TAIL reaches ~1.1 V in ~40 ps; Ron*W 2.6 kohm*um (tables/ron.txt) -> ~220 ohm
XM1 XP G1 TAIL VDD sg13_lv_pmos w=8u l=0.13u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u  ; data input: 8 um x 0.13 um, sigma(dVT) 2.2 mV/sqrt(1.04 um^2) = 2.2 mV per device (kit mismatch)
XM2 XN G2 TAIL VDD sg13_lv_pmos w=8u l=0.13u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u  ; reference input, equal to M1
* ---- cross-coupled latch and reset
XM3 OP ON XP VDD sg13_lv_pmos w=3u l=0.13u ng=2 as=1.02p ad=1.02p ps=7.36u pd=7.36u  ; latch PMOS: 2 x the latch NMOS, about equal strength at the trip point; drawn as two 1.5 um fingers (ABBA with M4), ps/pd of two islands
XM4 ON OP XN VDD sg13_lv_pmos w=3u l=0.13u ng=2 as=1.02p ad=1.02p ps=7.36u pd=7.36u  ; latch PMOS, equal to M3
XM5 OP ON VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=2 as=0.51p ad=0.51p ps=4.36u pd=4.36u  ; latch NMOS: larger only loads OP/ON (self-loaded, regeneration time set by summed overdrive); drawn as two 0.75 um fingers (ABBA with M6)
XM6 ON OP VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=2 as=0.51p ad=0.51p ps=4.36u pd=4.36u  ; latch NMOS, equal to M5
XMR1 OP CK VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; output reset: Ron*W 0.95 kohm*um (tables/ron.txt) -> 2 kohm, clears ~20 fF in < 100 ps of the 625 ps reset
XMR2 ON CK VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; output reset, equal to MR1
XMR3 XP CK VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; XP reset to VSS: no memory of the last decision (an XP/XN equaliser alone left 8 mV, design note "slicer memory")
XMR4 XN CK VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; XN reset, equal to MR3
* ---- calibration select: CAL = 0 passes IN to G1, CAL = 1 passes VREF; G2 gets VREF through an
*      equal, always-on gate so both input gates see the same source impedance and kick-back
XMCI_N CALB CAL VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  ; CAL inverter, static: minimum-ish
XMCI_P CALB CAL VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u  ; CAL inverter PMOS
XMTG1N IN CALB G1 VSS sg13_lv_nmos w=12u l=0.13u ng=4 as=3.18p ad=2.28p ps=20.12u pd=13.52u  ; IN pass NMOS: ~100 ohm, so the pair's kick-back (G1 +150 mV at 1 um) dies before the decision; its mismatch was up to 20 mV of CAL-to-data offset at 1 um
XMTG1P IN CAL G1 VDD sg13_lv_pmos w=12u l=0.13u ng=4 as=3.18p ad=2.28p ps=20.12u pd=13.52u  ; IN pass PMOS (helps only above ~0.5 V), as MTG1N
XMTG2N VREF CAL G1 VSS sg13_lv_nmos w=12u l=0.13u ng=4 as=3.18p ad=2.28p ps=20.12u pd=13.52u  ; CAL: VREF onto G1, as MTG1N
XMTG2P VREF CALB G1 VDD sg13_lv_pmos w=12u l=0.13u ng=4 as=3.18p ad=2.28p ps=20.12u pd=13.52u  ; CAL: VREF onto G1
XMTG3N VREF VDD G2 VSS sg13_lv_nmos w=12u l=0.13u ng=4 as=3.18p ad=2.28p ps=20.12u pd=13.52u  ; VREF onto G2, always on: matches MTG1N
XMTG3P VREF VSS G2 VDD sg13_lv_pmos w=12u l=0.13u ng=4 as=3.18p ad=2.28p ps=20.12u pd=13.52u  ; matches MTG1P
XMTG4N VREF VSS G2 VSS sg13_lv_nmos w=12u l=0.13u ng=4 as=3.18p ad=2.28p ps=20.12u pd=13.52u  ; off: matches the off MTG2N load on G1
XMTG4P VREF VDD G2 VDD sg13_lv_pmos w=12u l=0.13u ng=4 as=3.18p ad=2.28p ps=20.12u pd=13.52u  ; off: matches the off MTG2P load on G1
* ---- trim DAC: sign-magnitude from the offset-binary code, no major-carry swap.
*      T4 = 1 (codes 16..31): units on XN (VREF side) for T3..T0 = 1: threshold -(code - 16) steps.
*      T4 = 0 (codes 0..15): units on XP (IN side) for T3..T0 = 0, plus one extra unit:
*      threshold +(15 - T3..T0 + 1) = +(16 - code) steps.
*      Every unit has its source on TAIL and its drain on XP or XN at every code (constant
*      capacitance there); its gate GPx/GNx is passed VREF by a transmission gate when on and
*      pulled to VDD when off, so an off unit stays off even when XP/XN rise above VREF + |VT|
*      (design note "trim floating nodes"). XP units are longer (0.15/0.28 um against
*      0.15/0.20 um on XN) because M1's gm is lower where IN sits above VREF.
*      Enables: EPx = NOR(T4, Tx), DPx its complement;
*      DNx = NAND(T4, Tx), ENx its complement. Static logic: minimum-ish; gate switches 0.3 um per unit.
XMTI4N TB4 T4 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  ; T4 complement
XMTI4P TB4 T4 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
* bit 0: 1 unit(s) a side
XMGP0PA MGP0M T4 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u  ; EP0 = NOR(T4, T0)
XMGP0PB EP0 T0 MGP0M VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMGP0NA EP0 T4 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMGP0NB EP0 T0 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMIP0N DP0 EP0 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  ; DP0 = OR(T4, T0)
XMIP0P DP0 EP0 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMGN0PA DN0 T4 VDD VDD sg13_lv_pmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u  ; DN0 = NAND(T4, T0)
XMGN0PB DN0 T0 VDD VDD sg13_lv_pmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u
XMGN0NA DN0 T4 MGN0M VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMGN0NB MGN0M T0 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMIN0N EN0 DN0 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  ; EN0 = AND(T4, T0)
XMIN0P EN0 DN0 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMTGP0N VREF EP0 GP0 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  ; passes VREF to the unit gates when on
XMTGP0P VREF DP0 GP0 VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMPUP0 GP0 EP0 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  ; holds the unit gates at VDD when off
XMUP0 XP GP0 TAIL VDD sg13_lv_pmos w=0.15u l=0.28u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u  ; 1 unit(s) on XP
XMTGN0N VREF EN0 GN0 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  ; passes VREF to the unit gates when on
XMTGN0P VREF DN0 GN0 VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMPUN0 GN0 EN0 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  ; holds the unit gates at VDD when off
XMUN0 XN GN0 TAIL VDD sg13_lv_pmos w=0.15u l=0.2u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u  ; 1 unit(s) on XN
* bit 1: 2 unit(s) a side
XMGP1PA MGP1M T4 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u  ; EP1 = NOR(T4, T1)
XMGP1PB EP1 T1 MGP1M VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMGP1NA EP1 T4 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMGP1NB EP1 T1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMIP1N DP1 EP1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  ; DP1 = OR(T4, T1)
XMIP1P DP1 EP1 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMGN1PA DN1 T4 VDD VDD sg13_lv_pmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u  ; DN1 = NAND(T4, T1)
XMGN1PB DN1 T1 VDD VDD sg13_lv_pmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u
XMGN1NA DN1 T4 MGN1M VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMGN1NB MGN1M T1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMIN1N EN1 DN1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  ; EN1 = AND(T4, T1)
XMIN1P EN1 DN1 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMTGP1N VREF EP1 GP1 VSS sg13_lv_nmos w=0.6u l=0.13u ng=2 as=0.204p ad=0.114p ps=2.56u pd=1.36u  ; passes VREF to the unit gates when on
XMTGP1P VREF DP1 GP1 VDD sg13_lv_pmos w=0.6u l=0.13u ng=2 as=0.204p ad=0.114p ps=2.56u pd=1.36u
XMPUP1 GP1 EP1 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=2 as=0.204p ad=0.114p ps=2.56u pd=1.36u  ; holds the unit gates at VDD when off
XMUP1 XP GP1 TAIL VDD sg13_lv_pmos w=0.3u l=0.28u ng=2 as=0.102p ad=0.057p ps=1.96u pd=1.06u  ; 2 unit(s) on XP
XMTGN1N VREF EN1 GN1 VSS sg13_lv_nmos w=0.6u l=0.13u ng=2 as=0.204p ad=0.114p ps=2.56u pd=1.36u  ; passes VREF to the unit gates when on
XMTGN1P VREF DN1 GN1 VDD sg13_lv_pmos w=0.6u l=0.13u ng=2 as=0.204p ad=0.114p ps=2.56u pd=1.36u
XMPUN1 GN1 EN1 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=2 as=0.204p ad=0.114p ps=2.56u pd=1.36u  ; holds the unit gates at VDD when off
XMUN1 XN GN1 TAIL VDD sg13_lv_pmos w=0.3u l=0.2u ng=2 as=0.102p ad=0.057p ps=1.96u pd=1.06u  ; 2 unit(s) on XN
* bit 2: 4 unit(s) a side
XMGP2PA MGP2M T4 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u  ; EP2 = NOR(T4, T2)
XMGP2PB EP2 T2 MGP2M VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMGP2NA EP2 T4 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMGP2NB EP2 T2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMIP2N DP2 EP2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  ; DP2 = OR(T4, T2)
XMIP2P DP2 EP2 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMGN2PA DN2 T4 VDD VDD sg13_lv_pmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u  ; DN2 = NAND(T4, T2)
XMGN2PB DN2 T2 VDD VDD sg13_lv_pmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u
XMGN2NA DN2 T4 MGN2M VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMGN2NB MGN2M T2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMIN2N EN2 DN2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  ; EN2 = AND(T4, T2)
XMIN2P EN2 DN2 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMTGP2N VREF EP2 GP2 VSS sg13_lv_nmos w=1.2u l=0.13u ng=4 as=0.318p ad=0.228p ps=3.92u pd=2.72u  ; passes VREF to the unit gates when on
XMTGP2P VREF DP2 GP2 VDD sg13_lv_pmos w=1.2u l=0.13u ng=4 as=0.318p ad=0.228p ps=3.92u pd=2.72u
XMPUP2 GP2 EP2 VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=4 as=0.318p ad=0.228p ps=3.92u pd=2.72u  ; holds the unit gates at VDD when off
XMUP2 XP GP2 TAIL VDD sg13_lv_pmos w=0.6u l=0.28u ng=4 as=0.159p ad=0.114p ps=3.02u pd=2.12u  ; 4 unit(s) on XP
XMTGN2N VREF EN2 GN2 VSS sg13_lv_nmos w=1.2u l=0.13u ng=4 as=0.318p ad=0.228p ps=3.92u pd=2.72u  ; passes VREF to the unit gates when on
XMTGN2P VREF DN2 GN2 VDD sg13_lv_pmos w=1.2u l=0.13u ng=4 as=0.318p ad=0.228p ps=3.92u pd=2.72u
XMPUN2 GN2 EN2 VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=4 as=0.318p ad=0.228p ps=3.92u pd=2.72u  ; holds the unit gates at VDD when off
XMUN2 XN GN2 TAIL VDD sg13_lv_pmos w=0.6u l=0.2u ng=4 as=0.159p ad=0.114p ps=3.02u pd=2.12u  ; 4 unit(s) on XN
* bit 3: 8 unit(s) a side
XMGP3PA MGP3M T4 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u  ; EP3 = NOR(T4, T3)
XMGP3PB EP3 T3 MGP3M VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMGP3NA EP3 T4 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMGP3NB EP3 T3 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMIP3N DP3 EP3 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  ; DP3 = OR(T4, T3)
XMIP3P DP3 EP3 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMGN3PA DN3 T4 VDD VDD sg13_lv_pmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u  ; DN3 = NAND(T4, T3)
XMGN3PB DN3 T3 VDD VDD sg13_lv_pmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u
XMGN3NA DN3 T4 MGN3M VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMGN3NB MGN3M T3 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMIN3N EN3 DN3 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  ; EN3 = AND(T4, T3)
XMIN3P EN3 DN3 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMTGP3N VREF EP3 GP3 VSS sg13_lv_nmos w=2.4u l=0.13u ng=8 as=0.546p ad=0.456p ps=6.64u pd=5.44u  ; passes VREF to the unit gates when on
XMTGP3P VREF DP3 GP3 VDD sg13_lv_pmos w=2.4u l=0.13u ng=8 as=0.546p ad=0.456p ps=6.64u pd=5.44u
XMPUP3 GP3 EP3 VDD VDD sg13_lv_pmos w=2.4u l=0.13u ng=8 as=0.546p ad=0.456p ps=6.64u pd=5.44u  ; holds the unit gates at VDD when off
XMUP3 XP GP3 TAIL VDD sg13_lv_pmos w=1.2u l=0.28u ng=8 as=0.273p ad=0.228p ps=5.14u pd=4.24u  ; 8 unit(s) on XP
XMTGN3N VREF EN3 GN3 VSS sg13_lv_nmos w=2.4u l=0.13u ng=8 as=0.546p ad=0.456p ps=6.64u pd=5.44u  ; passes VREF to the unit gates when on
XMTGN3P VREF DN3 GN3 VDD sg13_lv_pmos w=2.4u l=0.13u ng=8 as=0.546p ad=0.456p ps=6.64u pd=5.44u
XMPUN3 GN3 EN3 VDD VDD sg13_lv_pmos w=2.4u l=0.13u ng=8 as=0.546p ad=0.456p ps=6.64u pd=5.44u  ; holds the unit gates at VDD when off
XMUN3 XN GN3 TAIL VDD sg13_lv_pmos w=1.2u l=0.2u ng=8 as=0.273p ad=0.228p ps=5.14u pd=4.24u  ; 8 unit(s) on XN
* extra XP unit (on for T4 = 0: code 15 = +1 step) and the XN dummy (always off)
XMTGPEN VREF TB4 GPE VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  ; passes VREF to the unit gates when on
XMTGPEP VREF T4 GPE VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMPUPE GPE TB4 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  ; holds the unit gates at VDD when off
XMUPE XP GPE TAIL VDD sg13_lv_pmos w=0.15u l=0.28u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u  ; extra unit on XP
XMUND XN VDD TAIL VDD sg13_lv_pmos w=0.15u l=0.2u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u  ; dummy unit, gate on VDD: XN carries 16 unit drains like XP
* ---- output buffers: first inverter's threshold (~0.6 V) above the OP/ON common-mode bump
XBI1N_ON ONB ON VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; 1 um: small load on ON
XBI1P_ON ONB ON VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; 1 um: the least load on ON; threshold ~0.55 V still clears the ~0.45 V common-mode bump (loser output peaks 0.41-0.51 V, its buffer stays below 0.06 V at every corner)
XBI2N_ON SS ONB VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; x2: drives the NOR input (3 um NMOS + 4 um PMOS)
XBI2P_ON SS ONB VDD VDD sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; x2
XBI1N_OP OPB OP VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; as XBI1N_ON
XBI1P_OP OPB OP VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; as XBI1P_ON
XBI2N_OP RR OPB VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; as XBI2N_ON
XBI2P_OP RR OPB VDD VDD sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; as XBI2P_ON
* ---- NOR SR latch: QB = NOR(SS, Q), Q = NOR(RR, QB); SS = ON buffered (IN > VREF sets Q)
XNQB_NA QB SS VSS VSS sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u  ; set pull-down: strong, the first valid output edge
XNQB_NB QB Q VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; hold pull-down: weak, small load on Q
XNQB_PA QBM Q VDD VDD sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u  ; series pull-up, 2 x 2 um fingers
XNQB_PB QB SS QBM VDD sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u  ; series pull-up
XNQ_NA Q RR VSS VSS sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u  ; reset pull-down, as XNQB_NA
XNQ_NB Q QB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; hold pull-down, as XNQB_NB
XNQ_PA QM QB VDD VDD sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u  ; series pull-up, as XNQB_PA
XNQ_PB Q RR QM VDD sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u  ; series pull-up, as XNQB_PB
* ---- estimated wire loads (0.2 fF/um of route, 1 fF at least)
XW_TAIL TAIL VSS cparasitic c=2f   ; tail strap across the pair and the trim cells, ~10 um
XW_XP XP VSS cparasitic c=1.5f     ; ~7 um
XW_XN XN VSS cparasitic c=1.5f     ; ~7 um, mirrors XP
XW_OP OP VSS cparasitic c=2f       ; ~10 um, latch cross-over
XW_ON ON VSS cparasitic c=2f       ; ~10 um, mirrors OP
XW_G1 G1 VSS cparasitic c=1f       ; local
XW_G2 G2 VSS cparasitic c=1f       ; local, mirrors G1
XW_ONB ONB VSS cparasitic c=1f     ; local
XW_OPB OPB VSS cparasitic c=1f     ; local
XW_SS SS VSS cparasitic c=1f       ; local
XW_RR RR VSS cparasitic c=1f       ; local
XW_Q Q VSS cparasitic c=3f         ; ~15 um to the cell edge
XW_QB QB VSS cparasitic c=3f       ; ~15 um to the cell edge
XW_QM QM VSS cparasitic c=1f       ; local
XW_QBM QBM VSS cparasitic c=1f     ; local
XW_EP0 EP0 VSS cparasitic c=1f       ; local
XW_DP0 DP0 VSS cparasitic c=1f       ; local
XW_DN0 DN0 VSS cparasitic c=1f       ; local
XW_EN0 EN0 VSS cparasitic c=1f       ; local
XW_GP0 GP0 VSS cparasitic c=1f       ; local
XW_GN0 GN0 VSS cparasitic c=1f       ; local
XW_MGP0M MGP0M VSS cparasitic c=1f       ; local
XW_MGN0M MGN0M VSS cparasitic c=1f       ; local
XW_EP1 EP1 VSS cparasitic c=1f       ; local
XW_DP1 DP1 VSS cparasitic c=1f       ; local
XW_DN1 DN1 VSS cparasitic c=1f       ; local
XW_EN1 EN1 VSS cparasitic c=1f       ; local
XW_GP1 GP1 VSS cparasitic c=1f       ; local
XW_GN1 GN1 VSS cparasitic c=1f       ; local
XW_MGP1M MGP1M VSS cparasitic c=1f       ; local
XW_MGN1M MGN1M VSS cparasitic c=1f       ; local
XW_EP2 EP2 VSS cparasitic c=1f       ; local
XW_DP2 DP2 VSS cparasitic c=1f       ; local
XW_DN2 DN2 VSS cparasitic c=1f       ; local
XW_EN2 EN2 VSS cparasitic c=1f       ; local
XW_GP2 GP2 VSS cparasitic c=1f       ; local
XW_GN2 GN2 VSS cparasitic c=1f       ; local
XW_MGP2M MGP2M VSS cparasitic c=1f       ; local
XW_MGN2M MGN2M VSS cparasitic c=1f       ; local
XW_EP3 EP3 VSS cparasitic c=1f       ; local
XW_DP3 DP3 VSS cparasitic c=1f       ; local
XW_DN3 DN3 VSS cparasitic c=1f       ; local
XW_EN3 EN3 VSS cparasitic c=1f       ; local
XW_GP3 GP3 VSS cparasitic c=1f       ; local
XW_GN3 GN3 VSS cparasitic c=1f       ; local
XW_MGP3M MGP3M VSS cparasitic c=1f       ; local
XW_MGN3M MGN3M VSS cparasitic c=1f       ; local
XW_GPE GPE VSS cparasitic c=1f       ; local
XW_TB4 TB4 VSS cparasitic c=1f       ; local
XW_CALB CALB VSS cparasitic c=1f   ; local
XW_CK CK VSS cparasitic c=3f       ; CK spine inside the cell, ~15 um
XW_IN IN VSS cparasitic c=1f       ; local
XW_VREF VREF VSS cparasitic c=2f   ; VREF strap to the trim gates, ~10 um
.ends rx_slicer
