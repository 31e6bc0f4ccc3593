* io_pad: pad capacitance, ESD diodes and strap to the core

.subckt io_pad PAD CORE VDD VSS
* The kit's bondpad model is empty, so the pad metal is drawn as cap_cmim.
XCPAD PAD VSS cap_cmim w=6.05u l=6.05u  ; 6.05 x 6.05 um at ~1.5 fF/um^2: the pad metal share of 150 fF less ~52 fF of diodes, ~33 fF of the strap rppd to substrate and ~7 fF of wire
XDP VDD PAD VSS diodevdd_2kv  ; PAD to VDD clamp, ~23 fF at 0.3 V (0.9 V reverse)
XDN VDD PAD VSS diodevss_2kv  ; VSS to PAD clamp, ~29 fF at 0.3 V (0.3 V reverse)
* The strap is a short rppd because the netlist check accepts no Rparasitic. tx_driver's
* main rppd is sized with its 1.0 ohm.
XRS PAD CORE VSS rppd w=200u l=0.5u b=0  ; strap, 1.0 ohm: 12 mA peak at 0.06 mA/um, short so the head resistance holds its spread to +-5 %
XCW1 PAD VSS cparasitic c=5f   ; pad-ring routing to the clamps, ~25 um
XCW2 CORE VSS cparasitic c=2f  ; strap, ~10 um
.ends io_pad
