# Crossed corners

The locked corners tie process, supply, temperature and passives together: typ (tt, 1.20 V,
25 C), slow (ss, 1.14 V, 125 C, passives wcs) and fast (ff, 1.26 V, -40 C, passives bcs). The
specification's ranges also allow the crossings below, which the locked corners never reach. We ran
each block's shortest bench once at each crossing, outside CI, before closing the corners.

| crossing | process | supply | temperature | passives (res, cap, hbt) |
|---|---|---|---|---|
| ss_cold | ss | 1.14 V | -40 C | wcs |
| ff_hot_low | ff | 1.14 V | 125 C | bcs |
| ss_hot_bcs | ss | 1.14 V | 125 C | bcs |
| ff_cold_wcs | ff | 1.26 V | -40 C | wcs |

`make crossed` (benches/crossed.py) writes one corner header per crossing under build/crossed/
and runs every bench there with its own run folder. Every figure below is from the schematic
(first-cut transistors on the kit's models with estimated wire loads), from that run. The slicer
figures come from the rxfront bench's slicer runs alone (termination, trim search and the +-20 mV
resolve run), with VREF from a stiff 0.3 V source through 50 ohm. The rx_vref part of that bench
(ladder, settling, kick-back) was not run here, because rx_vref is being redesigned and its crossings
are run with the new ladder. The channel check takes only a temperature, and -40 and 125 C are
already the fast and slow corners' own. The blocks bench runs on the schematic cells with the
drawn slicer's extracted netlist, as in sign-off, and has been run at ss_cold alone. Its sampling
placement there is in doc/design-notes.md ("Sampling placement at ss, 1.14 V, -40 C").

## Results

The clkrx and handoff figures are with clk_rx after the fix below and before the phase splitter in
each lane (design notes, "Receiver clock through a phase splitter in each lane"). With the splitter
only ss_cold was run again, by the row clk_fanout_skew_cold: skew -3.1 ps, duty 0.39 %, edges 81.7 ps,
delay 245.3 ps (schematic clk_rx and clk_split, extracted slicers' load). A miss names the crossings
where it occurs.

| bench | figure | row or budget | ss_cold | ff_hot_low | ss_hot_bcs | ff_cold_wcs | result |
|---|---|---|---|---|---|---|---|
| tx_logic | bit errors, push errors | 0 | 0, 0 | 0, 0 | 0, 0 | 0, 0 | pass |
| tx_logic | tx_final output-to-output skew | <= 5 ps | 1.06 ps | 0.41 ps | 1.02 ps | 0.44 ps | pass |
| tx_logic | serialiser worst margin, % of half period | >= 20 | 44.3 | 46.1 | 44.1 | 46.8 | pass |
| tx_logic | tx_final hold, % of half period | | 23.6 | 15.4 | 23.5 | 12.5 | |
| txdrv | main segment impedance, up / down | 50 ohm +-12 % | 54.5 / 53.7 | 45.6 / 48.0 | 48.8 / 49.0 | 51.4 / 52.2 | pass |
| txdrv | one half at full code | about 140 ohm | 141 ohm | 118 ohm | 125 ohm | 134 ohm | |
| txdrv | pad capacitance | 150 fF | 153.8 fF | 146.7 fF | 146.7 fF | 153.3 fF | |
| txdrv | main-to-push skew at the driver gates | <= 10 ps | 24.1 ps | 11.9 ps | 16.5 ps | 6.6 ps | miss: ss_cold, ff_hot_low, ss_hot_bcs |
| txdrv | main-to-push skew at the pad | | 7.8 ps | 3.4 ps | 4.6 ps | 10.9 ps | |
| txdrv | gate edges, 20-80 % | 40 to 80 ps | 62 to 77 ps | 46 to 64 ps | 66 to 83 ps | 36 to 48 ps | miss: ss_hot_bcs, ff_cold_wcs |
| xtalk | span, both halves, % of swing (xtalk_span) | >= 20 (budget 22) | 26.9 | 26.7 | 28.3 | 25.6 | pass |
| xtalk | steps, monotonic, zero in LSB, misplaced pushes | >= 8, 1, <= 0.5, 0 | 15, 1, 0.0, 0 | 15, 1, 0.0, 0 | 15, 1, 0.0, 0 | 15, 1, 0.0, 0 | pass |
| clkrx | duty error, worst of CKP and CKN (clk_fanout_duty) | +-2 % | -1.13 % | 0.44 % | 0.77 % | 0.29 % | pass |
| clkrx | CKP/CKN skew, worst edge (clk_fanout_skew) | +-10 ps | 7.2 ps | -7.1 ps | -2.0 ps | -2.3 ps | pass (ss_cold was 15.3 ps before the fix) |
| clkrx | fan-out load against 15 lanes (clk_fanout_load) | +-10 % | 3.2 % | -8.3 % | -4.3 % | -2.3 % | pass |
| clkrx | delay | drift <= 40 ps | 154.0 ps | 65.8 ps | 118.1 ps | 65.2 ps | miss: 100 ps of drift over the seven corners |
| handoff | rx_des set-up / hold margin | >= 60 ps each | 565 / 338 ps | 926 / 194 ps | 678 / 316 ps | 972 / 160 ps | pass |
| handoff | bit errors, bits compared | 0 | 0, 32 | 0, 32 | 0, 32 | 0, 32 | pass |
| slicer | rx_term | 44 to 57 ohm | 54.4 ohm | 45.9 ohm | 45.9 ohm | 54.4 ohm | pass |
| slicer | resolve +-20 mV, worst sign | <= 450 ps | 491 ps | 273 ps | 440 ps | 229 ps | miss: ss_cold |
| slicer | trim range, up / down | +-40 mV | +38.6 / -36.6 mV | +40.2 / -51.8 mV | +33.3 / -38.6 mV | +52.6 / -59.5 mV | miss: ss_cold, ss_hot_bcs |
| slicer | largest trim step, monotonic | <= 4 mV, 1 | 4.82 mV, 1 | 3.62 mV, 1 | 2.81 mV, 1 | 4.42 mV, 1 | miss: ss_cold, ff_cold_wcs |
| channel | S21 at 800 MHz, FEXT peak per aggressor | | -1.68 dB, 8.87 % at -40 C | -2.43 dB, 7.05 % at 125 C | as at 125 C | as at -40 C | |

## Misses

The only row that failed was clk_fanout_skew, at ss_cold (15.3 ps). clk_rx was mended (doc/design-notes.md),
and the row clk_fanout_skew_cold in signoff/huixt.toml now runs the clkrx bench at 1.14 V and -40 C at
each locked corner, so its slow run is ss_cold. The row costs three clkrx runs, about 6 CPU minutes.
Its typ and fast runs (tt and ff at 1.14 V, -40 C) gave 2.6 ps and -2.2 ps here, the latter with XP2
drawn as 12 fingers of the same total width. The clkrx and handoff benches were run again at the
locked corners with the mended clk_rx:

| bench | figure | typ | slow | fast | before the fix (typ, slow, fast) |
|---|---|---|---|---|---|
| clkrx | CKP/CKN skew, worst edge | -1.1 ps | -0.5 ps | -3.1 ps | -4.1, 6.2, -2.1 ps |
| clkrx | duty error, worst | 0.50 % | 0.81 % | 0.28 % | -0.52, -0.93, -0.12 % |
| clkrx | delay | 87.7 ps | 131.6 ps | 53.8 ps | 85.8, 129.3, 52.2 ps |
| clkrx | fan-out load | -3.1 % | 1.8 % | -7.9 % | -3.1, 1.8, -7.9 % |
| handoff | set-up / hold margin | 853 / 223 ps | 675 / 323 ps | 977 / 157 ps | 854 / 223, 679 / 322, 977 / 156 ps |
| handoff | bit errors, bits compared | 0, 32 | 0, 32 | 0, 32 | 0, 32; 0, 32; 0, 24 |

The handoff bench compares 24 or 32 bits at fast, depending on where rx_des's divider starts.

The other misses are against architecture budgets that were already unmet at a locked corner. They
are listed in signoff/pending under keys of their own (crossed_clk_rx_drift, crossed_tx_pdrv_skew,
crossed_slicer), with the rows that judge their effect.
