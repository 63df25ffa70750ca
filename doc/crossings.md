# Crossings

The three sign-off corners pair slow transistors with low supply and cold junctions, and fast transistors with high supply and heat, with the passives following the transistors. The crossings below are the other combinations that the specification's ranges allow. They run outside CI from crossings/kosvel_crossings.toml, which includes signoff/kosvel.toml and adds five corners, so every row of the macro is judged there as well. `make crossings` runs each block's shortest bench once at each point: gneg (pair and tank), span (bank), detector (detector and comparator alone) and trim (the whole macro with the logic in the loop, where the amplitude and frequency rows are at stake).

The latest runs, under Results, are on the re-centred core of commit 54645b3: the merged extraction of the drawn core in the m form, the coil models with their substrate, turns and leads, 10.8 nH gate coils, 5.75 um bank units and four fixed tail units of 0.33 mA. The bias, buffer, detector and comparator are schematics. Earlier runs on the schematic and on the first extracted core follow for reference; their designs differ. No figure is from the model.

## LO buffer on commit d4513d0

The buffer was changed after the runs below: its followers are now AC-coupled into lo_p and lo_n, with the level set by a replica of the divider input. Its own bench (benches/buffer.sp, bias and buffer as schematics, a 0.8 Vpp drive standing in for the tank, the divider-input model as the load) ran once at each point with `signoff sim crossings/kosvel_crossings.toml buffer --corner CORNER --samples 0 -j 1`. The trim and the other benches were not rerun at the crossings on the new buffer, so their LO and idle-current figures below are of the earlier buffer.

| Point | LO level, V | LO swing, Vpp | Divider tail, uA | Divider output, Vpp | Bias and buffer current with en low, uA |
|---|---|---|---|---|---|
| ss_1v32_0c | 0.632 | 0.568 | 142 | 0.408 | 135 |
| ss_1v08_85c | 0.557 | 0.540 | 113 | 0.327 | 122 |
| ff_1v08_85c | 0.460 | 0.541 | 142 | 0.326 | 132 |
| ff_1v32_0c | 0.529 | 0.562 | 166 | 0.389 | 144 |
| ss_bcs_1v32_0c | 0.622 | 0.564 | 147 | 0.355 | 135 |
| ff_wcs_1v08_85c | 0.470 | 0.545 | 136 | 0.376 | 132 |

The divider's output holds the project row's 0.30 Vpp at every point, with its least margin at 1.08 V and 85 C on either process.

## Points

| Corner | Transistors | Supply | Junctions | Resistors and capacitors |
|---|---|---|---|---|
| ss_1v32_0c | ss | 1.32 V | 0 C | wcs |
| ss_1v08_85c | ss | 1.08 V | 85 C | wcs |
| ff_1v08_85c | ff | 1.08 V | 85 C | bcs |
| ff_1v32_0c | ff | 1.32 V | 0 C | bcs |
| ss_bcs_1v32_0c | ss | 1.32 V | 0 C | bcs |
| ff_wcs_1v08_85c | ff | 1.08 V | 85 C | wcs |

The first four keep the passives with their own process, as the sign-off corners do. ss_1v08_85c has the lowest tail current and coil Q, where gneg's worst margin sits, and is run by the trim and the detector as well. For the last two we chose supply and temperature where the passives hurt most:

- With ss transistors the MOS capacitances are small, and bcs takes 10% off every cap_cmim, so the whole span sits highest. We put it at 1.32 V, where the junctions have the most reverse bias, and at 0 C, where the coil's series resistance pulls the frequency least. The same point gives the largest tail current and the coldest coil, so it is also the worst case for the top of the amplitude window.
- With ff transistors and wcs capacitors the span sits lowest. We put it at 1.08 V and 85 C, the opposite choices, which also give the lowest coil Q and the smallest amplitude per unit of tail current, so the search must climb furthest.

## Results

`make -j6 crossings` on commit 54645b3, one point a job, each bench one `signoff sim crossings/kosvel_crossings.toml BENCH --corner CORNER --samples 0 -j 1`. It took 17.8 minutes of wall time and 93 CPU-minutes on 8 cores, beside other runs. gneg sweeps 0, 27 and 85 C at every point, so ss_1v08_85c repeats slow_cold's gneg at 85 C.

| Corner | Margin 0 / 27 / 85 C | Gate resonance over carrier, 85 C | Span all on / all off, GHz | Largest step, MHz | Trip, Vpp | Comparator tail / pair headroom, V |
|---|---|---|---|---|---|---|
| ss_1v32_0c | 3.844 / 3.336 / 2.516 | 1.410 | 2.1829 / 2.5448 | 17.67 | 0.6919 | 0.347 / 0.610 |
| ss_1v08_85c | 3.489 / 3.038 / 2.293 | 1.412 | 2.1807 / 2.5541 | 18.40 | 0.6781 | 0.239 / 0.508 |
| ff_1v08_85c | 4.304 / 3.768 / 2.885 | 1.398 | 2.3185 / 2.6307 | 15.12 | 0.6970 | 0.395 / 0.387 |
| ff_1v32_0c | 4.646 / 4.052 / 3.089 | 1.396 | 2.3159 / 2.6196 | 14.59 | 0.7137 | 0.503 / 0.492 |
| ss_bcs_1v32_0c | 4.513 / 3.927 / 2.975 | 1.415 | 2.3371 / 2.6520 | 15.23 | 0.7114 | 0.347 / 0.676 |
| ff_wcs_1v08_85c | 3.666 / 3.201 / 2.440 | 1.392 | 2.1652 / 2.5252 | 17.57 | 0.6776 | 0.395 / 0.320 |

| Corner | Bank at code 4 | Searched code (first flag) | Code-0 amplitude, Vpp | Amplitude, Vpp | Bank steps | Final bank | Error, MHz | Error one code below / above, MHz | Start-up, ns | Restart, ns | LO swing, Vpp | Spur, dBc | Power, mW | Idle, macro / bench, uA | CPU, s |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| ss_1v32_0c | 7 | 0 (0) | 0.746 | 0.743 | +1 | 8 | 4.49 | 22.37 / -10.64 | 7.7 | 8.4 | 0.622 | -87.6 | 3.18 | 135 / 658 | 740 |
| ss_1v08_85c | 8 | 2 (2) | 0.447 | 0.696 | 0 | 8 | -3.10 | 14.75 / -18.29 | 10.4 | 11.5 | 0.553 | -99.5 | 2.81 | 122 / 448 | 654 |
| ff_1v08_85c | 17 | 2 (2) | 0.490 | 0.717 | +1 | 18 | 0.50 | 13.55 / -6.49 | 8.6 | 10.1 | 0.578 | -92.7 | 3.20 | 132 / 638 | 721 |
| ff_1v32_0c | 17 | 0 (0) | 0.755 | 0.753 | +2 | 19 | 4.17 | 11.28 / -9.72 | 6.5 | 7.5 | 0.627 | -88.8 | 3.51 | 144 / 900 | 800 |
| ss_bcs_1v32_0c | 19 | 0 (0) | 0.742 | 0.738 | +1 | 20 | 1.73 | 16.29 / -9.07 | 7.7 | 8.4 | 0.620 | -89.7 | 3.18 | 135 / 730 | 718 |
| ff_wcs_1v08_85c | 6 | 2 (2) | 0.493 | 0.722 | +1 | 7 | -1.21 | 8.57 / -18.19 | 8.6 | 10.1 | 0.578 | -98.5 | 3.20 | 132 / 579 | 706 |

Every row of the macro holds at every point: trimmed frequency within 4.5 MHz, amplitude from 0.696 to 0.753 Vpp, start-up within 11 ns, LO swing at least 0.553 Vpp and no spur above -87.6 dBc. The start-up margin is 2.29 at its worst, at ss_1v08_85c and 85 C. The code-0 amplitude is 0.755 Vpp at most, 0.145 Vpp under the window's top, because the coils' substrate and lead losses lower the tank resistance and the floor is now four units of 0.33 mA (1.32 mA).

Some points need a note:

- The lowest trip, 0.678 Vpp at ss_1v08_85c, comes with the comparator's tail headroom at its lowest, 0.239 V. The search there climbs to code 2 and lands at 0.696 Vpp.
- The bench's idle current reaches 900 uA at ff_1v32_0c against the 1000 uA of the project row disabled_current. The macro's own idle current is 122 to 144 uA, higher than before because the tail reference is now 82.5 uA.
- Between bank codes 7 and 8 the step reaches 33 MHz over two codes at ss_1v32_0c (22.37 MHz one code below, -10.64 MHz one code above), because the bank's small bits carry more bottom-plate wiring per unit (doc/layout.md).
- At ff_1v32_0c the bank walk again takes two codes, from 17 to 19.

## First runs on the schematic

The runs were made on the working tree after the floor change below (five fixed tail units, fixed bank capacitor 23.2 um), one `signoff sim crossings/kosvel_crossings.toml BENCH --corner CORNER --samples 0 -j 1` each. The three sign-off corners were run the same way for comparison.

### gneg

Start-up margin at tail code 4 with every bank capacitor on (limit at least 2), and the pair current, gate gain and gate resonance at 85 C. gneg sweeps 0, 27 and 85 C at every corner, so ff_1v32_0c repeats fast_hot.

| Corner | Margin 0 C | Margin 27 C | Margin 85 C | Pair current, mA | Gate gain | Gate resonance, GHz |
|---|---|---|---|---|---|---|
| typical | 4.322 | 3.712 | 2.757 | 2.341 | 1.994 | 3.243 |
| slow_cold | 3.668 | 3.151 | 2.334 | 2.063 | 1.866 | 3.278 |
| fast_hot | 5.169 | 4.429 | 3.281 | 2.587 | 2.154 | 3.194 |
| ss_1v32_0c | 4.045 | 3.457 | 2.545 | 2.372 | 1.867 | 3.266 |
| ff_1v08_85c | 4.794 | 4.126 | 3.075 | 2.301 | 2.158 | 3.203 |
| ff_1v32_0c | 5.169 | 4.429 | 3.281 | 2.587 | 2.154 | 3.194 |
| ss_bcs_1v32_0c | 5.006 | 4.280 | 3.152 | 2.372 | 2.085 | 3.285 |
| ff_wcs_1v08_85c | 3.892 | 3.349 | 2.493 | 2.301 | 1.927 | 3.186 |

Every margin holds. The lowest is 2.33 at slow_cold and 85 C.

### span

Frequency at tail code 4 with every bank capacitor on (limit at most 2.38 GHz) and off (limit at least 2.50 GHz).

| Corner | All on, GHz | All off, GHz |
|---|---|---|
| ss_1v32_0c | 2.1917 | 2.6785 |
| ff_1v08_85c | 2.3446 | 2.7584 |
| ff_1v32_0c | 2.3487 | 2.7429 |
| ss_bcs_1v32_0c | 2.3765 | 2.8049 |
| ff_wcs_1v08_85c | 2.1651 | 2.6376 |

Both ends hold. Note that ss_bcs_1v32_0c keeps only 3.5 MHz against span_low. The fixed capacitor was re-centred for the extracted core, whose added capacitance lowers this end, so the schematic reads it high. The same point gave 2.3186 GHz with the former 24.7 um fixed capacitor.

### detector

Trip amplitude as the mean of a rising and a falling ramp (limits 0.62 to 0.80 Vpp), with the comparator's tail and pair headroom at the trip. These runs used the ramp of 0.55 to 0.85 Vpp, before the ramp was narrowed to 0.58 to 0.82 Vpp at the same slope (see the detector choice below).

| Corner | Rising, Vpp | Falling, Vpp | Trip, Vpp | Tail headroom, V | Pair headroom, V | CPU, s |
|---|---|---|---|---|---|---|
| ss_1v32_0c | 0.6974 | 0.6864 | 0.6919 | 0.347 | 0.610 | 230 |
| ff_1v08_85c | 0.7025 | 0.6915 | 0.6970 | 0.395 | 0.387 | 202 |
| ff_1v32_0c | 0.7189 | 0.7086 | 0.7138 | 0.503 | 0.492 | 221 |
| ss_bcs_1v32_0c | 0.7166 | 0.7062 | 0.7114 | 0.347 | 0.676 | 235 |
| ff_wcs_1v08_85c | 0.6834 | 0.6718 | 0.6776 | 0.395 | 0.320 | 209 |

The trip stays inside its limits at every point, from 0.678 to 0.714 Vpp.

### trim

The whole trim at each point, including the three sign-off corners (`signoff sim ... trim --corner CORNER --samples 0`). The searched code is the tail code where the search ended, with the first code that saw the flag in brackets. The code-0 amplitude is read in the search run, from 150 to 270 ns after the enable, while the controller still waits at code 0 (its first decision comes at 286 ns). The measurement refuses a window whose two halves differ by more than 1%, and at typical the same run read 0.779 Vpp in every 20 ns window from 20 to 300 ns. The search run uses reltol 1e-3 and 10 ps, and reads 0.6 to 0.8% above the verify run at the same code (typical 0.779 against 0.774 Vpp, ss_1v32_0c 0.915 against 0.908 Vpp, both with seven fixed units). The errors of both neighbours are those of the final bank code plus and minus one, at the searched tail code. Power is the macro's own supply, and the idle currents are with en low, from a 5 ns run without the start-up seed.

| Corner | Bank at code 4 | Searched code (first flag) | Code-0 amplitude, Vpp | Amplitude, Vpp | Bank steps | Final bank | Error, MHz | Error one code below, MHz | Error one code above, MHz | Start-up, ns | LO swing, Vpp | Spur, dBc | Power, mW | Idle, macro / bench, uA | CPU, s |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| typical | 18 | 1 (1) | 0.675 | 0.777 | +1 | 19 | 6.07 | 20.62 | -9.47 | 8.2 | 0.640 | -90.6 | 3.14 | 117 / 637 | 682 |
| slow_cold | 14 | 1 (1) | 0.695 | 0.799 | +1 | 15 | -1.72 | 14.59 | -20.31 | 9.4 | 0.652 | -99.7 | 2.43 | 107 / 344 | 712 |
| fast_hot | 23 | 2 (2) | 0.575 | 0.755 | +1 | 24 | -0.17 | 14.35 | -12.81 | 9.0 | 0.623 | -94.2 | 4.23 | 126 / 896 | 712 |
| ss_1v32_0c | 14 | 0 (0) | 0.793 | 0.787 | +1 | 15 | 1.33 | 17.94 | -17.56 | 8.2 | 0.659 | -90.0 | 3.15 | 118 / 641 | 674 |
| ff_1v08_85c | 23 | 3 (3) | 0.513 | 0.757 | +1 | 24 | -4.27 | 9.97 | -16.72 | 10.3 | 0.613 | -96.2 | 3.34 | 116 / 622 | 663 |
| ff_1v32_0c | 23 | 0 (0) | 0.785 | 0.777 | +2 | 25 | 3.83 | 16.44 | -9.16 | 6.9 | 0.653 | -88.7 | 3.49 | 126 / 882 | 723 |
| ss_bcs_1v32_0c | 26 | 0 (0) | 0.790 | 0.785 | +1 | 27 | 1.90 | 15.18 | -12.36 | 29.8 | 0.659 | -89.2 | 3.15 | 118 / 712 | 640 |
| ff_wcs_1v08_85c | 12 | 3 (2) | 0.512 | 0.762 | +0 | 12 | 3.05 | 20.03 | -12.59 | 10.2 | 0.609 | -88.8 | 3.34 | 116 / 563 | 638 |

Every row of the macro holds at every point: trimmed frequency within 6.1 MHz, amplitude from 0.755 to 0.799 Vpp, start-up within 30 ns, LO swing at least 0.609 Vpp, no spur above -88.7 dBc. The code-0 amplitude is 0.793 Vpp at most, under the 0.85 Vpp that keeps 0.05 Vpp below the window's top.

Some points need a note:

- At ff_1v32_0c the search pulls the frequency by two bank codes, and the bank walk moves from 23 to 25. A single step would have stopped at 24, which lies 16.4 MHz above 2.44 GHz.
- At ff_wcs_1v08_85c the search ended at code 3, although the flag first rose at code 2. Code 2 took effect at 380 ns and the flag rose at 435 ns, after the sample that fed the decision at 474 ns, so the search stepped once more. The amplitude at code 3 is 0.762 Vpp, inside the window.
- The bench's idle current (divider-input model and kit drivers included) reaches 896 uA at fast_hot against the 1000 uA of the project row. With en low the buffer's sinks are off and lo_p and lo_n are held only by the followers' leakage, so the divider pair's current there is set by floating nodes. At slow_cold the operating point of the seeded run gave 303 uA and the unseeded run 238 uA for the bench's part alone. The macro's own idle current is 107 to 126 uA everywhere.
- At typical the code-0 amplitude fell from 0.779 to 0.675 Vpp after the floor change, below the trip, so the search now ends at code 1 at typical and slow_cold. The mismatch samples ran after the change only in CI, on the extracted core (README).

## First extracted core

The same benches at the same points, with the core as the merged extraction of the drawn layout (five fixed tail units, fixed capacitor of 23.2 um) and the other blocks as schematics. Each was one `signoff sim crossings/kosvel_crossings.toml BENCH --corner CORNER --samples 0 -j 1`, made on commit bfce17f, the five points side by side.

| Corner | Margin 0 / 27 / 85 C | Span all on / all off, GHz | Trip, Vpp |
|---|---|---|---|
| ss_1v32_0c | 3.861 / 3.303 / 2.435 | 2.1498 / 2.5581 | 0.6919 |
| ff_1v08_85c | 4.552 / 3.917 / 2.920 | 2.2915 / 2.6474 | 0.6970 |
| ff_1v32_0c | 4.912 / 4.209 / 3.117 | 2.2905 / 2.6318 | 0.7137 |
| ss_bcs_1v32_0c | 4.749 / 4.060 / 2.991 | 2.3140 / 2.6718 | 0.7114 |
| ff_wcs_1v08_85c | 3.707 / 3.193 / 2.381 | 2.1257 / 2.5357 | 0.6776 |

| Corner | Bank at code 4 | Searched code (first flag) | Code-0 amplitude, Vpp | Amplitude, Vpp | Bank steps | Final bank | Error, MHz | Error one code below / above, MHz | Start-up, ns | Restart, ns | LO swing, Vpp | Spur, dBc | Power, mW | Idle, macro / bench, uA | CPU, s |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| ss_1v32_0c | 7 | 0 (0) | 0.822 | 0.809 | +2 | 9 | -7.89 | 9.73 / -27.74 | 7.8 | 8.4 | 0.684 | -88.2 | 3.16 | 118 / 573 | 644 |
| ff_1v08_85c | 17 | 2 (2) | 0.526 | 0.709 | 0 | 17 | 5.43 | 18.52 / -9.47 | 9.5 | 10.2 | 0.569 | -89.5 | 3.07 | 116 / 622 | 636 |
| ff_1v32_0c | 16 | 0 (0) | 0.807 | 0.805 | +2 | 18 | 2.16 | 16.92 / -5.67 | 6.9 | 7.5 | 0.671 | -89.4 | 3.50 | 126 / 882 | 650 |
| ss_bcs_1v32_0c | 18 | 0 (0) | 0.816 | 0.807 | +2 | 20 | -3.54 | 14.02 / -15.86 | 7.8 | 8.4 | 0.681 | -95.1 | 3.16 | 118 / 634 | 646 |
| ff_wcs_1v08_85c | 6 | 2 (2) | 0.532 | 0.711 | +1 | 7 | -2.03 | 9.09 / -21.61 | 9.5 | 10.2 | 0.570 | -105.2 | 3.07 | 116 / 563 | 637 |

Every row of the macro holds at every point on the extracted core, and the trip stays between 0.678 and 0.714 Vpp. The code-0 amplitude reaches 0.822 Vpp at ss_1v32_0c, which is under the 0.85 Vpp bound but 29 mV above the schematic's figure at the same point, where the extracted core lands on bank 9 instead of 15. At the three points at 1.32 V and 0 C the search ends at code 0 with the flag already high in the wait, so the floor alone sets the amplitude there. The bank walk took two codes at three of the five points, where a single step would have left up to 16.9 MHz (ff_1v32_0c).

## Misses and mends

The first pass, with seven fixed tail units and the former 24.7 um fixed capacitor (tree at commit c132276), missed the amplitude row at both ss points at 1.32 V:

| Corner | Searched code | Code-0 amplitude, Vpp | Amplitude, Vpp | Frequency error, MHz |
|---|---|---|---|---|
| ss_1v32_0c | 0 | 0.915 | 0.908 (missed) | 4.11 |
| ss_bcs_1v32_0c | 0 | 0.909 | 0.903 (missed) | 2.65 |

The tail current rises by about 15% from 1.08 V to 1.32 V, so code 0 alone overshoots at the cold, high-supply points and the search has nothing lower to offer. We lowered the trim's floor (doc/attempts/amplitude_ss_1v32_0c_1.md): the tail's fixed leg has five units instead of seven, and the bias raises the unit from 0.21 mA to 0.257 mA so that code 4 stays at 2.31 mA. Code 0 drops from 1.47 to 1.28 mA and code 7 rises from 2.94 to 3.08 mA. The code-0 amplitude at the ss points is now 0.79 Vpp, and the margin in gneg stays at 2.33 or more.

This case lives on the trim bench only, which costs about 12 CPU-minutes a run, so it is kept by `make crossings` and not as a row of signoff/kosvel.toml.

The first pass did not reach the three other points before the change, so they have no figures with seven fixed units.

## Detector choice

The committed detector (followers of 8 um, comparator pair of 32 um, vthr 0.127 V) was compared on the detector bench with a variant with followers of 12 um, a comparator pair of 48 um and vthr 0.120 V, at the three corners and five mismatch samples at typical (`signoff sim` with the detector's rows, schematic, ramp of 0.55 to 0.85 Vpp).

| Detector | typical | slow_cold | fast_hot | Samples | Whole range |
|---|---|---|---|---|---|
| committed, vthr 0.127 V | 0.6976 | 0.6917 | 0.6960 | 0.6909 to 0.7256 (sigma 13.1 mV) | 34.6 mV |
| variant, vthr 0.120 V | 0.6934 | 0.6836 | 0.6962 | 0.6876 to 0.7181 (sigma 11.6 mV) | 34.5 mV |

The two spreads are equal within what five samples can resolve. The variant trades a smaller mismatch spread for twice the corner spread, so we kept the committed detector and vthr stays at 0.127 V.

The detector bench then got a narrower ramp (0.58 to 0.82 Vpp at the same 0.25 mV/ns), because the rows read only the trip. At typical, slow_cold and fast_hot it gave the same trips as before (0.6976, 0.6917 and 0.6960 Vpp) in 162 to 164 CPU-seconds a run instead of 191 to 204. A step limit of 20 ps in place of 10 ps then gave the same trip at typical to 0.01 mV (0.69759 against 0.69760 Vpp) and every other figure of the bench within 0.6%, in 84 CPU-seconds, so the bench runs at 20 ps. The two detector rows take eight runs, about 11 CPU-minutes in CI.
