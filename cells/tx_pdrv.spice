* tx_pdrv: matched pre-driver chains to the driver gates

.subckt tx_pdrv__inv A Y VDD VSS wn=1u wp=2.2u nf=1
* inverter; nf odd, so source and drain each own (nf+1)/2 strips: 0.34u outer, 0.38u inner
XN Y A VSS VSS sg13_lv_nmos w={wn} l=0.13u ng={nf} as={wn/nf*(0.34u+(nf-1)/2*0.38u)} ad={wn/nf*(0.34u+(nf-1)/2*0.38u)}
+ ps={2*(wn/nf*((nf-1)/2+1)+0.34u+(nf-1)/2*0.38u)} pd={2*(wn/nf*((nf-1)/2+1)+0.34u+(nf-1)/2*0.38u)}
XP Y A VDD VDD sg13_lv_pmos w={wp} l=0.13u ng={nf} as={wp/nf*(0.34u+(nf-1)/2*0.38u)} ad={wp/nf*(0.34u+(nf-1)/2*0.38u)}
+ ps={2*(wp/nf*((nf-1)/2+1)+0.34u+(nf-1)/2*0.38u)} pd={2*(wp/nf*((nf-1)/2+1)+0.34u+(nf-1)/2*0.38u)}
.ends tx_pdrv__inv

.subckt tx_pdrv__nor2 A B Y VDD VSS wn=1u wp=4.4u nf=1
* NOR2: switching input A on the PMOS next to the output, B (static or tied) next to VDD;
* each stacked PMOS twice an inverter's, so the pull-up equals the inverter's
XNA Y A VSS VSS sg13_lv_nmos w={wn} l=0.13u ng={nf} as={wn/nf*(0.34u+(nf-1)/2*0.38u)} ad={wn/nf*(0.34u+(nf-1)/2*0.38u)}
+ ps={2*(wn/nf*((nf-1)/2+1)+0.34u+(nf-1)/2*0.38u)} pd={2*(wn/nf*((nf-1)/2+1)+0.34u+(nf-1)/2*0.38u)}
XNB Y B VSS VSS sg13_lv_nmos w={wn} l=0.13u ng={nf} as={wn/nf*(0.34u+(nf-1)/2*0.38u)} ad={wn/nf*(0.34u+(nf-1)/2*0.38u)}
+ ps={2*(wn/nf*((nf-1)/2+1)+0.34u+(nf-1)/2*0.38u)} pd={2*(wn/nf*((nf-1)/2+1)+0.34u+(nf-1)/2*0.38u)}
XPB m B VDD VDD sg13_lv_pmos w={wp} l=0.13u ng={nf} as={wp/nf*(0.34u+(nf-1)/2*0.38u)} ad={wp/nf*(0.34u+(nf-1)/2*0.38u)}
+ ps={2*(wp/nf*((nf-1)/2+1)+0.34u+(nf-1)/2*0.38u)} pd={2*(wp/nf*((nf-1)/2+1)+0.34u+(nf-1)/2*0.38u)}
XPA Y A m VDD sg13_lv_pmos w={wp} l=0.13u ng={nf} as={wp/nf*(0.34u+(nf-1)/2*0.38u)} ad={wp/nf*(0.34u+(nf-1)/2*0.38u)}
+ ps={2*(wp/nf*((nf-1)/2+1)+0.34u+(nf-1)/2*0.38u)} pd={2*(wp/nf*((nf-1)/2+1)+0.34u+(nf-1)/2*0.38u)}
XCM m VSS cparasitic c=1f  ; stack node, local
.ends tx_pdrv__nor2

.subckt tx_pdrv D PUL PUR PDL PDR XM0 XM1 XM2 XM3 GM GPL0 GPL1 GPL2 GPL3 GNL0 GNL1 GNL2 GNL3 GPR0 GPR1 GPR2 GPR3 GNR0 GNR1 GNR2 GNR3 VDD VSS
* Stages 3 and 4 of the push chains are skewed (P/N 2.8, 1.6) so GP falls a little late and
* rises a little early. The leg's PMOS, in series with ~1.7 kohm, conducts only near its
* threshold, and this puts the push's pad edges on the main's.
* ---- main chain, GM load 744 fF (main switch gates 330 + 105 um and the gate bus) ----
XI1M D m1 VDD VSS tx_pdrv__inv wn=1.02u wp=2.23u nf=1  ; pin 6.5 fF + 1 fF wire (budget 8 fF); fan-out 2.78
XNRM m1 VSS m2 VDD VSS tx_pdrv__nor2 wn=1.49u wp=6.55u nf=3  ; input 16.1 fF; B tied low, as the push chains' NOR with its code bit set
XI3M m2 m3 VDD VSS tx_pdrv__inv wn=3.93u wp=9.44u nf=3  ; input 26.7 fF, fan-out 3.12
XI4M m3 m4 VDD VSS tx_pdrv__inv wn=12.38u wp=27.85u nf=7  ; input 80.5 fF, fan-out 3.12
XI5M m4 GM VDD VSS tx_pdrv__inv wn=38.75u wp=85.24u nf=21  ; input 248.0 fF, fan-out 3.00
XCD D VSS cparasitic c=1f       ; pin to first gate, local
XCM1 m1 VSS cparasitic c=2f      ; ~10 um
XCM2 m2 VSS cparasitic c=3f      ; ~15 um, towards the wide stages
XCM3 m3 VSS cparasitic c=3f      ; ~15 um, towards the wide stages
XCM4 m4 VSS cparasitic c=3f      ; ~15 um, towards the wide stages
XCGM GM VSS cparasitic c=2f      ; cell-side segment of the GM bus, ~10 um
* ---- code inverters (static) ----
XIXM0 XM0 xmb0 VDD VSS tx_pdrv__inv wn=0.3u wp=0.66u nf=1  ; static; drives the 4 gating NORs of leg 0
XCXM0 XM0 VSS cparasitic c=1f  ; local
XCXMB0 xmb0 VSS cparasitic c=4f ; shared by both halves, ~20 um
XIXM1 XM1 xmb1 VDD VSS tx_pdrv__inv wn=0.3u wp=0.66u nf=1  ; static; drives the 4 gating NORs of leg 1
XCXM1 XM1 VSS cparasitic c=1f  ; local
XCXMB1 xmb1 VSS cparasitic c=4f ; shared by both halves, ~20 um
XIXM2 XM2 xmb2 VDD VSS tx_pdrv__inv wn=0.3u wp=0.66u nf=1  ; static; drives the 4 gating NORs of leg 2
XCXM2 XM2 VSS cparasitic c=1f  ; local
XCXMB2 xmb2 VSS cparasitic c=4f ; shared by both halves, ~20 um
XIXM3 XM3 xmb3 VDD VSS tx_pdrv__inv wn=0.3u wp=0.66u nf=1  ; static; drives the 4 gating NORs of leg 3
XCXM3 XM3 VSS cparasitic c=1f  ; local
XCXMB3 xmb3 VSS cparasitic c=4f ; shared by both halves, ~20 um
* ---- half L: push chains (GPLi), five stages, early fan-out per leg 1.75, 1.82, 1.95, 2.25 ----
XI1PUL PUL publ VDD VSS tx_pdrv__inv wn=1.02u wp=2.23u nf=1  ; pin 6.5 fF; drives the 4 gating NORs (22.5 fF with wire) at fan-out 3.46
XCPUL PUL VSS cparasitic c=1f  ; local
XCPUBL publ VSS cparasitic c=4f ; along the 4 legs, ~20 um
XNRPL0 publ xmb0 pl0a VDD VSS tx_pdrv__nor2 wn=0.25u wp=1.1u nf=1  ; gates leg 0 with XM0; input 2.7 fF
XI3PL0 pl0a pl0b VDD VSS tx_pdrv__inv wn=0.35u wp=0.99u nf=1  ; fan-out 1.75
XI4PL0 pl0b pl0c VDD VSS tx_pdrv__inv wn=0.71u wp=1.14u nf=1  ; fan-out 1.75
XI5PL0 pl0c GPL0 VDD VSS tx_pdrv__inv wn=0.98u wp=1.76u nf=1  ; fan-out 3.20
XCPL0A pl0a VSS cparasitic c=1f ; local
XCPL0B pl0b VSS cparasitic c=1f ; local
XCPL0C pl0c VSS cparasitic c=1f ; local
XCGLP0 GPL0 VSS cparasitic c=1f ; cell-side output segment, local
XNRPL1 publ xmb1 pl1a VDD VSS tx_pdrv__nor2 wn=0.34u wp=1.49u nf=1  ; gates leg 1 with XM1; input 3.7 fF
XI3PL1 pl1a pl1b VDD VSS tx_pdrv__inv wn=0.52u wp=1.47u nf=1  ; fan-out 1.82
XI4PL1 pl1b pl1c VDD VSS tx_pdrv__inv wn=1.2u wp=1.92u nf=1  ; fan-out 1.82
XI5PL1 pl1c GPL1 VDD VSS tx_pdrv__inv wn=1.85u wp=3.32u nf=1  ; fan-out 3.20
XCPL1A pl1a VSS cparasitic c=1f ; local
XCPL1B pl1b VSS cparasitic c=1f ; local
XCPL1C pl1c VSS cparasitic c=1f ; local
XCGLP1 GPL1 VSS cparasitic c=1f ; cell-side output segment, local
XNRPL2 publ xmb2 pl2a VDD VSS tx_pdrv__nor2 wn=0.48u wp=2.11u nf=1  ; gates leg 2 with XM2; input 5.2 fF
XI3PL2 pl2a pl2b VDD VSS tx_pdrv__inv wn=0.8u wp=2.23u nf=1  ; fan-out 1.95
XI4PL2 pl2b pl2c VDD VSS tx_pdrv__inv wn=2.08u wp=3.32u nf=1  ; fan-out 1.95
XI5PL2 pl2c GPL2 VDD VSS tx_pdrv__inv wn=3.58u wp=6.45u nf=3  ; fan-out 3.20
XCPL2A pl2a VSS cparasitic c=1f ; local
XCPL2B pl2b VSS cparasitic c=1f ; local
XCPL2C pl2c VSS cparasitic c=1f ; local
XCGLP2 GPL2 VSS cparasitic c=1f ; cell-side output segment, local
XNRPL3 publ xmb3 pl3a VDD VSS tx_pdrv__nor2 wn=0.64u wp=2.82u nf=1  ; gates leg 3 with XM3; input 6.9 fF
XI3PL3 pl3a pl3b VDD VSS tx_pdrv__inv wn=1.11u wp=3.11u nf=1  ; fan-out 2.25
XI4PL3 pl3b pl3c VDD VSS tx_pdrv__inv wn=3.46u wp=5.54u nf=1  ; fan-out 2.25
XI5PL3 pl3c GPL3 VDD VSS tx_pdrv__inv wn=7.05u wp=12.69u nf=3  ; fan-out 3.20
XCPL3A pl3a VSS cparasitic c=1f ; local
XCPL3B pl3b VSS cparasitic c=1f ; local
XCPL3C pl3c VSS cparasitic c=1f ; local
XCGLP3 GPL3 VSS cparasitic c=1f ; cell-side output segment, local
* ---- half L: pull chains (GNLi), 6 stages, early fan-out per leg 1.1, 1.15, 1.2, 1.25 ----
XI1PDL PDL pdbl VDD VSS tx_pdrv__inv wn=1.02u wp=2.23u nf=1  ; pin 6.5 fF; drives the 4 gating NORs (25.0 fF with wire) at fan-out 3.85
XCPDL PDL VSS cparasitic c=1f  ; local
XCPDBL pdbl VSS cparasitic c=4f ; along the 4 legs, ~20 um
XNRNL0 pdbl xmb0 nl0a VDD VSS tx_pdrv__nor2 wn=0.38u wp=1.66u nf=1  ; gates leg 0 with XM0; input 4.1 fF
XI3NL0 nl0a nl0b VDD VSS tx_pdrv__inv wn=0.6u wp=1.56u nf=1  ; fan-out 1.10
XI4NL0 nl0b nl0c VDD VSS tx_pdrv__inv wn=0.76u wp=1.11u nf=1  ; fan-out 1.10
XI5NL0 nl0c nl0d VDD VSS tx_pdrv__inv wn=0.5u wp=1.06u nf=1  ; fan-out 1.10
XI6NL0 nl0d GNL0 VDD VSS tx_pdrv__inv wn=0.37u wp=0.85u nf=1  ; fan-out 3.61
XCNL0A nl0a VSS cparasitic c=1f ; local
XCNL0B nl0b VSS cparasitic c=1f ; local
XCNL0C nl0c VSS cparasitic c=1f ; local
XCNL0D nl0d VSS cparasitic c=1f ; local
XCGLN0 GNL0 VSS cparasitic c=1f ; cell-side output segment, local
XNRNL1 pdbl xmb1 nl1a VDD VSS tx_pdrv__nor2 wn=0.41u wp=1.82u nf=1  ; gates leg 1 with XM1; input 4.5 fF
XI3NL1 nl1a nl1b VDD VSS tx_pdrv__inv wn=0.67u wp=1.75u nf=1  ; fan-out 1.15
XI4NL1 nl1b nl1c VDD VSS tx_pdrv__inv wn=0.93u wp=1.35u nf=1  ; fan-out 1.15
XI5NL1 nl1c nl1d VDD VSS tx_pdrv__inv wn=0.69u wp=1.44u nf=1  ; fan-out 1.15
XI6NL1 nl1d GNL1 VDD VSS tx_pdrv__inv wn=0.59u wp=1.36u nf=1  ; fan-out 4.00
XCNL1A nl1a VSS cparasitic c=1f ; local
XCNL1B nl1b VSS cparasitic c=1f ; local
XCNL1C nl1c VSS cparasitic c=1f ; local
XCNL1D nl1d VSS cparasitic c=1f ; local
XCGLN1 GNL1 VSS cparasitic c=1f ; cell-side output segment, local
XNRNL2 pdbl xmb2 nl2a VDD VSS tx_pdrv__nor2 wn=0.5u wp=2.2u nf=1  ; gates leg 2 with XM2; input 5.4 fF
XI3NL2 nl2a nl2b VDD VSS tx_pdrv__inv wn=0.84u wp=2.18u nf=1  ; fan-out 1.20
XI4NL2 nl2b nl2c VDD VSS tx_pdrv__inv wn=1.28u wp=1.85u nf=1  ; fan-out 1.20
XI5NL2 nl2c nl2d VDD VSS tx_pdrv__inv wn=1.05u wp=2.2u nf=1  ; fan-out 1.20
XI6NL2 nl2d GNL2 VDD VSS tx_pdrv__inv wn=1.03u wp=2.37u nf=1  ; fan-out 4.30
XCNL2A nl2a VSS cparasitic c=1f ; local
XCNL2B nl2b VSS cparasitic c=1f ; local
XCNL2C nl2c VSS cparasitic c=1f ; local
XCNL2D nl2d VSS cparasitic c=1f ; local
XCGLN2 GNL2 VSS cparasitic c=1f ; cell-side output segment, local
XNRNL3 pdbl xmb3 nl3a VDD VSS tx_pdrv__nor2 wn=0.66u wp=2.89u nf=1  ; gates leg 3 with XM3; input 7.1 fF
XI3NL3 nl3a nl3b VDD VSS tx_pdrv__inv wn=1.14u wp=2.98u nf=1  ; fan-out 1.25
XI4NL3 nl3b nl3c VDD VSS tx_pdrv__inv wn=1.9u wp=2.75u nf=1  ; fan-out 1.25
XI5NL3 nl3c nl3d VDD VSS tx_pdrv__inv wn=1.71u wp=3.6u nf=1  ; fan-out 1.25
XI6NL3 nl3d GNL3 VDD VSS tx_pdrv__inv wn=1.86u wp=4.28u nf=1  ; fan-out 4.60
XCNL3A nl3a VSS cparasitic c=1f ; local
XCNL3B nl3b VSS cparasitic c=1f ; local
XCNL3C nl3c VSS cparasitic c=1f ; local
XCNL3D nl3d VSS cparasitic c=1f ; local
XCGLN3 GNL3 VSS cparasitic c=1f ; cell-side output segment, local
* ---- half R: push chains (GPRi), five stages, early fan-out per leg 1.75, 1.82, 1.95, 2.25 ----
XI1PUR PUR pubr VDD VSS tx_pdrv__inv wn=1.02u wp=2.23u nf=1  ; pin 6.5 fF; drives the 4 gating NORs (22.5 fF with wire) at fan-out 3.46
XCPUR PUR VSS cparasitic c=1f  ; local
XCPUBR pubr VSS cparasitic c=4f ; along the 4 legs, ~20 um
XNRPR0 pubr xmb0 pr0a VDD VSS tx_pdrv__nor2 wn=0.25u wp=1.1u nf=1  ; gates leg 0 with XM0; input 2.7 fF
XI3PR0 pr0a pr0b VDD VSS tx_pdrv__inv wn=0.35u wp=0.99u nf=1  ; fan-out 1.75
XI4PR0 pr0b pr0c VDD VSS tx_pdrv__inv wn=0.71u wp=1.14u nf=1  ; fan-out 1.75
XI5PR0 pr0c GPR0 VDD VSS tx_pdrv__inv wn=0.98u wp=1.76u nf=1  ; fan-out 3.20
XCPR0A pr0a VSS cparasitic c=1f ; local
XCPR0B pr0b VSS cparasitic c=1f ; local
XCPR0C pr0c VSS cparasitic c=1f ; local
XCGRP0 GPR0 VSS cparasitic c=1f ; cell-side output segment, local
XNRPR1 pubr xmb1 pr1a VDD VSS tx_pdrv__nor2 wn=0.34u wp=1.49u nf=1  ; gates leg 1 with XM1; input 3.7 fF
XI3PR1 pr1a pr1b VDD VSS tx_pdrv__inv wn=0.52u wp=1.47u nf=1  ; fan-out 1.82
XI4PR1 pr1b pr1c VDD VSS tx_pdrv__inv wn=1.2u wp=1.92u nf=1  ; fan-out 1.82
XI5PR1 pr1c GPR1 VDD VSS tx_pdrv__inv wn=1.85u wp=3.32u nf=1  ; fan-out 3.20
XCPR1A pr1a VSS cparasitic c=1f ; local
XCPR1B pr1b VSS cparasitic c=1f ; local
XCPR1C pr1c VSS cparasitic c=1f ; local
XCGRP1 GPR1 VSS cparasitic c=1f ; cell-side output segment, local
XNRPR2 pubr xmb2 pr2a VDD VSS tx_pdrv__nor2 wn=0.48u wp=2.11u nf=1  ; gates leg 2 with XM2; input 5.2 fF
XI3PR2 pr2a pr2b VDD VSS tx_pdrv__inv wn=0.8u wp=2.23u nf=1  ; fan-out 1.95
XI4PR2 pr2b pr2c VDD VSS tx_pdrv__inv wn=2.08u wp=3.32u nf=1  ; fan-out 1.95
XI5PR2 pr2c GPR2 VDD VSS tx_pdrv__inv wn=3.58u wp=6.45u nf=3  ; fan-out 3.20
XCPR2A pr2a VSS cparasitic c=1f ; local
XCPR2B pr2b VSS cparasitic c=1f ; local
XCPR2C pr2c VSS cparasitic c=1f ; local
XCGRP2 GPR2 VSS cparasitic c=1f ; cell-side output segment, local
XNRPR3 pubr xmb3 pr3a VDD VSS tx_pdrv__nor2 wn=0.64u wp=2.82u nf=1  ; gates leg 3 with XM3; input 6.9 fF
XI3PR3 pr3a pr3b VDD VSS tx_pdrv__inv wn=1.11u wp=3.11u nf=1  ; fan-out 2.25
XI4PR3 pr3b pr3c VDD VSS tx_pdrv__inv wn=3.46u wp=5.54u nf=1  ; fan-out 2.25
XI5PR3 pr3c GPR3 VDD VSS tx_pdrv__inv wn=7.05u wp=12.69u nf=3  ; fan-out 3.20
XCPR3A pr3a VSS cparasitic c=1f ; local
XCPR3B pr3b VSS cparasitic c=1f ; local
XCPR3C pr3c VSS cparasitic c=1f ; local
XCGRP3 GPR3 VSS cparasitic c=1f ; cell-side output segment, local
* ---- half R: pull chains (GNRi), 6 stages, early fan-out per leg 1.1, 1.15, 1.2, 1.25 ----
XI1PDR PDR pdbr VDD VSS tx_pdrv__inv wn=1.02u wp=2.23u nf=1  ; pin 6.5 fF; drives the 4 gating NORs (25.0 fF with wire) at fan-out 3.85
XCPDR PDR VSS cparasitic c=1f  ; local
XCPDBR pdbr VSS cparasitic c=4f ; along the 4 legs, ~20 um
XNRNR0 pdbr xmb0 nr0a VDD VSS tx_pdrv__nor2 wn=0.38u wp=1.66u nf=1  ; gates leg 0 with XM0; input 4.1 fF
XI3NR0 nr0a nr0b VDD VSS tx_pdrv__inv wn=0.6u wp=1.56u nf=1  ; fan-out 1.10
XI4NR0 nr0b nr0c VDD VSS tx_pdrv__inv wn=0.76u wp=1.11u nf=1  ; fan-out 1.10
XI5NR0 nr0c nr0d VDD VSS tx_pdrv__inv wn=0.5u wp=1.06u nf=1  ; fan-out 1.10
XI6NR0 nr0d GNR0 VDD VSS tx_pdrv__inv wn=0.37u wp=0.85u nf=1  ; fan-out 3.61
XCNR0A nr0a VSS cparasitic c=1f ; local
XCNR0B nr0b VSS cparasitic c=1f ; local
XCNR0C nr0c VSS cparasitic c=1f ; local
XCNR0D nr0d VSS cparasitic c=1f ; local
XCGRN0 GNR0 VSS cparasitic c=1f ; cell-side output segment, local
XNRNR1 pdbr xmb1 nr1a VDD VSS tx_pdrv__nor2 wn=0.41u wp=1.82u nf=1  ; gates leg 1 with XM1; input 4.5 fF
XI3NR1 nr1a nr1b VDD VSS tx_pdrv__inv wn=0.67u wp=1.75u nf=1  ; fan-out 1.15
XI4NR1 nr1b nr1c VDD VSS tx_pdrv__inv wn=0.93u wp=1.35u nf=1  ; fan-out 1.15
XI5NR1 nr1c nr1d VDD VSS tx_pdrv__inv wn=0.69u wp=1.44u nf=1  ; fan-out 1.15
XI6NR1 nr1d GNR1 VDD VSS tx_pdrv__inv wn=0.59u wp=1.36u nf=1  ; fan-out 4.00
XCNR1A nr1a VSS cparasitic c=1f ; local
XCNR1B nr1b VSS cparasitic c=1f ; local
XCNR1C nr1c VSS cparasitic c=1f ; local
XCNR1D nr1d VSS cparasitic c=1f ; local
XCGRN1 GNR1 VSS cparasitic c=1f ; cell-side output segment, local
XNRNR2 pdbr xmb2 nr2a VDD VSS tx_pdrv__nor2 wn=0.5u wp=2.2u nf=1  ; gates leg 2 with XM2; input 5.4 fF
XI3NR2 nr2a nr2b VDD VSS tx_pdrv__inv wn=0.84u wp=2.18u nf=1  ; fan-out 1.20
XI4NR2 nr2b nr2c VDD VSS tx_pdrv__inv wn=1.28u wp=1.85u nf=1  ; fan-out 1.20
XI5NR2 nr2c nr2d VDD VSS tx_pdrv__inv wn=1.05u wp=2.2u nf=1  ; fan-out 1.20
XI6NR2 nr2d GNR2 VDD VSS tx_pdrv__inv wn=1.03u wp=2.37u nf=1  ; fan-out 4.30
XCNR2A nr2a VSS cparasitic c=1f ; local
XCNR2B nr2b VSS cparasitic c=1f ; local
XCNR2C nr2c VSS cparasitic c=1f ; local
XCNR2D nr2d VSS cparasitic c=1f ; local
XCGRN2 GNR2 VSS cparasitic c=1f ; cell-side output segment, local
XNRNR3 pdbr xmb3 nr3a VDD VSS tx_pdrv__nor2 wn=0.66u wp=2.89u nf=1  ; gates leg 3 with XM3; input 7.1 fF
XI3NR3 nr3a nr3b VDD VSS tx_pdrv__inv wn=1.14u wp=2.98u nf=1  ; fan-out 1.25
XI4NR3 nr3b nr3c VDD VSS tx_pdrv__inv wn=1.9u wp=2.75u nf=1  ; fan-out 1.25
XI5NR3 nr3c nr3d VDD VSS tx_pdrv__inv wn=1.71u wp=3.6u nf=1  ; fan-out 1.25
XI6NR3 nr3d GNR3 VDD VSS tx_pdrv__inv wn=1.86u wp=4.28u nf=1  ; fan-out 4.60
XCNR3A nr3a VSS cparasitic c=1f ; local
XCNR3B nr3b VSS cparasitic c=1f ; local
XCNR3C nr3c VSS cparasitic c=1f ; local
XCNR3D nr3d VSS cparasitic c=1f ; local
XCGRN3 GNR3 VSS cparasitic c=1f ; cell-side output segment, local
.ends tx_pdrv
