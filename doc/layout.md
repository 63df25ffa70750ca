# Drawn core

The core (subcircuit kosvel_core: pair, tail and bank) is drawn by layout/core.py with klayout.db and the kit's SG13_dev PCells, placed one at a time, plus five sg13g2_inv_1 cells copied from the kit's standard-cell GDS. `make layout` writes build/layout/kosvel_core.gds and `make layout-png` renders doc/kosvel_core_layout.png. The cell is 109.0 um by 230.55 um (25,130 um2).

![kosvel_core](kosvel_core_layout.png)

## Floorplan

From the bottom edge up:

- The pair, one row of 2-finger units of 4 um, with the coil and gate ports below it.
- The tail, three rows one above another: the mirror, the code switches and the enable switches. Every mirror unit has its own code switch and enable switch straight above it, so its current climbs its own short column to the vss bus over the enable row.
- The vss and vdd rails, on TopMetal1 from the tail to the left edge of the cell.
- The bank: four rows of eight units, each unit a bank switch between its two capacitors, one above and one below, with a dummy unit at both ends of every row.
- The bit drivers, the bias resistors and the fixed capacitor.

The tank nodes leave the pair's drains on TopMetal2 bars and climb two risers at the sides of the cell. The outn bar under the pair row is 7.55 um wide and the outp bar over it 7 um. They run side by side for 80.8 um with 5 um between them, the space that the kit's TM2.bR asks beside a TopMetal2 line over 5 um wide on a run over 50 um (TM2_WIDE_SPACE in layout/core.py), and the row stands 3 um higher than its tracks need so that the outn bar keeps its width. Over the tail each riser widens into a TopMetal2 plate 27 um wide, because the whole tank current runs up it from the coil port to the bank. Every capacitor row has a TopMetal2 bar over its top plates, and neighbouring rows on the same net share one bar.

## Matching

- Pair: 14 units per side in ABBA order, a 2-finger dummy at each end and ptap ties at both ends and between every 7 units. Drains leave upwards for outp and downwards for outn, and each side's gate track has a vss track beside it, so the two sides see the same wiring mirrored about the row. Each unit's gate bar is contacted at both ends.
- Tail: the 14 mirror units of 2 fingers (12 um by 1.5 um) and the diode (one such finger, half a unit) are in one row, in an order made from the leg counts (seven fixed units, then 1, 2 and 4), with a dummy at each end and a tie after every 4 units. The code and enable switches are drawn one unit of 4 fingers (8 um) per mirror unit, at the mirror unit's own x, and LVS joins the units of a leg into the schematic's device.
- Bank: a unit is a 20 um switch of 8 fingers with its outp-side capacitor on one side and its outn-side capacitor on the other. Each row holds four units of bit 4, two of bit 3, one of bit 2, and bit 1 (middle rows) or bit 0 and a spare (outer rows), in an order symmetric about the row's centre, and the lower two rows repeat the upper two turned about the array's centre. Rows alternate which side is on top, so every bit has as many units with its outp capacitor above the switch as below it. The dummies at the row ends have both plates on the row's top-plate net, so LVS drops them.

Every bank unit has the same wiring: both plates reach the switch through a Metal2 bar lifted to Metal5 with full via arrays, and each strip of the switch lands on its bar with a Via1 array. The units of a bit are joined for their bias only, on a Metal2 track under the capacitors and a Metal3 stub from each bar, and by symmetry no signal current flows there.

The constants FIXED_UNITS (4 fixed tail units), BANK_CAP (bank unit, 5.75 um) and FIXED_CAP (fixed capacitor, 19.4 um) set the sizes. The script gives a DRC-clean and LVS-matched core with each value tried.

## Wiring and current density

The sign-off netlists are capacitance-only, so the resistance of the wiring is checked by the project's own script. `make wiring`, and `make test` through tests/test_wiring.py, run kosvel/wiring.py on the drawn GDS. It flattens the layout, joins Metal1 to TopMetal2 through the vias only (the transistors' Metal1 strips are the ports), takes the terminals of every device from the list that layout/core.py writes beside the GDS, and solves KLayout's resistor network (klayout.pex) of each net. Sheet and cut values are the kit's typical ones from sg13g2_typ.itf (process specification sections 2.13 and 2.14), raised to 85 C with the specification's temperature coefficients, and the current-density limits are those of section 2.15 (11 years at 105 C). The script fails when a bound is broken or when a net can't be read or solved.

The figures below come from `make wiring` on commit a9d3c89 (drawn layout, 85 C, tail at 5 mA, the highest current the tail is sized for).

| Path | Figure | Bound |
|---|---|---|
| Tail unit, source drop from mirror strip to vss pin | 7.37 to 7.50 mV, diode 8.10 mV (spread 0.73 mV) | 2 mV spread |
| vss, pin to the farthest device | 1.89 mV at 5.2 mA | 10 mV |
| Bank bottom plates, bit 4 per side | 0.092 ohm | 0.383 ohm |
| Bank bottom plates, bit 0 per side | 1.33 / 1.63 ohm | 6.1 ohm |
| Bank unit, worst to best plate within a bit | 1.31 to 1.62 ohm | none |
| Pair drains to the coil port | 0.265 / 0.250 ohm (outp / outn) | 0.3 ohm |
| Tank capacitors to the coil port, loss-equivalent | 0.140 / 0.167 ohm | 0.3 ohm |
| Common source, pair to mirror | 0.339 ohm | none |
| Highest current density against its limit | 0.99, pair drain strips on Metal1 with all 5 mA on one side | 1 |

The diode's straps take one Via2 cut a side where a unit's take eight, so the diode's source path has about four times a unit's resistance at a quarter of its current, and the source drops match within 0.7 mV. The vss current leaves the enable row on a 3 um Metal2 bus lifted to TopMetal1 along its length.

## Start-up margin with the wiring's resistance

signoff's own Magic extraction with resistance was run on a copy of signoff/kosvel.toml whose kosvel_core cell sets `parasitics = "rc"` instead of naming the merged netlist (`make rc-gneg`, which writes that copy into build/). gneg then runs on Magic's netlist with its resistors, finger by finger.

| Core | gneg margin at slow_cold, 0 / 27 / 85 C | Pair current at 85 C | Tank loss at 85 C |
|---|---|---|---|
| Earlier core (commit 04808d2), resistance extraction | 1.59 / 1.46 / 1.20 | 1.61 mA | 7.20 mS |
| Core before the tail was redrawn (commit f58f6c2), resistance extraction | 3.53 / 3.09 / 2.35 | 2.25 mA | 5.41 mS |
| Same core, capacitance-only merged netlist (CI run of 0b64c50) | 3.78 / 3.30 / 2.49 | 2.27 mA | 5.21 mS |
| Tail of seven fixed units with a temperature slope (commit 93d64c3), resistance extraction | 3.25 / 3.05 / 2.65 | 2.70 mA | 5.44 mS |
| Same core, capacitance-only merged netlist (gneg on commit 93d64c3) | 3.47 / 3.24 / 2.80 | 2.71 mA | 5.24 mS |
| This core, pair row 3 um higher with its drain bars 5 um apart (commit a9d3c89), resistance extraction | 3.24 / 3.03 / 2.64 | 2.70 mA | 5.45 mS |
| This core, capacitance-only merged netlist (gneg on commit a9d3c89) | 3.46 / 3.23 / 2.79 | 2.71 mA | 5.25 mS |

The tail now carries less current at 0 C and more at 85 C than before, so the margin is lower cold and higher hot. On the resistance extraction the legs keep 78 mV at code 4 and 58 mV at code 7 above the saturation voltage that the model gives, at 85 C and 1.08 V. The run took 37 CPU-minutes on f58f6c2, 61 on 93d64c3 and 56 on a9d3c89, beside other runs. The steps that brought the margin there are in doc/failures.md. The resistance extraction is not part of CI, because signoff's sign-off netlists stay capacitance-only and the run is long.

## Checks

The results below come from `make all` and `signoff run signoff/kosvel_core.toml` on commit a9d3c89, which ran every check of the core, its row and the planted fault (SIGNOFF PASS kosvel_core). Its core bench gave a worst margin of 2.49 at slow_cold and 85 C.

| Command | Result |
|---|---|
| `signoff run signoff/kosvel_core.toml --only drc` | PASS, zero errors in the kit's KLayout deck |
| `signoff run signoff/kosvel_core.toml --only lvs` | PASS, 105 devices and 16 ports match; kosvel_core.area_um2 = 25130 |
| `signoff run signoff/kosvel_core.toml --only faults` | PASS, tests/faults/bias_resistors_one_side.patch fails LVS |
| `make wiring` | PASS, every bound met |

The core's own row in signoff/kosvel_core.toml is judged on Magic's netlist, finger by finger, as signoff extracts it.

## Merged netlist

Magic writes every finger as its own device with pre_layout = 0, 479 fingers in all, and the span bench takes about 4.3 times as long on that netlist as on the merged one (table below). layout/merge.py therefore merges each device's fingers and keeps every capacitor that Magic extracted, and signoff/kosvel.toml names the result as the core's `extracted` netlist. N fingers become one finger of the same width with m = N and the mean junction areas and perimeters of one finger. The kit's MOS model divides its fringe capacitance by ng, so the first merge, which wrote `w=112u ng=28`, gave the pair a third less gate capacitance than Magic's netlist has. The m form keeps it, and the kit scales the mismatch of an m device by sqrt(m w l), as for the whole width.

One side of the pair, as tests/test_merge_capacitance.py measures it (.ac at 100 MHz, gate at 0.6 V, drain at 1.2 V, typical):

| Form | Gate capacitance |
|---|---|
| 28 fingers of 4 um, as Magic writes them | 133.34 fF |
| one finger of 4 um with m = 28, as merge.py writes it | 133.34 fF |
| one device of 112 um with ng = 28 and pre_layout = 0, the first merge | 90.25 fF |

The same two netlists in the whole span bench at slow_cold, with the core of commit f58f6c2, which 9962910 keeps unchanged:

| Core netlist | All off, GHz | All on, GHz | Largest step, MHz |
|---|---|---|---|
| Magic's, finger by finger (`signoff sim` on a copy of signoff/kosvel.toml with the `extracted` key removed) | 2.5270 | 2.2139 | 20.237 |
| merged by layout/merge.py (the CI run of 0b64c50) | 2.5270 | 2.2139 | 20.237 |

With the redrawn tail and the enlarged detector (commit 930888f), at slow_cold:

| Core netlist | All off, GHz | All on, GHz | Largest step, MHz |
|---|---|---|---|
| Magic's, finger by finger (`signoff sim` on a copy of signoff/kosvel.toml with the `extracted` key removed), 457 CPU-s | 2.5269 | 2.2104 | 20.493 |
| merged by layout/merge.py (the CI run of 930888f) | 2.5269 | 2.2104 | 20.493 |

With the pair row 3 um higher and its drain bars 5 um apart (commit a9d3c89), at typical:

| Core netlist | All off, GHz | All on, GHz | Largest step, MHz |
|---|---|---|---|
| Magic's, finger by finger (`signoff sim` on a copy of signoff/kosvel.toml with the `extracted` key removed), 464 CPU-s | 2.5513 | 2.2665 | 18.77 |
| merged by layout/merge.py (`signoff sim signoff/kosvel.toml span --corner typical`), 111 CPU-s | 2.5513 | 2.2665 | 18.77 |

In the design review's runs on the earlier core (commit a98eafe), the first merge with ng fingers gave 2.152 and 2.562 GHz at slow_cold, where Magic's netlist gave 2.083 and 2.382 GHz. The core was then re-centred on the m form: gate coils of 10.8 nH for a gate resonance near 1.4 times the carrier, a fixed capacitor of 21.9 um instead of 23.2 um, bank units of 5.75 um instead of 6 um, and four fixed tail units of 0.33 mA instead of five of 0.257 mA.

## Bank steps

The span bench prints the largest step between neighbouring bank codes at every corner, from the small-signal resonance of all 32 codes mapped onto the two transient ends. On this core it lies between codes 7 and 8 at every corner and comes to 18.8, 20.5 and 17.0 MHz at typical, slow_cold and fast_hot (span in the CI run of 363917a, extracted layout). Every bank unit now has the same bottom-plate wiring, yet the steps are still not binary: the code 8 step is about twice the mean step of 10 MHz. Its cause is not found yet, and the earlier core's 17.7 MHz largest step was not bettered.

Not checked here: antenna rules and the density rules, which signoff runs only for cells with density = true. The 5 um between the pair's TopMetal2 drain bars (TM2.bR) is set by the drawing and read by no check here: the kit's deck, as signoff runs it and through run_drc.py with its recommended rules on, marked nothing when the bars were 2 um apart.
