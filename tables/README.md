# Sizing tables

Written by `make tables` (`python3 tables/sweep.py`, about 25 s: six ngspice decks, typ, slow and
fast, a DC part and a transient part each, two at a time). Every `.txt` file starts with the
generator line and states its conditions in its comment lines; `sweep.parse_table()` reads them
back and refuses a garbled one. Do not edit them by hand: change the generator and run it again.

| file | what | use |
|---|---|---|
| gmid_nmos.txt, gmid_pmos.txt | gm/ID, ID/W, gm/gds, fT, Cgg/W against \|VGS\| at \|VDS\| = 0.6 V; L = 0.13, 0.2, 0.5 um at typ, 0.13 um at slow and fast | pick gm/ID for the stage, read ID/W, W = ID / (ID/W); the gain (gm/gds) and fT at that point |
| ron.txt | Ron*W (large signal, \|VDS\|/ID) and W/gds at \|VDS\| = 50 mV and 0.3 V, L = 0.13 um, gate at the rail; source on its rail, or at VDD/2 (transmission gate) | switch width W = ron_w / R at the corner that sets the limit |
| delay.txt | inverter (Wn = 1 um, Wp/Wn = 1.5, 2, 2.5) delay and 20-80 % transition into FO4 and into 20 fF; inverter input capacitance; gate capacitance per um; drain junction capacitance per um | pre-driver tapering, wire-load and fanout estimates |
| gmid.png | gm/ID against ID/W and fT against gm/ID | a glance at the gm/ID tables |

A few numbers at typ, from the last run: nmos Ron*W 655 ohm*um at 50 mV (910 at slow), pmos
2.07 kohm*um (2.82 at slow); FO4 delay 69 to 76 ps at typ, 96 to 106 ps at slow, 50 to 56 ps at
fast; inverter input capacitance 2.0 fF per um of total gate width; drain junction 0.35 fF/um
(nmos, averaged over 0..VDD, one finger of 1 um).
