* rx_term: far-end line termination, 50 ohm rppd from IN to VSS, untrimmed.
* One instance ends the data line, one the forwarded-clock line (behind io_pad).
*
* Resistance, measured by benches/rxfront.py (DC, 0.3 V across IN):
*   typ 50.0 ohm, slow (wcs, 125 C) 55.8 ohm, fast (bcs, -40 C) 44.9 ohm;
*   row 44 to 57 ohm. The spread is the kit's rppd sheet spread (234/260/286 ohm/sq)
*   and its +170 ppm/K; the driver's rppd moves the same way, so the swing holds.
* Sizing: two equal stripes of 100 ohm in parallel.
*   each stripe: 260 ohm/sq * 7.43/20 sq = 96.6 ohm body + 2 * 35 ohm*um / 20 um = 3.5 ohm heads
*   (head resistance of the kit's rppd model, measured: a 2u x 4u rppd reads 552 ohm, 520 of body).
*   Width 2 x 20 um keeps the peak current (0.57 V / 50 ohm = 11.4 mA) at 0.29 mA per um of
*   resistor width, a conservative density for poly resistors (the kit's EM limit was not checked
*   here: no rule deck for it is on this machine in a readable form).
* Capacitance at IN: rppd body to substrate about 2 x 8 fF (kit model, ca 0.09 fF/um^2 over half the
*   area at each end) plus the route from the pad, so the line sees about 25 fF besides io_pad.
.subckt rx_term IN VDD VSS
XRA IN VSS VSS rppd w=20u l=7.43u b=0   ; stripe A, 100 ohm: see header
XRB IN VSS VSS rppd w=20u l=7.43u b=0   ; stripe B, 100 ohm, parallel with A: 50 ohm, 2 x 20 um of width for current
XCIN IN VSS cparasitic c=10f            ; route pad -> termination, about 50 um at 0.2 fF/um
.ends rx_term
