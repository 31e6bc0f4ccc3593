* tx_driver: SST main segment and crosstalk segment

.subckt tx_driver GM GPL0 GPL1 GPL2 GPL3 GNL0 GNL1 GNL2 GNL3 GPR0 GPR1 GPR2 GPR3 GNR0 GNR1 GNR2 GNR3 PAD VDD VSS
* ---- main segment: 50 ohm at the pad = ~6 ohm switch + ~42 ohm rppd + io_pad strap 1.0 ohm ----
* The switch share is held near 6 ohm so that its corner spread plus the short rppd's +-5 %
* stays inside +-12 %.
XMP nm GM VDD VDD sg13_lv_pmos w=330u l=0.13u ng=66 as=64.2p ad=62.7p ps=365.68u pd=355.08u  ; Ron = 1988/330 = 6.0 ohm at typ: ~12 % of the 50 ohm
XMN nm GM VSS VSS sg13_lv_nmos w=105u l=0.13u ng=21 as=20.7p ad=20.7p ps=118.28u pd=118.28u  ; Ron = 739/105 = 7.0 ohm at typ and small VDS; sized with the PMOS for equal up and down impedance at VDD/2
XRM1 nm PAD VSS rppd w=4.7u l=0.5u b=0  ; one stripe 4.7u x 0.5u: (130+70 ohm*um)/4.7um = 42.5 ohm; l at the 0.5u minimum keeps the head share at 35 % (spread +-5 %); 12 mA peak = 2.55 mA/um
XCGM GM VSS cparasitic c=24f  ; gate bus along 90 fingers, ~120 um
XCNM nm VSS cparasitic c=14f  ; drain strap to the resistor, ~70 um
XCPAD PAD VSS cparasitic c=12f ; output bus from both segments to the pad, ~60 um
* ---- crosstalk half L: leg i = 2^i units of (PMOS 9.5u, NMOS 3.5u, rppd 0.5u x 3.1u) ----
XPL0 nl0 GPL0 VDD VDD sg13_lv_pmos w=9.5u l=0.13u ng=2 as=3.23p ad=1.805p ps=20.36u pd=10.26u  ; 1 unit(s): unit Ron = 1988/9.5 = 209 ohm, ~10 % of the unit
XNL0 nl0 GNL0 VSS VSS sg13_lv_nmos w=3.5u l=0.13u ng=1 as=1.19p ad=1.19p ps=7.68u pd=7.68u  ; 1 unit(s): unit Ron = 739/3.5 = 211 ohm, matches the PMOS
XRL0 nl0 PAD VSS rppd w=0.5u l=3.1u b=0 m=1  ; unit (260*3.1+70)/0.506 = 1731 ohm; 1 in parallel
XCGLP0 GPL0 VSS cparasitic c=1.5f ; gate route, ~8 um
XCGLN0 GNL0 VSS cparasitic c=1.3f ; gate route, ~6 um
XCL0 nl0 VSS cparasitic c=1.5f ; drain-resistor strap, ~8 um
XPL1 nl1 GPL1 VDD VDD sg13_lv_pmos w=19u l=0.13u ng=4 as=5.035p ad=3.61p ps=30.62u pd=20.52u  ; 2 unit(s): unit Ron = 1988/9.5 = 209 ohm, ~10 % of the unit
XNL1 nl1 GNL1 VSS VSS sg13_lv_nmos w=7u l=0.13u ng=2 as=2.38p ad=1.33p ps=15.36u pd=7.76u  ; 2 unit(s): unit Ron = 739/3.5 = 211 ohm, matches the PMOS
XRL1 nl1 PAD VSS rppd w=0.5u l=3.1u b=0 m=2  ; unit (260*3.1+70)/0.506 = 1731 ohm; 2 in parallel
XCGLP1 GPL1 VSS cparasitic c=2f ; gate route, ~10 um
XCGLN1 GNL1 VSS cparasitic c=1.6f ; gate route, ~8 um
XCL1 nl1 VSS cparasitic c=2f ; drain-resistor strap, ~10 um
XPL2 nl2 GPL2 VDD VDD sg13_lv_pmos w=38u l=0.13u ng=8 as=8.645p ad=7.22p ps=51.14u pd=41.04u  ; 4 unit(s): unit Ron = 1988/9.5 = 209 ohm, ~10 % of the unit
XNL2 nl2 GNL2 VSS VSS sg13_lv_nmos w=14u l=0.13u ng=4 as=3.71p ad=2.66p ps=23.12u pd=15.52u  ; 4 unit(s): unit Ron = 739/3.5 = 211 ohm, matches the PMOS
XRL2 nl2 PAD VSS rppd w=0.5u l=3.1u b=0 m=4  ; unit (260*3.1+70)/0.506 = 1731 ohm; 4 in parallel
XCGLP2 GPL2 VSS cparasitic c=3f ; gate route, ~15 um
XCGLN2 GNL2 VSS cparasitic c=2.2f ; gate route, ~11 um
XCL2 nl2 VSS cparasitic c=3f ; drain-resistor strap, ~15 um
XPL3 nl3 GPL3 VDD VDD sg13_lv_pmos w=76u l=0.13u ng=16 as=15.87p ad=14.44p ps=92.18u pd=82.08u  ; 8 unit(s): unit Ron = 1988/9.5 = 209 ohm, ~10 % of the unit
XNL3 nl3 GNL3 VSS VSS sg13_lv_nmos w=28u l=0.13u ng=8 as=6.37p ad=5.32p ps=38.64u pd=31.04u  ; 8 unit(s): unit Ron = 739/3.5 = 211 ohm, matches the PMOS
XRL3 nl3 PAD VSS rppd w=0.5u l=3.1u b=0 m=8  ; unit (260*3.1+70)/0.506 = 1731 ohm; 8 in parallel
XCGLP3 GPL3 VSS cparasitic c=5f ; gate route, ~25 um
XCGLN3 GNL3 VSS cparasitic c=3.4f ; gate route, ~17 um
XCL3 nl3 VSS cparasitic c=5f ; drain-resistor strap, ~25 um
* ---- crosstalk half R: leg i = 2^i units of (PMOS 9.5u, NMOS 3.5u, rppd 0.5u x 3.1u) ----
XPR0 nr0 GPR0 VDD VDD sg13_lv_pmos w=9.5u l=0.13u ng=2 as=3.23p ad=1.805p ps=20.36u pd=10.26u  ; 1 unit(s): unit Ron = 1988/9.5 = 209 ohm, ~10 % of the unit
XNR0 nr0 GNR0 VSS VSS sg13_lv_nmos w=3.5u l=0.13u ng=1 as=1.19p ad=1.19p ps=7.68u pd=7.68u  ; 1 unit(s): unit Ron = 739/3.5 = 211 ohm, matches the PMOS
XRR0 nr0 PAD VSS rppd w=0.5u l=3.1u b=0 m=1  ; unit (260*3.1+70)/0.506 = 1731 ohm; 1 in parallel
XCGRP0 GPR0 VSS cparasitic c=1.5f ; gate route, ~8 um
XCGRN0 GNR0 VSS cparasitic c=1.3f ; gate route, ~6 um
XCR0 nr0 VSS cparasitic c=1.5f ; drain-resistor strap, ~8 um
XPR1 nr1 GPR1 VDD VDD sg13_lv_pmos w=19u l=0.13u ng=4 as=5.035p ad=3.61p ps=30.62u pd=20.52u  ; 2 unit(s): unit Ron = 1988/9.5 = 209 ohm, ~10 % of the unit
XNR1 nr1 GNR1 VSS VSS sg13_lv_nmos w=7u l=0.13u ng=2 as=2.38p ad=1.33p ps=15.36u pd=7.76u  ; 2 unit(s): unit Ron = 739/3.5 = 211 ohm, matches the PMOS
XRR1 nr1 PAD VSS rppd w=0.5u l=3.1u b=0 m=2  ; unit (260*3.1+70)/0.506 = 1731 ohm; 2 in parallel
XCGRP1 GPR1 VSS cparasitic c=2f ; gate route, ~10 um
XCGRN1 GNR1 VSS cparasitic c=1.6f ; gate route, ~8 um
XCR1 nr1 VSS cparasitic c=2f ; drain-resistor strap, ~10 um
XPR2 nr2 GPR2 VDD VDD sg13_lv_pmos w=38u l=0.13u ng=8 as=8.645p ad=7.22p ps=51.14u pd=41.04u  ; 4 unit(s): unit Ron = 1988/9.5 = 209 ohm, ~10 % of the unit
XNR2 nr2 GNR2 VSS VSS sg13_lv_nmos w=14u l=0.13u ng=4 as=3.71p ad=2.66p ps=23.12u pd=15.52u  ; 4 unit(s): unit Ron = 739/3.5 = 211 ohm, matches the PMOS
XRR2 nr2 PAD VSS rppd w=0.5u l=3.1u b=0 m=4  ; unit (260*3.1+70)/0.506 = 1731 ohm; 4 in parallel
XCGRP2 GPR2 VSS cparasitic c=3f ; gate route, ~15 um
XCGRN2 GNR2 VSS cparasitic c=2.2f ; gate route, ~11 um
XCR2 nr2 VSS cparasitic c=3f ; drain-resistor strap, ~15 um
XPR3 nr3 GPR3 VDD VDD sg13_lv_pmos w=76u l=0.13u ng=16 as=15.87p ad=14.44p ps=92.18u pd=82.08u  ; 8 unit(s): unit Ron = 1988/9.5 = 209 ohm, ~10 % of the unit
XNR3 nr3 GNR3 VSS VSS sg13_lv_nmos w=28u l=0.13u ng=8 as=6.37p ad=5.32p ps=38.64u pd=31.04u  ; 8 unit(s): unit Ron = 739/3.5 = 211 ohm, matches the PMOS
XRR3 nr3 PAD VSS rppd w=0.5u l=3.1u b=0 m=8  ; unit (260*3.1+70)/0.506 = 1731 ohm; 8 in parallel
XCGRP3 GPR3 VSS cparasitic c=5f ; gate route, ~25 um
XCGRN3 GNR3 VSS cparasitic c=3.4f ; gate route, ~17 um
XCR3 nr3 VSS cparasitic c=5f ; drain-resistor strap, ~25 um
.ends tx_driver
