* tx_ser8to2: 8:2 serialiser

.subckt tx_ser8to2__inv A Y VDD VSS wn=0.5u wp=1u
* static inverter, one finger, outer diffusions 0.34u
XN Y A VSS VSS sg13_lv_nmos w={wn} l=0.13u ng=1 as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
XP Y A VDD VDD sg13_lv_pmos w={wp} l=0.13u ng=1 as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
.ends tx_ser8to2__inv

.subckt tx_ser8to2__tinv A EN ENB Y VDD VSS wn=0.8u wp=1.6u
* clocked (tri-state) inverter, drives Y while EN = 1 / ENB = 0; clock devices next to the output
XN1 nn A VSS VSS sg13_lv_nmos w={wn} l=0.13u ng=1 as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
XN2 Y EN nn VSS sg13_lv_nmos w={wn} l=0.13u ng=1 as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
XP1 np A VDD VDD sg13_lv_pmos w={wp} l=0.13u ng=1 as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
XP2 Y ENB np VDD sg13_lv_pmos w={wp} l=0.13u ng=1 as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
* nn, np: shared diffusion inside the stack, no wire
.ends tx_ser8to2__tinv

.subckt tx_ser8to2__latch D EN ENB Q VDD VSS
* level latch, Q = D while EN = 1, holds while EN = 0
XTI D EN ENB s VDD VSS tx_ser8to2__tinv wn=0.6u wp=1.2u  ; input stage, sets s in ~1 FO4 (load ~3 fF)
XIQ s Q VDD VSS tx_ser8to2__inv wn=0.5u wp=1u  ; drives the next clocked inverter (<= 2.4 um) and the keeper
XTK Q ENB EN s VDD VSS tx_ser8to2__tinv wn=0.3u wp=0.3u  ; keeper: weak, so the input stage never fights it
XCS s VSS cparasitic c=1f  ; storage node, local
XCQ Q VSS cparasitic c=1f  ; local
.ends tx_ser8to2__latch

.subckt tx_ser8to2__lmux A B CKP CKN Y VDD VSS
* 2:1 latch-mux: Y = A while the clock is low, B while high (A first after the falling edge)
XLA A CKP CKN qa VDD VSS tx_ser8to2__latch  ; A latch, closes on the falling edge
XLB B CKN CKP qb VDD VSS tx_ser8to2__latch  ; B latch, closes on the rising edge
XMA qa CKN CKP m VDD VSS tx_ser8to2__tinv wn=0.6u wp=1.2u  ; mux leg A, on while the clock is low
XMB qb CKP CKN m VDD VSS tx_ser8to2__tinv wn=0.6u wp=1.2u  ; mux leg B, on while the clock is high
XIO m Y VDD VSS tx_ser8to2__inv wn=0.8u wp=1.6u  ; drives one latch input (1.8 um, 3.2 fF) plus ~10 um route
XCM m VSS cparasitic c=1f  ; mux node, local
XCA A VSS cparasitic c=1f  ; input to latch, local
XCB B VSS cparasitic c=1f  ; input to latch, local
.ends tx_ser8to2__lmux

.subckt tx_ser8to2__dffo D CKP CKN Y VDD VSS
* rising-edge output flip-flop, Y = D: master latch transparent while the clock is low; the
* slave's storage node s (= NOT D) drives the output inverter directly, two stages from the
* clock edge to Y
XLM D CKN CKP qm VDD VSS tx_ser8to2__latch  ; master, transparent while the clock is low
XTS qm CKP CKN s VDD VSS tx_ser8to2__tinv wn=1u wp=2u  ; slave input stage: drives the output inverter (10.8 fF) at fan-out ~5
XIQ s q VDD VSS tx_ser8to2__inv wn=0.3u wp=0.6u  ; keeper's inverter, small: s carries the output stage already
XTK q CKN CKP s VDD VSS tx_ser8to2__tinv wn=0.3u wp=0.3u  ; keeper, holds s while the clock is low
XIY s Y VDD VSS tx_ser8to2__inv wn=2u wp=4u  ; DE/DO: tx_final pin (4.3 fF), tx_xtd 4 gates (18 fF), ~40 um route (8 fF) and 2 fF inside tx_xtd: fan-out 3
XCD D VSS cparasitic c=1f  ; input, local
XCS s VSS cparasitic c=1f  ; storage node, local
XCQ q VSS cparasitic c=1f  ; local
.ends tx_ser8to2__dffo

.subckt tx_ser8to2 D0 D1 D2 D3 D4 D5 D6 D7 CK200 CK200B CK400 CK400B CK800 CK800B DE DO VDD VSS
* ---- clock buffers, one two-stage chain per phase, true and complement matched ----
* CK200: 4 latch-muxes x 4.2 um of clock gates = 17 um ~ 30 fF + ~40 um spine (8 fF)
XB2P1 CK200 c2pb VDD VSS tx_ser8to2__inv wn=0.6u wp=1.2u  ; pin load ~3.2 fF, fan-out 4
XB2P2 c2pb c2p VDD VSS tx_ser8to2__inv wn=2u wp=4u  ; drives ~38 fF at fan-out 3.5
XB2N1 CK200B c2nb VDD VSS tx_ser8to2__inv wn=0.6u wp=1.2u  ; matched to XB2P1
XB2N2 c2nb c2n VDD VSS tx_ser8to2__inv wn=2u wp=4u  ; matched to XB2P2
* CK400: 2 latch-muxes x 4.2 um = 8.4 um ~ 15 fF + ~20 um spine (4 fF)
XB4P1 CK400 c4pb VDD VSS tx_ser8to2__inv wn=0.5u wp=1u  ; pin load ~2.7 fF
XB4P2 c4pb c4p VDD VSS tx_ser8to2__inv wn=1.2u wp=2.4u  ; drives ~19 fF at fan-out 3
XB4N1 CK400B c4nb VDD VSS tx_ser8to2__inv wn=0.5u wp=1u  ; matched to XB4P1
XB4N2 c4nb c4n VDD VSS tx_ser8to2__inv wn=1.2u wp=2.4u  ; matched to XB4P2
* CK800: 2 flip-flops x 4.2 um = 8.4 um ~ 15 fF + ~20 um spine (4 fF)
XB8P1 CK800 c8pb VDD VSS tx_ser8to2__inv wn=0.5u wp=1u  ; pin load ~2.7 fF
XB8P2 c8pb c8p VDD VSS tx_ser8to2__inv wn=1.2u wp=2.4u  ; drives ~19 fF at fan-out 3
XB8N1 CK800B c8nb VDD VSS tx_ser8to2__inv wn=0.5u wp=1u  ; matched to XB8P1
XB8N2 c8nb c8n VDD VSS tx_ser8to2__inv wn=1.2u wp=2.4u  ; matched to XB8P2
XCK2P CK200 VSS cparasitic c=2f  ; pin to buffer, ~10 um
XCK2N CK200B VSS cparasitic c=2f  ; pin to buffer, ~10 um
XCK4P CK400 VSS cparasitic c=2f  ; pin to buffer, ~10 um
XCK4N CK400B VSS cparasitic c=2f  ; pin to buffer, ~10 um
XCK8P CK800 VSS cparasitic c=2f  ; pin to buffer, ~10 um
XCK8N CK800B VSS cparasitic c=2f  ; pin to buffer, ~10 um
XC2PB c2pb VSS cparasitic c=1f  ; local
XC2NB c2nb VSS cparasitic c=1f  ; local
XC4PB c4pb VSS cparasitic c=1f  ; local
XC4NB c4nb VSS cparasitic c=1f  ; local
XC8PB c8pb VSS cparasitic c=1f  ; local
XC8NB c8nb VSS cparasitic c=1f  ; local
XC2P c2p VSS cparasitic c=8f  ; CK200 spine over four latch-muxes, ~40 um
XC2N c2n VSS cparasitic c=8f  ; CK200B spine, ~40 um
XC4P c4p VSS cparasitic c=4f  ; CK400 spine over two latch-muxes, ~20 um
XC4N c4n VSS cparasitic c=4f  ; CK400B spine, ~20 um
XC8P c8p VSS cparasitic c=4f  ; CK800 spine over two flip-flops, ~20 um
XC8N c8n VSS cparasitic c=4f  ; CK800B spine, ~20 um
* ---- 8:4 on CK200 ----
XS10 D0 D4 c2p c2n q0 VDD VSS tx_ser8to2__lmux  ; Q0 = D0 then D4
XS11 D1 D5 c2p c2n q1 VDD VSS tx_ser8to2__lmux  ; Q1 = D1 then D5
XS12 D2 D6 c2p c2n q2 VDD VSS tx_ser8to2__lmux  ; Q2 = D2 then D6
XS13 D3 D7 c2p c2n q3 VDD VSS tx_ser8to2__lmux  ; Q3 = D3 then D7
XCQ0 q0 VSS cparasitic c=2f  ; to the 4:2 stage, ~10 um
XCQ1 q1 VSS cparasitic c=2f  ; ~10 um
XCQ2 q2 VSS cparasitic c=2f  ; ~10 um
XCQ3 q3 VSS cparasitic c=2f  ; ~10 um
* ---- 4:2 on CK400 ----
XS2E q0 q2 c4p c4n em VDD VSS tx_ser8to2__lmux  ; EM = D0 D2 D4 D6
XS2O q1 q3 c4p c4n om VDD VSS tx_ser8to2__lmux  ; OM = D1 D3 D5 D7
XCEM em VSS cparasitic c=2f  ; to the retiming flip-flop, ~10 um
XCOM om VSS cparasitic c=2f  ; ~10 um
* ---- retime on CK800 rising, the flip-flops drive DE/DO ----
XFE em c8p c8n DE VDD VSS tx_ser8to2__dffo  ; DE launched by CK800 rising
XFO om c8p c8n DO VDD VSS tx_ser8to2__dffo  ; DO launched by CK800 rising
XCDE DE VSS cparasitic c=8f  ; to tx_final and tx_xtd, ~40 um
XCDO DO VSS cparasitic c=8f  ; to tx_final and tx_xtd, ~40 um
.ends tx_ser8to2
