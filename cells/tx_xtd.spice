* tx_xtd: transition detectors for the crosstalk pushes

.subckt tx_xtd__inv A Y VDD VSS wn=0.5u wp=1u
* static inverter, one finger, outer diffusions 0.34u
XN Y A VSS VSS sg13_lv_nmos w={wn} l=0.13u ng=1 as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
XP Y A VDD VDD sg13_lv_pmos w={wp} l=0.13u ng=1 as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
.ends tx_xtd__inv

.subckt tx_xtd__tinv A EN ENB Y VDD VSS wn=0.6u wp=1.2u
* clocked (tri-state) inverter, drives Y while EN = 1 / ENB = 0; clock devices next to the output
XN1 nn A VSS VSS sg13_lv_nmos w={wn} l=0.13u ng=1 as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
XN2 Y EN nn VSS sg13_lv_nmos w={wn} l=0.13u ng=1 as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
XP1 np A VDD VDD sg13_lv_pmos w={wp} l=0.13u ng=1 as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
XP2 Y ENB np VDD sg13_lv_pmos w={wp} l=0.13u ng=1 as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
* nn, np: shared diffusion inside the stack, no wire
.ends tx_xtd__tinv

.subckt tx_xtd__latch D EN ENB Q VDD VSS
* level latch, Q = D while EN = 1, holds while EN = 0
XTI D EN ENB s VDD VSS tx_xtd__tinv wn=0.6u wp=1.2u  ; input stage, sets s in ~1 FO4 (load ~3 fF)
XIQ s Q VDD VSS tx_xtd__inv wn=0.5u wp=1u  ; drives the next stage (<= 2.4 um) and the keeper
XTK Q ENB EN s VDD VSS tx_xtd__tinv wn=0.3u wp=0.3u  ; keeper: weak, so the input stage never fights it
XCS s VSS cparasitic c=1f  ; storage node, local
XCQ Q VSS cparasitic c=1f  ; local
.ends tx_xtd__latch

.subckt tx_xtd__dff D CKP CKN Y VDD VSS
* rising-edge flip-flop, Y = D: master transparent while the clock is low; the slave's storage
* node s (= NOT D) drives the output inverter, two stages from the clock edge to Y
XLM D CKN CKP qm VDD VSS tx_xtd__latch  ; master
XTS qm CKP CKN s VDD VSS tx_xtd__tinv wn=0.8u wp=1.6u  ; slave input stage: drives the output inverter (5.4 fF) at fan-out ~3
XIQ s q VDD VSS tx_xtd__inv wn=0.3u wp=0.6u  ; keeper's inverter
XTK q CKN CKP s VDD VSS tx_xtd__tinv wn=0.3u wp=0.3u  ; keeper, holds s while the clock is low
XIY s Y VDD VSS tx_xtd__inv wn=1u wp=2u  ; drives a NAND3 and a NAND4 input (~6 fF) and ~10 um route
XCD D VSS cparasitic c=1f  ; input, local
XCS s VSS cparasitic c=1f  ; storage node, local
XCQ q VSS cparasitic c=1f  ; local
.ends tx_xtd__dff

.subckt tx_xtd__tg A B G GB VDD VSS
* transmission gate, on while G = 1 / GB = 0: 0.82 || 1.3 kohm ~ 0.5 kohm at the rails (tables/
* ron.txt) into two NAND inputs and a flip-flop or route (~12 fF)
XN A G B VSS sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
XP A GB B VDD sg13_lv_pmos w=1.6u l=0.13u ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u
.ends tx_xtd__tg

.subckt tx_xtd__pol X SP SN XS XN VDD VSS
* polarity select of one aggressor bit: XS = (X == SGN), XN = (X != SGN); SP = SGN, SN = NOT SGN.
* The true copy is the pin itself, so the slower of the two paths is one inverter and one gate.
XI1 X xb VDD VSS tx_xtd__inv wn=1u wp=2u  ; complement, pin load ~5.4 fF; drives two gates into NAND inputs (~14 fF)
XGS1 X XS SP SN VDD VSS tx_xtd__tg  ; XS = X when SGN = 1
XGS0 xb XS SN SP VDD VSS tx_xtd__tg  ; XS = NOT X when SGN = 0
XGN1 xb XN SP SN VDD VSS tx_xtd__tg  ; XN = NOT X when SGN = 1
XGN0 X XN SN SP VDD VSS tx_xtd__tg  ; XN = X when SGN = 0
XCX X VSS cparasitic c=1f  ; input, local
XCXB xb VSS cparasitic c=1f  ; local
XCXS XS VSS cparasitic c=2f  ; to two NAND gates, ~10 um
XCXN XN VSS cparasitic c=2f  ; to two NAND gates, ~10 um
.ends tx_xtd__pol

.subckt tx_xtd__and3 A B C Y VDD VSS
* Y = A & B & C; A (the victim bit) on the NMOS next to the output. Sized for slot E at slow:
* the two stages together ~150 ps there, so a push settles ~200 ps before tx_final's E latch closes
XNA y1 A n1 VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.510p ad=0.510p ps=3.68u pd=3.68u  ; 3-stack, ~ a 0.5 um pull-down
XNB n1 B n2 VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.510p ad=0.510p ps=3.68u pd=3.68u  ; 3-stack
XNC n2 C VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.510p ad=0.510p ps=3.68u pd=3.68u  ; 3-stack
XPA y1 A VDD VDD sg13_lv_pmos w=1.0u l=0.13u ng=1 as=0.340p ad=0.340p ps=2.68u pd=2.68u  ; single pull-up ~ the stack (PMOS Ron*W 3x NMOS, tables/ron.txt)
XPB y1 B VDD VDD sg13_lv_pmos w=1.0u l=0.13u ng=1 as=0.340p ad=0.340p ps=2.68u pd=2.68u
XPC y1 C VDD VDD sg13_lv_pmos w=1.0u l=0.13u ng=1 as=0.340p ad=0.340p ps=2.68u pd=2.68u
XIO y1 Y VDD VSS tx_xtd__inv wn=1u wp=1.6u  ; drives one tx_final latch input (4.3 fF) and ~10 um route at fan-out ~3
XCY1 y1 VSS cparasitic c=1f  ; local
* n1, n2: shared diffusion inside the stack, no wire
.ends tx_xtd__and3

.subckt tx_xtd__pdgate A B C PDENB Y VDD VSS
* Y = A & B & C & NOT PDENB: NAND3 then a NOR2 with the static PDENB, so the pull-down push has
* the push-up's two stages (a NAND4 in their place missed tx_final's E latch at slow)
XNA y1 A n1 VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.510p ad=0.510p ps=3.68u pd=3.68u  ; 3-stack, ~ a 0.5 um pull-down
XNB n1 B n2 VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.510p ad=0.510p ps=3.68u pd=3.68u  ; 3-stack
XNC n2 C VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.510p ad=0.510p ps=3.68u pd=3.68u  ; 3-stack
XPA y1 A VDD VDD sg13_lv_pmos w=1.0u l=0.13u ng=1 as=0.340p ad=0.340p ps=2.68u pd=2.68u  ; single pull-up ~ the stack
XPB y1 B VDD VDD sg13_lv_pmos w=1.0u l=0.13u ng=1 as=0.340p ad=0.340p ps=2.68u pd=2.68u
XPC y1 C VDD VDD sg13_lv_pmos w=1.0u l=0.13u ng=1 as=0.340p ad=0.340p ps=2.68u pd=2.68u
XON Y y1 VSS VSS sg13_lv_nmos w=1.0u l=0.13u ng=1 as=0.340p ad=0.340p ps=2.68u pd=2.68u  ; NOR2: y1 pulls Y low
XOE Y PDENB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.170p ad=0.170p ps=1.68u pd=1.68u  ; PDEN = 0 holds Y low (static)
XOPE n3 PDENB VDD VDD sg13_lv_pmos w=3.2u l=0.13u ng=1 as=1.088p ad=1.088p ps=7.08u pd=7.08u  ; 2-stack: 2x an inverter's 1.6 um
XOPA Y y1 n3 VDD sg13_lv_pmos w=3.2u l=0.13u ng=1 as=1.088p ad=1.088p ps=7.08u pd=7.08u  ; switching input next to the output
XCY1 y1 VSS cparasitic c=1f  ; local
* n1, n2, n3: shared diffusion inside the stacks, no wire
.ends tx_xtd__pdgate

.subckt tx_xtd__side AE AO DE DO SP SN PDENB CKP CKN PU_E PU_O PD_E PD_O VDD VSS
* one neighbour: polarity selects, previous-odd flip-flops, the four push gates.
* The flip-flops store AO(m-1) after its polarity select (AO_s, AO_n), so in slot E the held bit
* reaches its gate two stages after the clock edge (a select behind the flip-flop made slot E
* miss tx_final's E latch at slow).
XPE AE SP SN aes aen VDD VSS tx_xtd__pol  ; AE(m)
XPO AO SP SN aos aon VDD VSS tx_xtd__pol  ; AO(m)
XFS aos CKP CKN ads VDD VSS tx_xtd__dff  ; AO(m-1) == SGN, held through pair m (DR4)
XFN aon CKP CKN adn VDD VSS tx_xtd__dff  ; AO(m-1) != SGN
XUE DE aes adn PU_E VDD VSS tx_xtd__and3  ; slot E push up: AO(m-1) -> AE(m) is the cancelled transition
XUO DO aos aen PU_O VDD VSS tx_xtd__and3  ; slot O push up: AE(m) -> AO(m)
XDE DE aen ads PDENB PD_E VDD VSS tx_xtd__pdgate  ; slot E pull down: the opposite transition, enabled by PDEN
XDO DO aon aes PDENB PD_O VDD VSS tx_xtd__pdgate  ; slot O pull down
XCADS ads VSS cparasitic c=2f  ; to two gates, ~10 um
XCADN adn VSS cparasitic c=2f  ; to two gates, ~10 um
XCPUE PU_E VSS cparasitic c=2f  ; to tx_final, ~10 um
XCPUO PU_O VSS cparasitic c=2f  ; to tx_final, ~10 um
XCPDE PD_E VSS cparasitic c=2f  ; to tx_final, ~10 um
XCPDO PD_O VSS cparasitic c=2f  ; to tx_final, ~10 um
.ends tx_xtd__side

.subckt tx_xtd ALE ALO ARE ARO DE DO SGN PDEN CK800 CK800B PUL_E PUL_O PUR_E PUR_O PDL_E PDL_O PDR_E PDR_O VDD VSS
* ---- clock: one inverter from each pin of the pair (CKP = NOT CK800B, CKN = NOT CK800), so the
* flip-flops close ~45 ps after the edge and the held bits, which change with DE/DO, keep their hold.
* Load: 4 flip-flops x 4.6 um of clock gates ~ 33 fF + ~30 um route (6 fF) ----
XBP CK800B kp VDD VSS tx_xtd__inv wn=1.6u wp=3.2u  ; pin load ~8.6 fF; drives ~39 fF at fan-out 4.5
XBN CK800 kn VDD VSS tx_xtd__inv wn=1.6u wp=3.2u  ; matched to XBP
* ---- SGN: true and complement for the 16 transmission gates (each line ~19 um of gates ~ 35 fF
* + 60 um route); static ----
XS1 SGN sgb VDD VSS tx_xtd__inv wn=0.5u wp=1u  ; pin load ~2.7 fF
XS2 sgb sp VDD VSS tx_xtd__inv wn=2u wp=4u  ; SP = SGN, static: sized for a clean level, not speed
XS3 sp sn VDD VSS tx_xtd__inv wn=2u wp=4u  ; SN = NOT SGN
XCCK CK800 VSS cparasitic c=2f  ; pin to buffer, ~10 um
XCCKB CK800B VSS cparasitic c=2f  ; pin to buffer, ~10 um
XCKP kp VSS cparasitic c=6f  ; to the four flip-flops, ~30 um
XCKN kn VSS cparasitic c=6f  ; ~30 um
XCSG SGN VSS cparasitic c=1f  ; local
XCSGB sgb VSS cparasitic c=1f  ; local
XCSP sp VSS cparasitic c=12f  ; to all gates of both sides, ~60 um
XCSN sn VSS cparasitic c=12f  ; ~60 um
XPDI PDEN pdb VDD VSS tx_xtd__inv wn=0.5u wp=1u  ; PDENB for the four pull-down gates (static)
XCPD PDEN VSS cparasitic c=1f  ; local
XCPDB pdb VSS cparasitic c=4f  ; to the four pull-down gates, ~20 um
XCDE DE VSS cparasitic c=2f  ; inside the block, to four gates, ~10 um
XCDO DO VSS cparasitic c=2f  ; ~10 um
* ---- the two neighbours ----
XL ALE ALO DE DO sp sn pdb kp kn PUL_E PUL_O PDL_E PDL_O VDD VSS tx_xtd__side  ; neighbour L
XR ARE ARO DE DO sp sn pdb kp kn PUR_E PUR_O PDR_E PDR_O VDD VSS tx_xtd__side  ; neighbour R
.ends tx_xtd
