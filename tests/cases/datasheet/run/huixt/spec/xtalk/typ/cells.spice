.subckt tx_driver GM PAD VDD VSS
XM1 PAD GM VSS VSS sg13_lv_nmos w=2u l=0.13u
XW1 PAD VSS cparasitic c=2f
.ends
