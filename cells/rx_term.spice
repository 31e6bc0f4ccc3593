* rx_term: 50 ohm far-end termination

.subckt rx_term IN VDD VSS
* 2 x 20 um of width holds the 11.4 mA peak at 0.29 mA per um. The kit's EM limit was not
* checked, because no rule deck for it is on this machine in a readable form.
XRA IN VSS VSS rppd w=20u l=7.43u b=0   ; stripe A, 100 ohm: 260 ohm/sq x 7.43/20 sq = 96.6 ohm body + 2 x 35 ohm*um / 20 um heads
XRB IN VSS VSS rppd w=20u l=7.43u b=0   ; stripe B, 100 ohm, parallel with A: 50 ohm, 2 x 20 um of width for current
XCIN IN VSS cparasitic c=10f            ; route pad -> termination, about 50 um at 0.2 fF/um
.ends rx_term
