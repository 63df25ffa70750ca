# Common-mode sweep of the tank coil's coupling

The tank coil's halves couple with k = 0.6 in models/coils.spice. A weaker coupling leaves more common-mode inductance at each drain, which damps a common-mode Colpitts mode through the gate coils, while a stronger one leaves less. `make mode-sweep` runs the bench `modes` (kosvel/modes.py) at k = 0.4, 0.6 and 0.8 at each corner. Each run starts from a 1 mV seed at tail code 7, the strongest pair, with the bank at code 0 and at code 31, and reads the largest tone that is no harmonic of the carrier in the differential and common-mode tank voltages. The runs below used gear integration and read 120 to 200 ns. The verify run, which the bench shares with the trim, has since moved to trap and been shortened to read 60 to 140 ns, and the sweep has not been rerun since.

Results of the runs of 2026-12-22, on the schematic of the first transistor cut (seven fixed tail units, PDK corner models, lumped coils, estimated wire loads), in dBc. The sweep has not been rerun on the drawn core.

| Corner | k | Bank 0 | Bank 31 |
|---|---|---|---|
| typical | 0.4 | -101.5 | -89.2 |
| typical | 0.6 | -99.6 | -89.2 |
| typical | 0.8 | -101.3 | -89.1 |
| slow_cold | 0.4 | -89.8 | -89.9 |
| slow_cold | 0.6 | -90.3 | -90.1 |
| slow_cold | 0.8 | -89.2 | -90.3 |
| fast_hot | 0.4 | -90.7 | -95.4 |
| fast_hot | 0.6 | -91.0 | -95.2 |
| fast_hot | 0.8 | -89.7 | -94.6 |

No common-mode mode starts at any coupling. Every largest tone lies within 0.3 GHz of the carrier at about -90 dBc, which is the window's leakage and not a second mode. The first slow_cold run at k = 0.6 stopped with a measurement error: a ripple crossing during start-up gave a 30 ps cycle, which the settling measurement refused. The settling measurement now counts cycles from a quarter of the peak, and the rerun gave the row above.

No common-mode damping was added to the core, because none of these runs needed it. The sweep was not run on mismatch samples.
