* rx_slicer: PMOS-input StrongARM slicer with offset trim and driven SR latch

.subckt rx_slicer IN VREF CK CAL T0 T1 T2 T3 T4 Q QB VDD VSS
* ---- clocked tail and input pair
* PMOS inputs because the line swings 0 to 0.57 V and VREF sits at 0.25 to 0.35 V.
XMT TAIL CK VDD VDD sg13_lv_pmos w=24u l=0.13u ng=6 as=2.64p ad=3.52p ps=14.64u pd=19.52u  ; tail: six 4 um fingers, VDD in the middle; 24 um (16 before the driven latch) for the current that charges the drawn XP/XN and OP/ON: slow resolve on Q 575 -> 548 ps in a trial with the drawn wiring; its gate replaces about the CK wiring the redrawn trunks saved (14.9 -> 7.9 fF)
XM1 XP G1 TAIL VDD sg13_lv_pmos w=10u l=0.13u ng=4 as=1.9p ad=1.9p ps=6.52u pd=6.52u  ; data input: four 2.5 um fingers, AABBAABB with M2 (drains shared by two fingers); 10 um (8 in the first cut) with the 16 um tail; 16 um cut the trim reach and slowed VREF's settling
XM2 XN G2 TAIL VDD sg13_lv_pmos w=10u l=0.13u ng=4 as=1.9p ad=1.9p ps=6.52u pd=6.52u  ; reference input, equal to M1
* ---- cross-coupled latch and reset
XM3 OP ON XP VDD sg13_lv_pmos w=8u l=0.13u ng=2 as=1.52p ad=1.52p ps=8.76u pd=8.76u  ; latch PMOS: two 4 um fingers, ABAB with M4; 2x the first cut: its current charges OP's ~18 fF of drawn wiring (slow resolve 568 -> 502 ps on the extracted slicer with M5/M6, BI1 and the NOR)
XM4 ON OP XN VDD sg13_lv_pmos w=8u l=0.13u ng=2 as=1.52p ad=1.52p ps=8.76u pd=8.76u  ; latch PMOS, equal to M3
XM5 OP ON VSS VSS sg13_lv_nmos w=6u l=0.13u ng=2 as=0.96p ad=0.96p ps=6.64u pd=6.64u  ; latch NMOS: two 3 um fingers, ABAB with M6; 6 um pulls the losing output down early enough that it peaks near 0.52 V at slow, below the first inverter's threshold (3 um let it reach 0.55 V and near-threshold decisions fired both buffers)
XM6 ON OP VSS VSS sg13_lv_nmos w=6u l=0.13u ng=2 as=0.96p ad=0.96p ps=6.64u pd=6.64u  ; latch NMOS, equal to M5
XMR1 OP CK VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.29p ad=0.57p ps=3.38u pd=4.76u  ; output reset: one 1.5 um finger beside MR3 in its own island; Ron ~630 ohm clears OP in well under the 625 ps reset
XMR2 ON CK VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.29p ad=0.57p ps=3.38u pd=4.76u  ; output reset, equal to MR1
XMR3 XP CK VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.57p ad=0.29p ps=4.76u pd=3.38u  ; XP reset to VSS, sized for the drawn XP (~45 fF with devices): 0.5 um left memory of the last decision (design note 'rx_slicer layout')
XMR4 XN CK VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.57p ad=0.29p ps=4.76u pd=3.38u  ; XN reset, equal to MR3
* ---- calibration select: CAL = 0 passes IN to G1, CAL = 1 passes VREF through a T-switch whose
*      middle node VC is held at VSS in data mode, so G1 and VREF never sit across one off gate;
*      G2 gets VREF through an equal, always-on gate so both input gates see the same source
*      impedance and kick-back, and carries an off dummy equal to G1's
XMCI_N CALB CAL VSS VSS sg13_lv_nmos w=1u l=0.13u ng=2 as=0.17p ad=0.34p ps=2.36u pd=4.36u  ; CAL inverter: two 0.5 um fingers; CALB drives ~70 fF of pass gates, which IN's edges kick through MTG1N's channel (0.3 um let CALB settle in ~200 ps)
XMCI_P CALB CAL VDD VDD sg13_lv_pmos w=2u l=0.13u ng=4 as=0.34p ad=0.51p ps=4.36u pd=6.54u  ; CAL inverter PMOS: four 0.5 um fingers, 2x the NMOS
XMTG1N IN CALB G1 VSS sg13_lv_nmos w=12u l=0.13u ng=4 as=3.18p ad=2.28p ps=20.12u pd=13.52u  ; IN pass NMOS: ~100 ohm, so the pair's kick-back (G1 +150 mV at 1 um) dies before the decision; its mismatch was up to 20 mV of CAL-to-data offset at 1 um
XMTG1P IN CAL G1 VDD sg13_lv_pmos w=12u l=0.13u ng=4 as=3.18p ad=2.28p ps=20.12u pd=13.52u  ; IN pass PMOS (helps only above ~0.5 V), as MTG1N
XMTG2N VC CAL G1 VSS sg13_lv_nmos w=24u l=0.13u ng=8 as=4.56p ad=4.56p ps=27.04u pd=27.04u  ; CAL: T-switch, G1 side; two 24 um gates in series match MTG1's ~100 ohm (two of 12 um calibrated 6.5 mV off at slow)
XMTG2P VC CALB G1 VDD sg13_lv_pmos w=24u l=0.13u ng=8 as=4.56p ad=4.56p ps=27.04u pd=27.04u
XMTG5N VREF CAL VC VSS sg13_lv_nmos w=24u l=0.13u ng=8 as=4.56p ad=4.56p ps=27.04u pd=27.04u  ; CAL: T-switch, VREF side, as MTG2N; VREF's junctions here equal those of the former off gate and G2's off dummy together
XMTG5P VREF CALB VC VDD sg13_lv_pmos w=24u l=0.13u ng=8 as=4.56p ad=4.56p ps=27.04u pd=27.04u
XMSH VC CALB VSS VSS sg13_lv_nmos w=2u l=0.13u ng=4 as=0.34p ad=0.51p ps=4.36u pd=6.54u  ; holds VC at VSS in data mode: ~0.3 kohm against VC's ~50 fF, so G1's kick through the off gate dies in ~15 ps
XMTG3N VREF VDD G2 VSS sg13_lv_nmos w=12u l=0.13u ng=4 as=3.18p ad=2.28p ps=20.12u pd=13.52u  ; VREF onto G2, always on: matches MTG1N
XMTG3P VREF VSS G2 VDD sg13_lv_pmos w=12u l=0.13u ng=4 as=3.18p ad=2.28p ps=20.12u pd=13.52u  ; matches MTG1P
XMTG4N VSS VSS G2 VSS sg13_lv_nmos w=24u l=0.13u ng=8 as=4.56p ad=4.56p ps=27.04u pd=27.04u  ; off: matches the off MTG2N load on G1, its far side on VSS as VC
XMTG4P VDD VDD G2 VDD sg13_lv_pmos w=24u l=0.13u ng=8 as=4.56p ad=4.56p ps=27.04u pd=27.04u  ; off: matches MTG2P
* ---- trim DAC: sign-magnitude from the offset-binary code, no major-carry swap.
*      T4 = 1 (codes 16..31): units on XN (VREF side) for T3..T0 = 1: threshold -(code - 16) steps.
*      T4 = 0 (codes 0..15): units on XP (IN side) for T3..T0 = 0, plus one extra unit:
*      threshold +(15 - T3..T0 + 1) = +(16 - code) steps.
*      Every unit has its source on TAIL and its drain on XP or XN at every code (constant
*      capacitance there); its gate GPx/GNx is passed VREF by a transmission gate when on and
*      pulled to VDD when off, so an off unit stays off even when XP/XN rise above VREF + |VT|
*      (design note "trim floating nodes"). XP units are longer (0.19/0.28 um against
*      0.19/0.20 um on XN) because M1's gm is lower where IN sits above VREF; 0.19 um wide
*      (0.15 in the first cut) with the 10 um input pair.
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
XMUP0 XP GP0 TAIL VDD sg13_lv_pmos w=0.19u l=0.28u ng=1 as=0.11p ad=0.11p ps=1.5u pd=1.5u  ; 1 unit(s) on XP
XMTGN0N VREF EN0 GN0 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  ; passes VREF to the unit gates when on
XMTGN0P VREF DN0 GN0 VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMPUN0 GN0 EN0 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  ; holds the unit gates at VDD when off
XMUN0 XN GN0 TAIL VDD sg13_lv_pmos w=0.19u l=0.2u ng=1 as=0.11p ad=0.11p ps=1.5u pd=1.5u  ; 1 unit(s) on XN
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
XMUP1 XP GP1 TAIL VDD sg13_lv_pmos w=0.38u l=0.28u ng=2 as=0.22p ad=0.11p ps=3u pd=1.5u  ; 2 unit(s) on XP
XMTGN1N VREF EN1 GN1 VSS sg13_lv_nmos w=0.6u l=0.13u ng=2 as=0.204p ad=0.114p ps=2.56u pd=1.36u  ; passes VREF to the unit gates when on
XMTGN1P VREF DN1 GN1 VDD sg13_lv_pmos w=0.6u l=0.13u ng=2 as=0.204p ad=0.114p ps=2.56u pd=1.36u
XMPUN1 GN1 EN1 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=2 as=0.204p ad=0.114p ps=2.56u pd=1.36u  ; holds the unit gates at VDD when off
XMUN1 XN GN1 TAIL VDD sg13_lv_pmos w=0.38u l=0.2u ng=2 as=0.22p ad=0.11p ps=3u pd=1.5u  ; 2 unit(s) on XN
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
XMUP2 XP GP2 TAIL VDD sg13_lv_pmos w=0.76u l=0.28u ng=4 as=0.33p ad=0.22p ps=4.5u pd=3u  ; 4 unit(s) on XP
XMTGN2N VREF EN2 GN2 VSS sg13_lv_nmos w=1.2u l=0.13u ng=4 as=0.318p ad=0.228p ps=3.92u pd=2.72u  ; passes VREF to the unit gates when on
XMTGN2P VREF DN2 GN2 VDD sg13_lv_pmos w=1.2u l=0.13u ng=4 as=0.318p ad=0.228p ps=3.92u pd=2.72u
XMPUN2 GN2 EN2 VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=4 as=0.318p ad=0.228p ps=3.92u pd=2.72u  ; holds the unit gates at VDD when off
XMUN2 XN GN2 TAIL VDD sg13_lv_pmos w=0.76u l=0.2u ng=4 as=0.33p ad=0.22p ps=4.5u pd=3u  ; 4 unit(s) on XN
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
XMUP3 XP GP3 TAIL VDD sg13_lv_pmos w=1.52u l=0.28u ng=8 as=0.55p ad=0.44p ps=7.5u pd=6u  ; 8 unit(s) on XP
XMTGN3N VREF EN3 GN3 VSS sg13_lv_nmos w=2.4u l=0.13u ng=8 as=0.546p ad=0.456p ps=6.64u pd=5.44u  ; passes VREF to the unit gates when on
XMTGN3P VREF DN3 GN3 VDD sg13_lv_pmos w=2.4u l=0.13u ng=8 as=0.546p ad=0.456p ps=6.64u pd=5.44u
XMPUN3 GN3 EN3 VDD VDD sg13_lv_pmos w=2.4u l=0.13u ng=8 as=0.546p ad=0.456p ps=6.64u pd=5.44u  ; holds the unit gates at VDD when off
XMUN3 XN GN3 TAIL VDD sg13_lv_pmos w=1.52u l=0.2u ng=8 as=0.55p ad=0.44p ps=7.5u pd=6u  ; 8 unit(s) on XN
* extra XP unit (on for T4 = 0: code 15 = +1 step) and the XN dummy (always off)
XMTGPEN VREF TB4 GPE VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  ; passes VREF to the unit gates when on
XMTGPEP VREF T4 GPE VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMPUPE GPE TB4 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  ; holds the unit gates at VDD when off
XMUPE XP GPE TAIL VDD sg13_lv_pmos w=0.19u l=0.28u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u  ; extra unit on XP
XMUND XN VDD TAIL VDD sg13_lv_pmos w=0.19u l=0.2u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u  ; dummy unit, gate on VDD: XN carries 16 unit drains like XP
* ---- output buffers: first inverter's threshold above the losing output's plateau near the trip point
XBI1N_ON ONB ON VSS VSS sg13_lv_nmos w=3u l=0.13u ng=1 as=0.57p ad=0.57p ps=6.38u pd=6.38u  ; 3 um against a 4 um PMOS: threshold 0.55 / 0.59 / 0.62 V at slow / typ / fast, 14 to 17 mV above 3 / 3 um, which left the losing output only 14 to 23 mV under it (2.5 / 5 um gave 11 mV more and cost 19 ps at slow)
XBI1P_ON ONB ON VDD VDD sg13_lv_pmos w=4u l=0.13u ng=2 as=0.76p ad=0.38p ps=4.76u pd=2.38u  ; two 2 um fingers; drives ONB's wiring, SS's inverter and Q's pull-up
XBI2N_ON SS ONB VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.38p ad=0.38p ps=4.38u pd=4.38u  ; drives only QB's pull-down (3 um) and SS's wiring
XBI2P_ON SS ONB VDD VDD sg13_lv_pmos w=4u l=0.13u ng=2 as=0.76p ad=0.38p ps=4.76u pd=2.38u  ; 2x the NMOS
XBI1N_OP OPB OP VSS VSS sg13_lv_nmos w=3u l=0.13u ng=1 as=0.57p ad=0.57p ps=6.38u pd=6.38u  ; as XBI1N_ON
XBI1P_OP OPB OP VDD VDD sg13_lv_pmos w=4u l=0.13u ng=2 as=0.76p ad=0.38p ps=4.76u pd=2.38u  ; as XBI1P_ON
XBI2N_OP RR OPB VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.38p ad=0.38p ps=4.38u pd=4.38u  ; as XBI2N_ON
XBI2P_OP RR OPB VDD VDD sg13_lv_pmos w=4u l=0.13u ng=2 as=0.76p ad=0.38p ps=4.76u pd=2.38u  ; as XBI2P_ON
* ---- driven SR latch: Q = 1 for IN > VREF (ON wins, ONB falls, SS rises). Each output is pulled
*      up by the first inverter of the opposite decision node and down by the second inverter of its
*      own, so both of Q's edges are one gate after a first inverter or two; a small cross-coupled
*      pair holds Q and QB through the reset, when all four drivers are off.
XDQ_P Q ONB VDD VDD sg13_lv_pmos w=6u l=0.13u ng=2 as=1.14p ad=0.57p ps=6.76u pd=3.38u  ; Q pull-up on a set: Q carries ~30 fF (11 fF of drawn wiring, rx_des's input and its 8 fF route)
XDQ_N Q RR VSS VSS sg13_lv_nmos w=3u l=0.13u ng=1 as=0.57p ad=0.57p ps=6.38u pd=6.38u  ; Q pull-down on a reset, half the PMOS
XDQB_P QB OPB VDD VDD sg13_lv_pmos w=6u l=0.13u ng=2 as=1.14p ad=0.57p ps=6.76u pd=3.38u  ; as XDQ_P, gated by OP's first inverter
XDQB_N QB SS VSS VSS sg13_lv_nmos w=3u l=0.13u ng=1 as=0.57p ad=0.57p ps=6.38u pd=6.38u  ; as XDQ_N
XKQ_N Q QB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; keeper: a sixth of the driver it fights; it also settles a runt that a decision ending in the reset leaves (0.3 / 0.5 um long left Q at 0.89 V 0.5 ns on, slow, mismatch sample 13), and helps Q past mid-supply (6 ps less at slow)
XKQ_P Q QB VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; keeper PMOS, 2x the NMOS
XKQB_N QB Q VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; as XKQ_N
XKQB_P QB Q VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; as XKQ_P
.ends rx_slicer
