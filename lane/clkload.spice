* clk_fanout15: the clock load of the bus's 15 other lanes on one clk_rx (Huixt, IHP SG13G2).
*
* One clk_rx clocks the 16 lanes of a bus (the energy row charges each lane 1/16 of the clock
* lane). The lane deck instantiates this lane's slicers and rx_des on CKP/CKN itself; this
* subcircuit adds, on each phase, the clock pins of the 15 other lanes as the gates of the same
* kit devices, with the same neighbours on their other terminals (each device below copies one
* that a clock pin drives, m=15), and the bus wire.
*
* Per lane and phase (CKP: slicer 0 and rx_des's CKP pin; CKN: slicer 1 and rx_des's CKN pin):
*   rx_slicer CK: tail PMOS 16 um (source VDD), four resets (OP, ON, XP, XN to VSS),
*                 1.5 um NMOS each, 14 fF of CK wiring in the drawn slicer (extracted,
*                 signoff extract; cells/rx_slicer.spice, layout/rx_slicer.py)
*   rx_des CKP or CKN: one inverter 0.6 / 1.0 um driving the 2.0 / 3.2 um clock driver
*                 (about 10 fF) and 1 fF of wire, 2 fF of pin wire (cells/rx_des.spice)
* The tail PMOS's drain (TAIL) and the resets' drains (OP, ON, XP, XN) move during a decision; here
* they sit on the rail. With its drain on VDD a 12 um copy of the tail draws more charge than the
* real tail, whose drain falls when it turns off: one lane's real pins take 33.6 fC per edge at
* typ, 15 lanes of 12 um copies 15 x 41.7 fC (benches/clkrx.py load deck). The copy is narrowed
* to 6.8 um (1.55 fC per um of tail, measured), which brought 1/15 of this load to the real pins'
* charge; the drawn slicer's 16 um tail keeps that ratio (9.1 um). benches/clkrx.py prints the
* comparison at each corner
* (clkload_err_pct); keep it within +-10 % when the slicer or rx_des changes.
*
* Bus wire: 16 lanes at 40 um pitch, 0.64 mm of clock route per phase at about 0.2 fF/um:
* 128 fF per phase, lumped (a 2 um top-metal route is a few ohm end to end, so its RC is
* well under 1 ps against the 0.6 pF it drives).
.subckt clk_fanout15 CKP CKN VDD VSS
* ---- CKP: slicer 0 CK pins of 15 lanes
XPT_P VDD CKP VDD VDD sg13_lv_pmos w=9.1u l=0.13u ng=4 m=15 as=1.0p ad=1.5p ps=5.55u pd=8.33u ; slicer tail PMOS (XMT, 16 um), 15 lanes: narrowed to 9.1 um, see header
XNR_P VSS CKP VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 m=60 as=0.29p ad=0.57p ps=3.38u pd=4.76u  ; slicer resets XMR1..XMR4, 4 x 15 lanes
* ---- CKP: rx_des CKP pin inverters of 15 lanes
XNI_P OP_P CKP VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 m=15 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; rx_des CP1, n side
XPI_P OP_P CKP VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=15 as=0.34p ad=0.34p ps=2.68u pd=2.68u     ; rx_des CP1, p side
XWO_P OP_P VSS cparasitic c=165f  ; 15 x (CP2 input ~10 fF + 1 fF wire)
* ---- CKN: slicer 1 CK pins of 15 lanes
XPT_N VDD CKN VDD VDD sg13_lv_pmos w=9.1u l=0.13u ng=4 m=15 as=1.0p ad=1.5p ps=5.55u pd=8.33u ; slicer tail PMOS (XMT, 16 um), 15 lanes: narrowed to 9.1 um, see header
XNR_N VSS CKN VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 m=60 as=0.29p ad=0.57p ps=3.38u pd=4.76u  ; slicer resets XMR1..XMR4, 4 x 15 lanes
* ---- CKN: rx_des CKN pin inverters of 15 lanes
XNI_N OP_N CKN VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 m=15 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; rx_des CN1, n side
XPI_N OP_N CKN VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=15 as=0.34p ad=0.34p ps=2.68u pd=2.68u     ; rx_des CN1, p side
XWO_N OP_N VSS cparasitic c=165f  ; 15 x (CN2 input ~10 fF + 1 fF wire)
* ---- pin wires inside the 15 lanes and the bus route
XWS_P CKP VSS cparasitic c=240f   ; 15 x (14 fF drawn slicer CK wiring + 2 fF rx_des pin wire)
XWS_N CKN VSS cparasitic c=240f   ; 15 x (14 fF drawn slicer CK wiring + 2 fF rx_des pin wire)
XWB_P CKP VSS cparasitic c=128f   ; bus route, 16 x 40 um = 640 um at 0.2 fF/um
XWB_N CKN VSS cparasitic c=128f   ; bus route, 16 x 40 um = 640 um at 0.2 fF/um
.ends clk_fanout15
