* io_pad: pad of the Huixt lane (IHP SG13G2): pad metal capacitance drawn as cap_cmim (the kit's
* bondpad model is empty), the kit's 2 kV ESD diodes to VDD and VSS, and a short rppd strap to the core.
* Budget: 150 fF total at PAD, 0.3 V, typ (cap_cmim + both diode junctions + strap + wire).
* Measured (benches/txdrv.py, ac at 100 MHz, PAD at 0.3 V): 149.8 / 159.1 / 140.9 fF typ / slow / fast.
* The strap PAD -> CORE is a small rppd (the sign-off netlist check accepts no Rparasitic): one
* stripe 200 um wide, 0.5 um long, (130 + 70) ohm*um / 200 um = 1.0 ohm, which also
* stands for the strap's vias; tx_driver's main rppd is sized with it (50 ohm at PAD).
.subckt io_pad PAD CORE VDD VSS
XCPAD PAD VSS cap_cmim w=6.05u l=6.05u  ; 6.05 x 6.05 um at ~1.5 fF/um^2: the pad metal share of 150 fF less ~52 fF of diodes, ~33 fF of the strap rppd to substrate and ~7 fF of wire
XDP VDD PAD VSS diodevdd_2kv  ; PAD to VDD clamp, ~23 fF at 0.3 V (0.9 V reverse)
XDN VDD PAD VSS diodevss_2kv  ; VSS to PAD clamp, ~29 fF at 0.3 V (0.3 V reverse)
XRS PAD CORE VSS rppd w=200u l=0.5u b=0  ; strap, 1.0 ohm: 12 mA peak at 0.06 mA/um, short so the head resistance holds its spread to +-5 %
XCW1 PAD VSS cparasitic c=5f   ; pad-ring routing to the clamps, ~25 um
XCW2 CORE VSS cparasitic c=2f  ; strap, ~10 um
.ends io_pad
