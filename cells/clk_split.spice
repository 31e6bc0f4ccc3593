* clk_split: one lane's phase splitter, CK from the clock bus to CKP and CKN

.subckt clk_split CK CKP CKN VDD VSS
* ---- CKP: two inverters
XN1 X CK VSS VSS sg13_lv_nmos w=3u l=0.13u ng=2 as=1.02p ad=0.57p ps=7.36u pd=3.76u          ; drives XN3/XP3 (~42 fF) at fan-out 2: its delay is what the gate XNT/XPT matches
XP1 X CK VDD VDD sg13_lv_pmos w=7.5u l=0.13u ng=2 as=2.55p ad=1.43p ps=16.36u pd=8.26u       ; Wp/Wn 2.5 as XP3
XN3 CKP X VSS VSS sg13_lv_nmos w=6u l=0.13u ng=4 as=1.59p ad=1.14p ps=11.12u pd=7.52u         ; slicer 0 tail and resets, rx_des CKP pin, 24 fF route: ~65 fF at fan-out 1.5
XP3 CKP X VDD VDD sg13_lv_pmos w=15u l=0.13u ng=4 as=3.98p ad=2.85p ps=24.62u pd=16.52u      ; Wp/Wn 2.5: rise and fall edges alike at every corner
* ---- CKN: always-on gate, then an inverter equal to XN3/XP3
XNT Y VDD CK VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u          ; n side of the gate: carries Y's falling edge against XP1's rising X
XPT Y VSS CK VDD sg13_lv_pmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u         ; p side: carries Y's rising edge against XN1's falling X
XN4 CKN Y VSS VSS sg13_lv_nmos w=6u l=0.13u ng=4 as=1.59p ad=1.14p ps=11.12u pd=7.52u         ; equal to XN3, equal loads: both phases leave equal stages
XP4 CKN Y VDD VDD sg13_lv_pmos w=15u l=0.13u ng=4 as=3.98p ad=2.85p ps=24.62u pd=16.52u      ; equal to XP3
* ---- estimated wire loads (0.2 fF/um of route)
XWX X VSS cparasitic c=2f       ; XN1/XP1 drains to XN3/XP3 gates, ~10 um
XWY Y VSS cparasitic c=2f       ; gate to XN4/XP4 gates, ~10 um, as X
XWCK CK VSS cparasitic c=2f     ; pin to XN1/XP1 and the gate, ~10 um
XWP CKP VSS cparasitic c=1f     ; to the cell edge, ~5 um (the route to slicer 0 and rx_des is in the lane)
XWN CKN VSS cparasitic c=1f     ; to the cell edge, ~5 um
.ends clk_split
