* test input: a netlist without tx_xtd; the xtalk bench must refuse it before any simulation
.subckt tx_final DE DO PUL_E PUL_O PUR_E PUR_O PDL_E PDL_O PDR_E PDR_O CK800 CK800B D PUL PUR PDL PDR VDD VSS
.ends tx_final
.subckt tx_pdrv D PUL PUR PDL PDR XM0 XM1 XM2 XM3 GM GPL0 GPL1 GPL2 GPL3 GNL0 GNL1 GNL2 GNL3 GPR0 GPR1 GPR2 GPR3 GNR0 GNR1 GNR2 GNR3 VDD VSS
.ends tx_pdrv
.subckt tx_driver GM GPL0 GPL1 GPL2 GPL3 GNL0 GNL1 GNL2 GNL3 GPR0 GPR1 GPR2 GPR3 GNR0 GNR1 GNR2 GNR3 PAD VDD VSS
.ends tx_driver
.subckt io_pad PAD CORE VDD VSS
.ends io_pad
.subckt rx_term IN VDD VSS
.ends rx_term
