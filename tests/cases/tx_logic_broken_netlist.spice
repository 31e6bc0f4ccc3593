* a cell netlist with its first block missing (tx_ser8to2 is not defined): the bench must stop
.subckt tx_xtd ALE ALO ARE ARO DE DO SGN PDEN CK800 CK800B PUL_E PUL_O PUR_E PUR_O PDL_E PDL_O PDR_E PDR_O VDD VSS
XCA ALE VSS cparasitic c=1f
.ends tx_xtd
.subckt tx_final DE DO PUL_E PUL_O PUR_E PUR_O PDL_E PDL_O PDR_E PDR_O CK800 CK800B D PUL PUR PDL PDR VDD VSS
XCD D VSS cparasitic c=1f
.ends tx_final
