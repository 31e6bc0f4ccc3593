* tx_final: shared 2:1 latch-mux final stage on CK800

.subckt tx_final__inv A Y VDD VSS wn=0.5u wp=1u
* static inverter, one finger, outer diffusions 0.34u
XN Y A VSS VSS sg13_lv_nmos w={wn} l=0.13u ng=1 as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
XP Y A VDD VDD sg13_lv_pmos w={wp} l=0.13u ng=1 as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
.ends tx_final__inv

.subckt tx_final__tinv A EN ENB Y VDD VSS wn=0.8u wp=1.6u
* clocked (tri-state) inverter, drives Y while EN = 1 / ENB = 0; clock devices next to the output
* so the data devices pre-charge the stack nodes and the output edge follows the clock edge
XN1 nn A VSS VSS sg13_lv_nmos w={wn} l=0.13u ng=1 as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
XN2 Y EN nn VSS sg13_lv_nmos w={wn} l=0.13u ng=1 as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
XP1 np A VDD VDD sg13_lv_pmos w={wp} l=0.13u ng=1 as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
XP2 Y ENB np VDD sg13_lv_pmos w={wp} l=0.13u ng=1 as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
* nn, np: shared diffusion inside the stack, no wire
.ends tx_final__tinv

.subckt tx_final__tg A B G GB VDD VSS
* transmission gate, on while G = 1 / GB = 0: 0.66 || 1.03 kohm ~ 0.4 kohm at the rails, a few
* kohm mid-swing (tables/ron.txt), into node m (~10 fF)
XN A G B VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XP A GB B VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
.ends tx_final__tg

.subckt tx_final__latch D EN ENB Q VDD VSS
* level latch, Q = D while EN = 1, holds while EN = 0; two stages from D to Q
XTI D EN ENB s VDD VSS tx_final__tinv wn=0.8u wp=1.6u  ; input stage: 2x stacked ~ a 0.4/0.8 inverter; pin load 4.3 fF
XIQ s Q VDD VSS tx_final__inv wn=1u wp=2u  ; drives the mux gate and node m (~10 fF) at fan-out ~2 and the keeper
XTK Q ENB EN s VDD VSS tx_final__tinv wn=0.3u wp=0.3u  ; keeper: weak, so the input stage never fights it
XCS s VSS cparasitic c=1f  ; storage node, local
XCQ Q VSS cparasitic c=1f  ; local
.ends tx_final__latch

.subckt tx_final__bit XE XO CKP CKN Y VDD VSS
* one 2:1 latch-mux: Y = XE of the pair while CK800 low, XO while CK800 high.
* The mux is a pair of transmission gates from the latches' static output inverters: no node of
* the clock-to-output path floats, so its delay does not depend on earlier bits (a clocked-inverter
* mux left its stack node charged by the bit before and moved edges by up to 9 ps). Two inverters
* after the mux give the polarity and a strong last stage, so unequal next-stage pins move the
* edges little, and keep the latch path (pin to latch output) at two stages for setup at slow.
XLE XE CKP CKN qe VDD VSS tx_final__latch  ; E latch, transparent while CK800 high, closes on the falling edge
XLO XO CKN CKP qo VDD VSS tx_final__latch  ; O latch, transparent while CK800 low, closes on the rising edge
XME qe m CKN CKP VDD VSS tx_final__tg  ; mux leg E, on while CK800 low
XMO qo m CKP CKN VDD VSS tx_final__tg  ; mux leg O, on while CK800 high
XIO1 m mb VDD VSS tx_final__inv wn=1.3u wp=2.2u  ; fan-out ~3.4 into the last stage; Wp/Wn 1.7, near the 1.5 of equal rise and fall (tables/delay.txt)
XIO2 mb Y VDD VSS tx_final__inv wn=3.5u wp=6u  ; drives a tx_pdrv pin (6.5 fF) plus ~3 fF route at fan-out ~1: sized when tx_pdrv's pull pins were 12.2 fF, so a pin 6 fF off moves its edge < 4 ps
XCM m VSS cparasitic c=1.5f  ; mux node, both gates and the inverter, ~7 um
XCMB mb VSS cparasitic c=1f  ; local
XCXE XE VSS cparasitic c=1f  ; input pin, local
XCXO XO VSS cparasitic c=1f  ; input pin, local
.ends tx_final__bit

.subckt tx_final DE DO PUL_E PUL_O PUR_E PUR_O PDL_E PDL_O PDR_E PDR_O CK800 CK800B D PUL PUR PDL PDR VDD VSS
* ---- clock buffers: CK800 and CK800B through identical two-stage chains ----
* each of ckp/ckn carries 6 um of clock gates per bit (latches 3 um, mux gates 3 um): 30 um ~ 54 fF
* plus ~60 um of clock spine (12 fF): ~66 fF; last stage 4/8 um (22 fF input) at fan-out 3,
* first stage 1/2 um (5.4 fF pin load) at fan-out 4. Two stages, not one: the E latch closes
* ~40 ps later, which slot E's pushes need at slow (one stage pushed their edges out by 77 ps);
* the O latch's hold against DO, launched by the same edge, keeps >= 70 ps at fast.
XBP1 CK800 ckpb VDD VSS tx_final__inv wn=1u wp=2u  ; pin load ~5.4 fF on the 50-ohm clock source
XBP2 ckpb ckp VDD VSS tx_final__inv wn=4u wp=8u  ; drives ~66 fF at fan-out 3
XBN1 CK800B cknb VDD VSS tx_final__inv wn=1u wp=2u  ; matched to XBP1
XBN2 cknb ckn VDD VSS tx_final__inv wn=4u wp=8u  ; matched to XBP2
XCCK CK800 VSS cparasitic c=2f  ; pin to buffer, ~10 um
XCCKB CK800B VSS cparasitic c=2f  ; pin to buffer, ~10 um
XCPB ckpb VSS cparasitic c=1f  ; local
XCNB cknb VSS cparasitic c=1f  ; local
XCP ckp VSS cparasitic c=12f  ; clock spine along the five bits, ~60 um
XCN ckn VSS cparasitic c=12f  ; clock spine along the five bits, ~60 um
* ---- five identical latch-muxes, equal output routes ----
XD  DE    DO    ckp ckn D   VDD VSS tx_final__bit  ; main data
XPL PUL_E PUL_O ckp ckn PUL VDD VSS tx_final__bit  ; push up, neighbour L
XPR PUR_E PUR_O ckp ckn PUR VDD VSS tx_final__bit  ; push up, neighbour R
XDL PDL_E PDL_O ckp ckn PDL VDD VSS tx_final__bit  ; pull down, neighbour L
XDR PDR_E PDR_O ckp ckn PDR VDD VSS tx_final__bit  ; pull down, neighbour R
XCD   D   VSS cparasitic c=3f  ; output route to tx_pdrv, ~15 um, equal for all five
XCPL  PUL VSS cparasitic c=3f  ; output route to tx_pdrv, ~15 um
XCPR  PUR VSS cparasitic c=3f  ; output route to tx_pdrv, ~15 um
XCDL  PDL VSS cparasitic c=3f  ; output route to tx_pdrv, ~15 um
XCDR  PDR VSS cparasitic c=3f  ; output route to tx_pdrv, ~15 um
.ends tx_final
