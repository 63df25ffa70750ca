# Drawn core

The core (subcircuit kosvel_core: pair, tail and bank) is drawn by layout/core.py with klayout.db and the kit's SG13_dev PCells, placed one at a time, plus five sg13g2_inv_1 cells copied from the kit's standard-cell GDS. `make layout` writes build/layout/kosvel_core.gds and `make layout-png` renders doc/kosvel_core_layout.png. The cell is 199.3 um by 146.25 um (29,148 um2).

![kosvel_core](kosvel_core_layout.png)

## Floorplan

From the bottom edge up:

- The pair, one row of 2-finger units of 4 um, with the coil ports below it.
- The tail: the mirror row, the leg switches and the enable switches, each row with its own routing channels above and below.
- The bank: the outp capacitor array on the left and the outn array on the right as mirror images, and between them the bank switches, the bit drivers, the bias resistors and the fixed capacitor.

Signals between rows run on Metal2 tracks in the channels and on vertical Metal3 spines at the left of the tail and of the bank middle column. The bank's bottom plates run on Metal4 tracks under the capacitors to the a and b spines beside the middle column. Each top plate goes up through TopVia2 onto one TopMetal2 bar per capacitor row, and the bars join the drain risers at the inner edge of the arrays.

## Matching

- Pair: 14 units per side in ABBA order (ABBA repeated 7 times), a 2-finger dummy at each end with gate, drain and source on vss, and ptap ties at both ends and between every 7 units. Drains leave upwards for outp and downwards for outn, so the two sides see the same drain wiring mirrored about the row.
- Tail mirror: the 12 units of 4 fingers (16 um by 1 um) and the diode are in one row, in an order made from the leg counts: half of each leg on either side of the diode and the odd units next to it. With 5 fixed units the row reads f t1 t2 f t2 t0 diode f t2 f t2 t1 f. A dummy sits at each end and a tie after every 4 units. The leg and enable switches are one multi-finger device per leg.
- Bank capacitors: each side has 31 units of 6 um in a 4 by 8 core where every bit except bit 0 sits in point-symmetric pairs. Bit 0 and one dummy share the central pair. A ring of 28 dummies surrounds the core. Every dummy has both plates on the side's plate net (outp or outn), so LVS drops it as a shorted device. The right array is the left one mirrored.
- Bank switches: grouped per bit in 4 rows of 8 units (bit 4 twice, bit 3, then bits 2, 1 and 0 in a symmetric order), with dummies and ties at the row ends and a tie in the middle of the full rows. They are not interleaved across bits.

The number of fixed tail units is the constant FIXED_UNITS, now 5 (it was 7 when the core was first drawn). The script gave a DRC-clean and LVS-matched core with 7 and with 5, each against the schematic of its time.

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

The top-metal feed of each side is under 0.1 ohm. The via stacks roughly double it, so the whole path from the drain metal to the coil port is about 0.2 ohm per side. Taking the margin as linear in the drain resistance (0.41 ohm per side moves the slow_cold margin from 2.21 to 2.0), this costs about 0.1 of margin, which the extracted netlist does not show. A gneg run at slow_cold with 0.22 ohm and 0.20 ohm put in series at the outp and outn ports of the merged extraction, so that the bank's current also crosses them, gave a worst margin of 2.10 at 85 C against 2.24 without them (five fixed tail units). The feed is therefore under 0.1 ohm per side on the top metals only, and about 0.2 ohm per side from the drain metal to the port.

The common source is lifted the same way into a 1.7 um TopMetal1 bar over the pair, which meets a 5.6 um TopMetal1 run to the mirror row. The bar gives 0.067 ohm (76 um fed from its middle), the run 0.048 ohm and the vias 0.085 ohm. This resistance is in series with the tail's output, and the pair's differential current closes locally between neighbouring A and B units. The risers from the pair to the capacitor arrays are 6 um of TopMetal2, about 0.14 ohm from the pair to the middle of an array.

## Checks

The results below come from the clean-clone CI run of commit a41ac5c (five fixed tail units, fixed capacitor of 23.2 um), in which `make` ran the extraction and `signoff run signoff/kosvel_core.toml` ran every check of the core, its row and the planted fault. The commands in the first column run the same checks one at a time. The feed figures above were read from the same script.

| Command | Result |
|---|---|
| `signoff run signoff/kosvel_core.toml --only drc` | PASS, zero errors in the kit's KLayout deck |
| `signoff run signoff/kosvel_core.toml --only lvs` | PASS, 105 devices and 16 ports match; kosvel_core.area_um2 = 29148 |
| `signoff run signoff/kosvel_core.toml --only pex` | PASS, 1521 fF of wiring (kosvel_core.wiring_fF) |
| `signoff extract signoff/kosvel_core.toml kosvel_core` | build/extracted/kosvel_core.spice: 622 devices (486 nmos of which 30 are dummies, 5 pmos, 121 cap_cmim of which 58 are dummies, 10 rhigh) and 439 wiring capacitors |
| `signoff run signoff/kosvel_core.toml --only faults` | PASS, tests/faults/bias_resistors_one_side.patch fails LVS |

Of the wiring in the first drawn core (seven fixed tail units), outp carries 187 fF and outn 183 fF: 69 fF of it to vss, 37 fF to src, 22 fF to gp and 35 fF to the bottom plates of bits 3 and 4. The ring alone accounts for about 36 fF per side and the drain via towers for about 20 fF (scratch builds without them). The oscillator level budgets 20 fF of wire per drain outside the core, so the drawn core adds about 165 fF per side that the schematic never had.

With the first fixed capacitor (24.7 um square) the merged extraction moved the span at typical from 2.644 and 2.212 GHz (schematic) to 2.535 and 2.168 GHz, which would have left slow_cold's all-off end under 2.50 GHz. The fixed capacitor is now 23.2 um square (about 0.81 pF instead of 0.92 pF), which re-centres the span on the extracted core. Figures from the clean-clone CI run of commit a41ac5c (merged extraction, five fixed tail units):

| Corner | Span, all off | Span, all on | Start-up margin, worst temperature (gneg) | Gate gain at f_on, 85 C |
|---|---|---|---|---|
| typical | 2.604 GHz | 2.221 GHz | 2.63 (85 C) | 1.97 |
| slow_cold | 2.562 GHz | 2.152 GHz | 2.24 (85 C) | 1.86 |
| fast_hot | 2.646 GHz | 2.289 GHz | 3.12 (85 C) | 2.11 |

The core's own row in signoff/kosvel_core.toml is judged on Magic's netlist, finger by finger, as signoff extracts it. Its bench gave a worst margin of 2.41 at slow_cold and 85 C in the same CI run.

Magic's netlist and the merged one differ in more than run time. The kit's PSP wrapper gives a device drawn as 28 separate fingers about 45% more gate capacitance than the same width with ng = 28 (134 fF against 91 fF for one side of the pair, at typical), with the same drain current. In gneg at typical and 85 C on the first drawn core (seven fixed tail units, 24.7 um fixed capacitor) the gate resonance then falls from 3.22 GHz (merged) to 2.82 GHz (finger by finger) and f_on from 2.117 to 1.974 GHz, while the margin stays near 2.5 in both. The trim, span and gneg simulate the merged netlist, which models each device as the schematic and the kit's own multi-finger devices do.

Not checked here: antenna rules and the density rules, which signoff runs only for cells with density = true.
