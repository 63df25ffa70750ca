# Drawn core

The core (subcircuit kosvel_core: pair, tail and bank) is drawn by layout/core.py with klayout.db and the kit's SG13_dev PCells, placed one at a time, plus five sg13g2_inv_1 cells copied from the kit's standard-cell GDS. `make layout` writes build/layout/kosvel_core.gds and `make layout-png` renders doc/kosvel_core_layout.png. The cell is 198.8 um by 146.25 um (29,074 um2).

![kosvel_core](kosvel_core_layout.png)

## Floorplan

From the bottom edge up:

- The pair, one row of 2-finger units of 4 um, with the coil ports below it.
- The tail: the mirror row, the leg switches and the enable switches, each row with its own routing channels above and below.
- The bank: the outp capacitor array on the left and the outn array on the right as mirror images, and between them the bank switches, the bit drivers, the bias resistors and the fixed capacitor.

Signals between rows run on Metal2 tracks in the channels and on vertical Metal3 spines at the left of the tail and of the bank middle column. The bank's bottom plates run on Metal4 tracks under the capacitors to the a and b spines beside the middle column. Each top plate goes up through TopVia2 onto one TopMetal2 bar per capacitor row, and the bars join the drain risers at the inner edge of the arrays.

## Matching

- Pair: 14 units per side in ABBA order (ABBA repeated 7 times), a 2-finger dummy at each end with gate, drain and source on vss, and ptap ties at both ends and between every 7 units. Drains leave upwards for outp and downwards for outn, so the two sides see the same drain wiring mirrored about the row.
- Tail mirror: the 11 units of 4 fingers (16 um by 1 um) and the diode are in one row, in an order made from the leg counts: half of each leg on either side of the diode and the odd units next to it. With 4 fixed units the row reads f t1 t2 f t2 diode t0 t2 f t2 t1 f. A dummy sits at each end and a tie after every 4 units. The leg and enable switches are one multi-finger device per leg.
- Bank capacitors: each side has 31 units of 5.75 um in a 4 by 8 core where every bit except bit 0 sits in point-symmetric pairs. Bit 0 and one dummy share the central pair. A ring of 28 dummies surrounds the core. Every dummy has both plates on the side's plate net (outp or outn), so LVS drops it as a shorted device. The right array is the left one mirrored.
- Bank switches: grouped per bit in 4 rows of 8 units (bit 4 twice, bit 3, then bits 2, 1 and 0 in a symmetric order), with dummies and ties at the row ends and a tie in the middle of the full rows. They are not interleaved across bits.

The number of fixed tail units is the constant FIXED_UNITS, now 4 (it was 7 when the core was first drawn, then 5). The script gave a DRC-clean and LVS-matched core with each, against the schematic of its time. The bank unit (BANK_CAP, now 5.75 um) and the fixed capacitor (FIXED_CAP, now 21.9 um) are constants too. Each row's TopMetal2 bar is at least 4 um tall, so that the TopVia2 landings of units under 6 um stay inside it.

## Feeds

Extraction is capacitance only, so the series resistance of the feeds is checked by hand. The sheet and via resistances are the kit's typical values from libs.tech/parasitics/itf/sg13g2_typ.itf, and the lengths and widths are those the script draws.

| Layer | Sheet or cut | Value |
|---|---|---|
| TopMetal2 | sheet | 0.011 ohm/sq (the LEF gives 0.0145) |
| TopMetal1 | sheet | 0.018 ohm/sq |
| Metal1 | sheet | 0.110 ohm/sq |
| Via1 to Via4 | per cut | 9 ohm |
| TopVia1 | per cut | 2.2 ohm |
| TopVia2 | per cut | 1.1 ohm |

Each drain leaves its finger on a 1.3 um Metal1 strip with 15 Via1 onto a 2 um Metal2 track. A via tower along the track (full Via2 to Via4 arrays, TopVia1 into TopMetal1, TopVia2 into TopMetal2) lifts the track into a 7 um TopMetal2 bar over the row. The outp bar ends in a 6 um leg down to the bottom edge at the left. The outn bar lies along the bottom edge and ends at the right. The coil ports outp and outn are labelled on TopMetal2 at those two corners, with gp and gn beside them.

For a bar that collects current evenly over the tower (from a to b) and delivers it at x_r, the resistance is (|a - x_r| + (b - a)/3) / W squares.

| Part | outp | outn |
|---|---|---|
| TopMetal2 bar | 7.14 + 75.5/3 um over 7 um: 4.62 sq | 10.22 + 70.3/3 um over 7.55 um: 4.46 sq |
| TopMetal2 leg | 12.05 um over 6 um: 2.01 sq | none (the bar is on the edge) |
| Top metals | 0.073 ohm | 0.049 ohm |
| Top metals at the LEF sheet value | 0.096 ohm | 0.065 ohm |
| Via1 (210 cuts) | 0.043 ohm | 0.043 ohm |
| Via2 to Via4 (628 and 584 cuts each) | 0.043 ohm | 0.046 ohm |
| TopVia1 (152 and 140 cuts) | 0.014 ohm | 0.016 ohm |
| TopVia2 (32 and 30 cuts) | 0.034 ohm | 0.037 ohm |
| Drain Metal1 outside the device | 0.013 ohm | 0.013 ohm |
| From the drain metal to the port | 0.22 ohm | 0.20 ohm |

The pair and its feeds have not changed since the first drawn core, so these figures still hold. The top-metal feed of each side is under 0.1 ohm. The via stacks roughly double it, so the whole path from the drain metal to the coil port is about 0.2 ohm per side. Taking the margin as linear in the drain resistance (0.41 ohm per side moves the slow_cold margin from 2.21 to 2.0), this costs about 0.1 of margin, which the extracted netlist does not show. A gneg run at slow_cold with 0.22 ohm and 0.20 ohm put in series at the outp and outn ports of the merged extraction, so that the bank's current also crosses them, gave a worst margin of 2.10 at 85 C against 2.24 without them (five fixed tail units). The feed is therefore under 0.1 ohm per side on the top metals only, and about 0.2 ohm per side from the drain metal to the port.

The common source is lifted the same way into a 1.7 um TopMetal1 bar over the pair, which meets a 5.6 um TopMetal1 run to the mirror row. The bar gives 0.067 ohm (76 um fed from its middle), the run 0.048 ohm and the vias 0.085 ohm. This resistance is in series with the tail's output, and the pair's differential current closes locally between neighbouring A and B units. The risers from the pair to the capacitor arrays are 6 um of TopMetal2, about 0.14 ohm from the pair to the middle of an array.

## Checks

The results below come from the clean-clone CI run of commit c29ca18, in which `make` ran the extraction and `signoff run signoff/kosvel_core.toml` ran every check of the core, its row and the planted fault. The commands in the first column run the same checks one at a time.

| Command | Result |
|---|---|
| `signoff run signoff/kosvel_core.toml --only drc` | PASS, zero errors in the kit's KLayout deck |
| `signoff run signoff/kosvel_core.toml --only lvs` | PASS; kosvel_core.area_um2 = 29074 |
| `signoff run signoff/kosvel_core.toml --only pex` | PASS, 1493 fF of wiring (kosvel_core.wiring_fF) |
| `signoff extract signoff/kosvel_core.toml kosvel_core` | build/extracted/kosvel_core.spice: 479 transistor fingers, 121 cap_cmim (58 of them dummies), 10 rhigh and 436 wiring capacitors |
| `signoff run signoff/kosvel_core.toml --only faults` | PASS, tests/faults/bias_resistors_one_side.patch fails LVS |

The core's own row in signoff/kosvel_core.toml is judged on Magic's netlist, finger by finger, as signoff extracts it. Its bench gave a worst margin of 2.47 at slow_cold and 85 C in the same CI run.

## Merged netlist

Magic writes every finger as its own device with pre_layout = 0, 479 fingers in all, and the span bench takes about 4.3 times as long on that netlist as on the merged one (table below). layout/merge.py therefore merges each device's fingers and keeps every capacitor that Magic extracted, and signoff/kosvel.toml names the result as the core's `extracted` netlist. N fingers become one finger of the same width with m = N and the mean junction areas and perimeters of one finger. The kit's MOS model divides its fringe capacitance by ng, so the first merge, which wrote `w=112u ng=28`, gave the pair a third less gate capacitance than Magic's netlist has. The m form keeps it, and the kit scales the mismatch of an m device by sqrt(m w l), as for the whole width.

One side of the pair, as tests/test_merge_capacitance.py measures it (.ac at 100 MHz, gate at 0.6 V, drain at 1.2 V, typical):

| Form | Gate capacitance |
|---|---|
| 28 fingers of 4 um, as Magic writes them | 133.34 fF |
| one finger of 4 um with m = 28, as merge.py writes it | 133.34 fF |
| one device of 112 um with ng = 28 and pre_layout = 0, the first merge | 90.25 fF |

The same two netlists in the whole span bench at slow_cold, with the core of commit 54645b3, which c29ca18 keeps unchanged:

| Core netlist | All off, GHz | All on, GHz | Largest step, MHz | CPU of the bench |
|---|---|---|---|---|
| Magic's, finger by finger (`signoff sim` with the `extracted` key removed) | 2.5485 | 2.1854 | 17.749 | 500 s |
| merged by layout/merge.py (`signoff sim`, the same figures as the CI run of c29ca18) | 2.5485 | 2.1854 | 17.749 | 117 s |

In the design review's runs on the earlier core (commit a98eafe), the first merge with ng fingers gave 2.152 and 2.562 GHz at slow_cold, where Magic's netlist gave 2.083 and 2.382 GHz. The core was then re-centred on the m form: gate coils of 10.8 nH for a gate resonance near 1.4 times the carrier, a fixed capacitor of 21.9 um instead of 23.2 um, bank units of 5.75 um instead of 6 um, and four fixed tail units of 0.33 mA instead of five of 0.257 mA.

## Bank steps

The span bench prints the largest step between neighbouring bank codes at every corner, from the small-signal resonance of all 32 codes mapped onto the two transient ends. The largest step lies between codes 1 and 2, near the top of the band, and comes to 16.4, 17.7 and 15.1 MHz at typical, slow_cold and fast_hot (CI run). With 6 um units the step near the top of the band had reached 20 MHz at the crossings.

The steps are not binary. The bottom plates of the small bits carry more wiring for each unit than those of the large bits (about 39 fF a unit for bit 0 and 9 to 10 fF for bit 4, from the extracted netlist), much of it on Metal4 tracks under the neighbouring units. The off-state capacitance of a small-bit unit is therefore larger, and codes where small bits turn off as a larger bit turns on take a larger step. Near 2.44 GHz the trim's neighbours show 17.6 MHz between codes 7 and 8 at slow_cold and only 7.0 MHz for the bit-0 step from code 18 to 19 at fast_hot (CI run of c29ca18). The bottom-plate routing is not changed yet, so the step is not yet even over the band.

Not checked here: antenna rules and the density rules, which signoff runs only for cells with density = true.
