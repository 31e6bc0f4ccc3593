* clk_fanout15: the clock load of the bus's 15 other lanes on clk_rx's output (Huixt, IHP SG13G2).
*
* One clk_rx drives the clock bus of the 16 lanes of a bus (the energy row charges each lane 1/16 of
* the clock lane); each lane takes CK into its own phase splitter, clk_split, which drives its
* slicers and rx_des. The lane deck instantiates this lane's splitter itself; this subcircuit adds
* the splitter inputs of the 15 other lanes, each device a copy of one that CK drives (m=15), with
* the loads those devices see, and the bus wire.
*
* Per lane (cells/clk_split.spice): the CKP inverter XN1/XP1 (1.5 / 3.75 um), whose output X carries
* XN3/XP3's gates (3 / 7.5 um, about 21 fF) and 2 fF of wire; the always-on gate XNT/XPT
* (1.5 / 3 um) from CK to Y, which carries XN4/XP4's gates and 2 fF of wire; 2 fF of pin wire.
* XN4/XP4's output here carries its own drains and 1 fF, not the slicer and rx_des pins: their
* Miller charge comes back to CK only through the gate. benches/clkrx.py compares this load's
* charge per edge with one lane's real splitter input at each corner (clkload_err_pct); keep it
* within +-10 % when clk_split changes.
*
* Bus wire: 16 lanes at 40 um pitch, 0.64 mm of clock route at about 0.2 fF/um: 128 fF, lumped (a
* 2 um top-metal route is a few ohm end to end, so its RC is well under 1 ps against the 0.7 pF
* it carries), and 15 lane taps of 4 fF.
.subckt clk_fanout15 CK VDD VSS
* ---- XN1/XP1 of 15 lanes
XN1 X CK VSS VSS sg13_lv_nmos w=3u l=0.13u ng=2 m=15 as=1.02p ad=0.57p ps=7.36u pd=3.76u  ; clk_split XN1, 15 lanes
XP1 X CK VDD VDD sg13_lv_pmos w=7.5u l=0.13u ng=2 m=15 as=2.55p ad=1.43p ps=16.36u pd=8.26u ; clk_split XP1, 15 lanes
XWX X VSS cparasitic c=660f   ; 15 x (XN3/XP3 gates ~42 fF + 2 fF wire)
* ---- XNT/XPT and XN4/XP4 of 15 lanes
XNT Y VDD CK VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=15 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; clk_split XNT, 15 lanes
XPT Y VSS CK VDD sg13_lv_pmos w=6u l=0.13u ng=2 m=15 as=2.04p ad=1.14p ps=13.36u pd=6.76u    ; clk_split XPT, 15 lanes
XN4 Z Y VSS VSS sg13_lv_nmos w=6u l=0.13u ng=4 m=15 as=1.59p ad=1.14p ps=11.12u pd=7.52u     ; clk_split XN4, 15 lanes
XP4 Z Y VDD VDD sg13_lv_pmos w=15u l=0.13u ng=4 m=15 as=3.98p ad=2.85p ps=24.62u pd=16.52u  ; clk_split XP4, 15 lanes
XWY Y VSS cparasitic c=30f    ; 15 x 2 fF of wire
XWZ Z VSS cparasitic c=15f    ; 15 x 1 fF at the cell edge
* ---- pin wires of the 15 splitters, their bus taps and the bus route
XWCK CK VSS cparasitic c=30f     ; 15 x 2 fF of pin wire inside clk_split
XWT CK VSS cparasitic c=60f      ; 15 bus taps, ~20 um each
XWB CK VSS cparasitic c=128f     ; bus route, 16 x 40 um = 640 um at 0.2 fF/um
.ends clk_fanout15
