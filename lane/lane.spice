* lane: the Huixt victim lane and its forwarded-clock lane, from the word inputs to the
* deserialised words (IHP SG13G2, sg13_lv, 1.2 V). Leaf cells from cells/ (doc/interfaces.md),
* the clock fan-out load from lane/clkload.spice; the channel is outside, in the deck.
*
*   lane__tx   victim TX: tx_ser8to2 -> tx_xtd -> tx_final -> tx_pdrv -> tx_driver -> io_pad -> TXPAD
*   lane__ctx  clock TX:  tx_final (DE tied high, DO tied low, pushes tied low) -> tx_pdrv (code
*              off) -> tx_driver -> io_pad -> CTXPAD; clocked by CKC/CKCB, the forwarded phase
*   lane__rx   RX: RXPAD -> io_pad -> rx_term, two rx_slicer (VREF from rx_vref) -> rx_des;
*              CRXPAD -> io_pad -> rx_term, clk_rx -> CK (the bus, with clk_fanout15 for the other
*              lanes' splitters) -> this lane's clk_split -> CKP/CKN -> slicers and rx_des
*
* Supplies: VDDL feeds the victim lane (TX, RX data path with its own clk_split, Vref); VDDC feeds
* the clock lane (its tx_final copy, tx_pdrv, tx_driver, both clock-line pads and terminations,
* clk_rx and the clock fan-out load), so a bench measures the clock lane apart and shares it over
* 16 lanes.
* Codes are ports, driven by the bench or the logic: XM3..XM0 (crosstalk magnitude), SGN (its
* sign), PDEN (pull-down pushes), VC6..VC0 (Vref), TA4..TA0 / TB4..TB0 (slicer 0 / 1 trim),
* CALA / CALB (slicer 0 / 1 calibration). Tie-offs go straight to the rails.
*
* Wire loads between blocks: cparasitic at 0.2 fF/um of the estimated route, written beside each
* (floor plan: TX column 150 um tall beside its pad, RX column beside its pads, the clock
* receiver between the two slicers; each cell carries its own internal loads).

* ---------------------------------------------------------------- victim transmitter
.subckt lane__tx D0 D1 D2 D3 D4 D5 D6 D7 CK200 CK200B CK400 CK400B CK800 CK800B
+ ALE ALO ARE ARO SGN PDEN XM0 XM1 XM2 XM3 PAD VDD VSS
XSER D0 D1 D2 D3 D4 D5 D6 D7 CK200 CK200B CK400 CK400B CK800 CK800B de do VDD VSS tx_ser8to2
XXTD ALE ALO ARE ARO de do SGN PDEN CK800 CK800B pul_e pul_o pur_e pur_o pdl_e pdl_o pdr_e pdr_o
+ VDD VSS tx_xtd
XFIN de do pul_e pul_o pur_e pur_o pdl_e pdl_o pdr_e pdr_o CK800 CK800B d pul pur pdl pdr VDD VSS tx_final
XPDRV d pul pur pdl pdr XM0 XM1 XM2 XM3 gm gpl0 gpl1 gpl2 gpl3 gnl0 gnl1 gnl2 gnl3
+ gpr0 gpr1 gpr2 gpr3 gnr0 gnr1 gnr2 gnr3 VDD VSS tx_pdrv
XDRV gm gpl0 gpl1 gpl2 gpl3 gnl0 gnl1 gnl2 gnl3 gpr0 gpr1 gpr2 gpr3 gnr0 gnr1 gnr2 gnr3 out VDD VSS tx_driver
XPAD PAD out VDD VSS io_pad
* word and stream inputs from the logic edge of the column
XCD0 D0 VSS cparasitic c=10f       ; word bit from the TX logic, ~50 um
XCD1 D1 VSS cparasitic c=10f       ; ~50 um
XCD2 D2 VSS cparasitic c=10f       ; ~50 um
XCD3 D3 VSS cparasitic c=10f       ; ~50 um
XCD4 D4 VSS cparasitic c=10f       ; ~50 um
XCD5 D5 VSS cparasitic c=10f       ; ~50 um
XCD6 D6 VSS cparasitic c=10f       ; ~50 um
XCD7 D7 VSS cparasitic c=10f       ; ~50 um
XCALE ALE VSS cparasitic c=16f     ; neighbour L stream, from the bus edge, ~80 um
XCALO ALO VSS cparasitic c=16f     ; ~80 um
XCARE ARE VSS cparasitic c=16f     ; neighbour R stream, ~80 um
XCARO ARO VSS cparasitic c=16f     ; ~80 um
* clocks: CK800/CK800B run the length of the column (serialiser, detectors, final stage)
XCK8 CK800 VSS cparasitic c=24f    ; ~120 um along three cells
XCK8B CK800B VSS cparasitic c=24f  ; ~120 um, routed beside CK800
XCK4 CK400 VSS cparasitic c=8f     ; serialiser only, ~40 um
XCK4B CK400B VSS cparasitic c=8f   ; ~40 um
XCK2 CK200 VSS cparasitic c=8f     ; serialiser only, ~40 um
XCK2B CK200B VSS cparasitic c=8f   ; ~40 um
* half-rate pairs and push bits between the logic cells
XCDE de VSS cparasitic c=8f        ; serialiser -> detectors and final stage, ~40 um
XCDO do VSS cparasitic c=8f        ; ~40 um
XCPUE pul_e VSS cparasitic c=4f    ; detectors -> final stage, ~20 um
XCPUO pul_o VSS cparasitic c=4f    ; ~20 um
XCPRE pur_e VSS cparasitic c=4f    ; ~20 um
XCPRO pur_o VSS cparasitic c=4f    ; ~20 um
XCNLE pdl_e VSS cparasitic c=4f    ; ~20 um
XCNLO pdl_o VSS cparasitic c=4f    ; ~20 um
XCNRE pdr_e VSS cparasitic c=4f    ; ~20 um
XCNRO pdr_o VSS cparasitic c=4f    ; ~20 um
* retimed bits into the pre-driver: equal lengths, so the final stage's skew budget holds
XCFD d VSS cparasitic c=4f         ; final stage -> pre-driver, ~20 um
XCFUL pul VSS cparasitic c=4f      ; ~20 um, matched to d
XCFUR pur VSS cparasitic c=4f      ; ~20 um, matched to d
XCFDL pdl VSS cparasitic c=4f      ; ~20 um, matched to d
XCFDR pdr VSS cparasitic c=4f      ; ~20 um, matched to d
* codes (static)
XCXM0 XM0 VSS cparasitic c=6f      ; from the register block, ~30 um
XCXM1 XM1 VSS cparasitic c=6f      ; ~30 um
XCXM2 XM2 VSS cparasitic c=6f      ; ~30 um
XCXM3 XM3 VSS cparasitic c=6f      ; ~30 um
XCSGN SGN VSS cparasitic c=6f      ; ~30 um
XCPDEN PDEN VSS cparasitic c=6f    ; ~30 um
* pre-driver -> driver gate buses (the driver carries the bus along its fingers itself)
XCGM gm VSS cparasitic c=6f        ; pre-driver output to the main switch's bus, ~30 um
XCGPL0 gpl0 VSS cparasitic c=3f    ; leg gates, ~15 um each
XCGPL1 gpl1 VSS cparasitic c=3f    ; ~15 um
XCGPL2 gpl2 VSS cparasitic c=3f    ; ~15 um
XCGPL3 gpl3 VSS cparasitic c=3f    ; ~15 um
XCGNL0 gnl0 VSS cparasitic c=3f    ; ~15 um
XCGNL1 gnl1 VSS cparasitic c=3f    ; ~15 um
XCGNL2 gnl2 VSS cparasitic c=3f    ; ~15 um
XCGNL3 gnl3 VSS cparasitic c=3f    ; ~15 um
XCGPR0 gpr0 VSS cparasitic c=3f    ; ~15 um
XCGPR1 gpr1 VSS cparasitic c=3f    ; ~15 um
XCGPR2 gpr2 VSS cparasitic c=3f    ; ~15 um
XCGPR3 gpr3 VSS cparasitic c=3f    ; ~15 um
XCGNR0 gnr0 VSS cparasitic c=3f    ; ~15 um
XCGNR1 gnr1 VSS cparasitic c=3f    ; ~15 um
XCGNR2 gnr2 VSS cparasitic c=3f    ; ~15 um
XCGNR3 gnr3 VSS cparasitic c=3f    ; ~15 um
XCOUT out VSS cparasitic c=8f      ; driver output to the pad strap, ~40 um of wide metal
.ends lane__tx

* ---------------------------------------------------------------- clock transmitter
* The data path's copy: the same tx_final, tx_pdrv and tx_driver, so the forwarded clock has the
* data path's CK800-to-pad latency by construction. DE = 1 and DO = 0 give one period of the
* clock per CK800 period (high in the DE half); the crosstalk segment is off (pushes and code low).
.subckt lane__ctx CK CKB PAD VDD VSS
XFIN VDD VSS VSS VSS VSS VSS VSS VSS VSS VSS CK CKB d pul pur pdl pdr VDD VSS tx_final
XPDRV d pul pur pdl pdr VSS VSS VSS VSS gm gpl0 gpl1 gpl2 gpl3 gnl0 gnl1 gnl2 gnl3
+ gpr0 gpr1 gpr2 gpr3 gnr0 gnr1 gnr2 gnr3 VDD VSS tx_pdrv
XDRV gm gpl0 gpl1 gpl2 gpl3 gnl0 gnl1 gnl2 gnl3 gpr0 gpr1 gpr2 gpr3 gnr0 gnr1 gnr2 gnr3 out VDD VSS tx_driver
XPAD PAD out VDD VSS io_pad
XCCK CK VSS cparasitic c=16f       ; forwarded phase from the clock edge of the die, ~80 um
XCCKB CKB VSS cparasitic c=16f     ; ~80 um, beside CK
XCFD d VSS cparasitic c=4f         ; as the data lane's d, ~20 um
XCFUL pul VSS cparasitic c=1f      ; unused push bit, local
XCFUR pur VSS cparasitic c=1f      ; local
XCFDL pdl VSS cparasitic c=1f      ; local
XCFDR pdr VSS cparasitic c=1f      ; local
XCGM gm VSS cparasitic c=6f        ; as the data lane, ~30 um
XCGPL0 gpl0 VSS cparasitic c=1f    ; legs held off, local
XCGPL1 gpl1 VSS cparasitic c=1f    ; local
XCGPL2 gpl2 VSS cparasitic c=1f    ; local
XCGPL3 gpl3 VSS cparasitic c=1f    ; local
XCGNL0 gnl0 VSS cparasitic c=1f    ; local
XCGNL1 gnl1 VSS cparasitic c=1f    ; local
XCGNL2 gnl2 VSS cparasitic c=1f    ; local
XCGNL3 gnl3 VSS cparasitic c=1f    ; local
XCGPR0 gpr0 VSS cparasitic c=1f    ; local
XCGPR1 gpr1 VSS cparasitic c=1f    ; local
XCGPR2 gpr2 VSS cparasitic c=1f    ; local
XCGPR3 gpr3 VSS cparasitic c=1f    ; local
XCGNR0 gnr0 VSS cparasitic c=1f    ; local
XCGNR1 gnr1 VSS cparasitic c=1f    ; local
XCGNR2 gnr2 VSS cparasitic c=1f    ; local
XCGNR3 gnr3 VSS cparasitic c=1f    ; local
XCOUT out VSS cparasitic c=8f      ; as the data lane, ~40 um
.ends lane__ctx

* ---------------------------------------------------------------- receiver
.subckt lane__rx PAD CPAD VC0 VC1 VC2 VC3 VC4 VC5 VC6 CALA TA0 TA1 TA2 TA3 TA4
+ CALB TB0 TB1 TB2 TB3 TB4 DOUT0 DOUT1 DOUT2 DOUT3 DOUT4 DOUT5 DOUT6 DOUT7 WCLK VDD VDDC VSS
* data
XPAD PAD din VDD VSS io_pad
XTERM din VDD VSS rx_term
XVREF VC0 VC1 VC2 VC3 VC4 VC5 VC6 vref VDD VSS rx_vref
XSLA din vref ckp CALA TA0 TA1 TA2 TA3 TA4 qe qeb VDD VSS rx_slicer   ; slicer 0: CKP, even bits
XSLB din vref ckn CALB TB0 TB1 TB2 TB3 TB4 qo qob VDD VSS rx_slicer   ; slicer 1: CKN, odd bits
XDES qe qo ckp ckn DOUT0 DOUT1 DOUT2 DOUT3 DOUT4 DOUT5 DOUT6 DOUT7 WCLK VDD VSS rx_des
* forwarded clock
XCPAD CPAD cin VDDC VSS io_pad
XCTERM cin VDDC VSS rx_term
XCKRX cin ck VDDC VSS clk_rx
XFAN ck VDDC VSS clk_fanout15                               ; the bus's other 15 lanes' splitters on this clock
XSPL ck ckp ckn VDD VSS clk_split                           ; this lane's phase splitter, on the lane's supply
* wire loads
XCIN din VSS cparasitic c=16f       ; pad strap -> termination and both slicer inputs, ~80 um
XCVREF vref VSS cparasitic c=12f   ; ladder -> both slicers, ~60 um
XCQE qe VSS cparasitic c=6f        ; slicer 0 -> deserialiser, ~30 um
XCQO qo VSS cparasitic c=6f        ; slicer 1 -> deserialiser, ~30 um
XCQEB qeb VSS cparasitic c=1f      ; unused complement, local
XCQOB qob VSS cparasitic c=1f      ; unused complement, local
XCCK ck VSS cparasitic c=4f        ; bus tap -> splitter, ~20 um
XCCKP ckp VSS cparasitic c=24f     ; splitter -> slicer 0 and deserialiser, ~120 um
XCCKN ckn VSS cparasitic c=24f     ; splitter -> slicer 1 and deserialiser, ~120 um, matched
XCCIN cin VSS cparasitic c=10f     ; clock pad strap -> termination and receiver, ~50 um
XCD0 DOUT0 VSS cparasitic c=10f    ; word to the RX logic, ~50 um
XCD1 DOUT1 VSS cparasitic c=10f    ; ~50 um
XCD2 DOUT2 VSS cparasitic c=10f    ; ~50 um
XCD3 DOUT3 VSS cparasitic c=10f    ; ~50 um
XCD4 DOUT4 VSS cparasitic c=10f    ; ~50 um
XCD5 DOUT5 VSS cparasitic c=10f    ; ~50 um
XCD6 DOUT6 VSS cparasitic c=10f    ; ~50 um
XCD7 DOUT7 VSS cparasitic c=10f    ; ~50 um
XCWCLK WCLK VSS cparasitic c=10f   ; ~50 um
XCVC0 VC0 VSS cparasitic c=6f      ; codes from the register block, ~30 um
XCVC1 VC1 VSS cparasitic c=6f      ; ~30 um
XCVC2 VC2 VSS cparasitic c=6f      ; ~30 um
XCVC3 VC3 VSS cparasitic c=6f      ; ~30 um
XCVC4 VC4 VSS cparasitic c=6f      ; ~30 um
XCVC5 VC5 VSS cparasitic c=6f      ; ~30 um
XCVC6 VC6 VSS cparasitic c=6f      ; ~30 um
XCCALA CALA VSS cparasitic c=6f    ; ~30 um
XCTA0 TA0 VSS cparasitic c=6f      ; ~30 um
XCTA1 TA1 VSS cparasitic c=6f      ; ~30 um
XCTA2 TA2 VSS cparasitic c=6f      ; ~30 um
XCTA3 TA3 VSS cparasitic c=6f      ; ~30 um
XCTA4 TA4 VSS cparasitic c=6f      ; ~30 um
XCCALB CALB VSS cparasitic c=6f    ; ~30 um
XCTB0 TB0 VSS cparasitic c=6f      ; ~30 um
XCTB1 TB1 VSS cparasitic c=6f      ; ~30 um
XCTB2 TB2 VSS cparasitic c=6f      ; ~30 um
XCTB3 TB3 VSS cparasitic c=6f      ; ~30 um
XCTB4 TB4 VSS cparasitic c=6f      ; ~30 um
.ends lane__rx

* ---------------------------------------------------------------- the lane
* Ports: TX words and clocks, neighbour streams, TX codes, forwarded phase; the four pads
* (TXPAD, CTXPAD near end; RXPAD, CRXPAD far end); RX codes; words out; supplies.
.subckt lane D0 D1 D2 D3 D4 D5 D6 D7 CK200 CK200B CK400 CK400B CK800 CK800B
+ ALE ALO ARE ARO SGN PDEN XM0 XM1 XM2 XM3 CKC CKCB TXPAD CTXPAD RXPAD CRXPAD
+ VC0 VC1 VC2 VC3 VC4 VC5 VC6 CALA TA0 TA1 TA2 TA3 TA4 CALB TB0 TB1 TB2 TB3 TB4
+ DOUT0 DOUT1 DOUT2 DOUT3 DOUT4 DOUT5 DOUT6 DOUT7 WCLK VDDL VDDC VSS
XTX D0 D1 D2 D3 D4 D5 D6 D7 CK200 CK200B CK400 CK400B CK800 CK800B
+ ALE ALO ARE ARO SGN PDEN XM0 XM1 XM2 XM3 TXPAD VDDL VSS lane__tx
XCTX CKC CKCB CTXPAD VDDC VSS lane__ctx
XRX RXPAD CRXPAD VC0 VC1 VC2 VC3 VC4 VC5 VC6 CALA TA0 TA1 TA2 TA3 TA4
+ CALB TB0 TB1 TB2 TB3 TB4 DOUT0 DOUT1 DOUT2 DOUT3 DOUT4 DOUT5 DOUT6 DOUT7 WCLK VDDL VDDC VSS lane__rx
.ends lane
