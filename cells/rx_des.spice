* rx_des: 2:8 deserialiser with divide-by-4 word clock

.subckt rx_des__dff D C CB Q VDD VSS
* master: transparent while C is low, held by a clocked inverter while C is high
XN1 D CB M1 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u                ; input gate, n side: 0.5 um passes D in ~15 ps into ~3 fF
XP1 D C M1 VDD sg13_lv_pmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u               ; input gate, p side: 1.6x n for equal pass strength
XN2 M2 M1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u              ; master inverter, fan-out 2 minimum gates
XP2 M2 M1 VDD VDD sg13_lv_pmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u            ; Wp/Wn 1.6 puts the switching point at VDD/2 at all corners
XP3 F1 M2 VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u              ; master keeper: weak, off while the gate is open
XP4 M1 CB F1 VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u               ; keeper enable (C high)
XN3 M1 C F2 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u              ; keeper enable (C high)
XN4 F2 M2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u            ; master keeper, minimum width
* slave: transparent while C is high, held while C is low
XN5 M2 C S1 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u                ; slave gate, as the input gate
XP5 M2 CB S1 VDD sg13_lv_pmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
XN6 Q S1 VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u             ; output inverter: drives the next D (~3 fF) or a pin (~10 fF) in < 40 ps
XP6 Q S1 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XP7 F3 Q VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u               ; slave keeper
XP8 S1 C F3 VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u                ; keeper enable (C low)
XN7 S1 CB F4 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u             ; keeper enable (C low)
XN8 F4 Q VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u             ; slave keeper
XW1 M1 VSS cparasitic c=1f  ; local nets inside the flip-flop: 1 fF each (minimum)
XW2 M2 VSS cparasitic c=1f
XW3 S1 VSS cparasitic c=1f
XW4 Q VSS cparasitic c=1f
XW5 F1 VSS cparasitic c=1f   ; keeper stack nodes: the 1 fF local minimum
XW6 F2 VSS cparasitic c=1f
XW7 F3 VSS cparasitic c=1f
XW8 F4 VSS cparasitic c=0.3f
.ends rx_des__dff

.subckt rx_des QE QO CKP CKN DOUT0 DOUT1 DOUT2 DOUT3 DOUT4 DOUT5 DOUT6 DOUT7 WCLK VDD VSS
* -- clock buffers: one small inverter on each pin (pin load ~3 fF), then a fan-out driver
XNCP1 CPB CKP VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u        ; pin inverter: ~3.3 fF on CKP, drives CP2 at fan-out 3
XPCP1 CPB CKP VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNCP2 CP CPB VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u             ; drives 12 flip-flop clock pins (~2.1 um of gate each) + 12 fF wire
XPCP2 CP CPB VDD VDD sg13_lv_pmos w=3.2u l=0.13u ng=1 as=1.088p ad=1.088p ps=7.08u pd=7.08u
XNCN1 CNB CKN VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u        ; pin inverter on CKN, equal to CP1 (CP/CN skew follows CKP/CKN)
XPCN1 CNB CKN VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNCN2 CN CNB VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u             ; equal to CP2
XPCN2 CN CNB VDD VDD sg13_lv_pmos w=3.2u l=0.13u ng=1 as=1.088p ad=1.088p ps=7.08u pd=7.08u
* -- data input buffers (slicer SR-latch outputs see one 1 um / 2 um inverter)
XNQE1 QEB QE VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u             ; input inverter as loaded by the slicer bench (Wn 1 um, Wp 2 um)
XPQE1 QEB QE VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XNQE2 QED QEB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u          ; restores polarity; drives one flip-flop D
XPQE2 QED QEB VDD VDD sg13_lv_pmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
XNQO1 QOB QO VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u             ; as QE1
XPQO1 QOB QO VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XNQO2 QOD QOB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u          ; as QE2
XPQO2 QOD QOB VDD VDD sg13_lv_pmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
* -- capture: each slicer output on its own next deciding edge
* The opposite edge would leave 625 - 550 - 37 = 38 ps of set-up at slow with the slicer's
* 550 ps clock-to-Q, under the 60 ps budget. The next deciding edge leaves 663 ps.
XEC QED CN CP EC VDD VSS rx_des__dff   ; QE at CKP falling (rising CN), one period after its decision
XOC QOD CP CN OC VDD VSS rx_des__dff   ; QO at CKN falling (rising CP), one period after its decision
* -- 4-bit shift per slicer, both on CKP falling; OC moves into the CKP-falling domain at SO0
XSE0 EC CN CP SE0 VDD VSS rx_des__dff
XSE1 SE0 CN CP SE1 VDD VSS rx_des__dff
XSE2 SE1 CN CP SE2 VDD VSS rx_des__dff
XSE3 SE2 CN CP SE3 VDD VSS rx_des__dff
XSO0 OC CN CP SO0 VDD VSS rx_des__dff  ; half a period of set-up: SO0 = QO(k) when SE0 = QE(k)
XSO1 SO0 CN CP SO1 VDD VSS rx_des__dff
XSO2 SO1 CN CP SO2 VDD VSS rx_des__dff
XSO3 SO2 CN CP SO3 VDD VSS rx_des__dff
* -- divide-by-4 (two-stage Johnson counter on CKP rising, no reset: its 4 states are one cycle)
XDV1 Q2B CP CN Q1 VDD VSS rx_des__dff
XDV2 Q1 CP CN Q2 VDD VSS rx_des__dff
XNDV3 Q2B Q2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u           ; Johnson feedback inverter, minimum
XPDV3 Q2B Q2 VDD VDD sg13_lv_pmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
XNW1 W1B Q2 VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u          ; word-clock buffer, first stage, fan-out 4
XPW1 W1B Q2 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNW2 WB W1B VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u            ; drives 8 load flip-flops (CB) + W3 + WCLK driver, ~40 fF
XPW2 WB W1B VDD VDD sg13_lv_pmos w=2.4u l=0.13u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u
XNW3 WC WB VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u             ; drives 8 load flip-flops (C), ~35 fF
XPW3 WC WB VDD VDD sg13_lv_pmos w=2.4u l=0.13u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u
XNW4 WCLK WB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u             ; WCLK pin driver: the word logic's clock pin and ~20 fF of route
XPW4 WCLK WB VDD VDD sg13_lv_pmos w=1.6u l=0.13u ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u
* -- parallel load at WCLK rising (CKP rising + ~0.1 ns, mid-way between shift edges)
XL0 SE3 WC WB DOUT0 VDD VSS rx_des__dff ; DOUT0 = QE(k-3), the oldest bit
XL1 SO3 WC WB DOUT1 VDD VSS rx_des__dff ; DOUT1 = QO(k-3), half a period after DOUT0
XL2 SE2 WC WB DOUT2 VDD VSS rx_des__dff
XL3 SO2 WC WB DOUT3 VDD VSS rx_des__dff
XL4 SE1 WC WB DOUT4 VDD VSS rx_des__dff
XL5 SO1 WC WB DOUT5 VDD VSS rx_des__dff
XL6 SE0 WC WB DOUT6 VDD VSS rx_des__dff
XL7 SO0 WC WB DOUT7 VDD VSS rx_des__dff ; DOUT7 = QO(k), the newest bit
* -- estimated wire loads (0.2 fF/um of route; 1 fF at least for a local net)
XWCKP CKP VSS cparasitic c=2f   ; pin to CP1, ~10 um
XWCKN CKN VSS cparasitic c=2f   ; pin to CN1, ~10 um
XWCPB CPB VSS cparasitic c=1f
XWCNB CNB VSS cparasitic c=1f
XWCP CP VSS cparasitic c=12f    ; clock spine along 12 flip-flops, ~60 um
XWCN CN VSS cparasitic c=12f    ; clock spine along 12 flip-flops, ~60 um
XWQE QE VSS cparasitic c=2f     ; pin to QE1, ~10 um
XWQO QO VSS cparasitic c=2f     ; pin to QO1, ~10 um
XWQEB QEB VSS cparasitic c=1f
XWQED QED VSS cparasitic c=1f
XWQOB QOB VSS cparasitic c=1f
XWQOD QOD VSS cparasitic c=1f
XWEC EC VSS cparasitic c=1f
XWOC OC VSS cparasitic c=1f
XWSE0 SE0 VSS cparasitic c=1f
XWSE1 SE1 VSS cparasitic c=1f
XWSE2 SE2 VSS cparasitic c=1f
XWSO0 SO0 VSS cparasitic c=1f
XWSO1 SO1 VSS cparasitic c=1f
XWSO2 SO2 VSS cparasitic c=1f
XWQ1 Q1 VSS cparasitic c=1f
XWQ2B Q2B VSS cparasitic c=1f
XWW1B W1B VSS cparasitic c=1f
XWSE3 SE3 VSS cparasitic c=2f   ; shift end to the load row, ~10 um
XWSO3 SO3 VSS cparasitic c=2f
XWQ2 Q2 VSS cparasitic c=2f
XWWB WB VSS cparasitic c=8f   ; load row, 8 flip-flops, ~40 um
XWWC WC VSS cparasitic c=8f
XWWCLK WCLK VSS cparasitic c=2f ; pin
XWD0 DOUT0 VSS cparasitic c=2f ; pin, ~10 um
XWD1 DOUT1 VSS cparasitic c=2f ; pin, ~10 um
XWD2 DOUT2 VSS cparasitic c=2f ; pin, ~10 um
XWD3 DOUT3 VSS cparasitic c=2f ; pin, ~10 um
XWD4 DOUT4 VSS cparasitic c=2f ; pin, ~10 um
XWD5 DOUT5 VSS cparasitic c=2f ; pin, ~10 um
XWD6 DOUT6 VSS cparasitic c=2f ; pin, ~10 um
XWD7 DOUT7 VSS cparasitic c=2f ; pin, ~10 um
.ends rx_des
