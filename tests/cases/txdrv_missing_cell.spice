* test input: a netlist without tx_pdrv; the txdrv bench must refuse it before any simulation
.subckt tx_driver GM GPL0 GPL1 GPL2 GPL3 GNL0 GNL1 GNL2 GNL3 GPR0 GPR1 GPR2 GPR3 GNR0 GNR1 GNR2 GNR3 PAD VDD VSS
.ends tx_driver
.subckt io_pad PAD CORE VDD VSS
.ends io_pad
.subckt rx_term IN VDD VSS
.ends rx_term
