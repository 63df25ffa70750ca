# Drift of the held trim codes

The bank code is set once at production trim, and kosvel_ctrl holds its tail code while en toggles. Both codes then stay fixed while the die moves over the specification's 0 to 85 C and 1.08 to 1.32 V. The tank loss falls by about a quarter from hot to cold with the coil's metal, so a held tail code gives a larger amplitude when cold, and the frequency moves with the coil's resistance, the MOS capacitances and the amplitude itself.

## How it was run

`make drift` runs the bench drift (kosvel/drift.py) at the typical corner:

```
signoff sim signoff/kosvel.toml drift --corner typical --samples 0 --out build/drift
```

The bench runs the whole trim of kosvel/trim.py (bank at tail code 4, tail search with kosvel_ctrl in the loop, bank walk at the searched code, verify run) at 27 C, 0 C and 85 C, each at 1.2 V with typical process. It then holds each search's bank and tail codes and repeats the trim's verify run at the other conditions: a start-up from 1.68 fC of charge on the tank with both codes fixed, read from 60 to 140 ns. The codes of the 27 C search are also read at 1.08 V and 1.32 V at 27 C. After the 27 C search the bench also measures every bank code at the searched tail code at 27 C and takes the largest step between neighbours.

Temperature and supply are set in each deck by a header that includes the corner's own header and then sets `.temp` and `.param vdd`. ngspice takes the last of each. The bench checks every ngspice log of every condition for the temperature that ngspice reports and for the supply node in its operating point, and stops on a mismatch.

The figures below are from the run of 2026-12-23 (12:05 to 12:43 UTC) on commit d4513d0. They are transistor simulations with the core as the merged extraction of the drawn layout, the bias, buffer, detector and comparator as schematics, and the lumped coils of models/coils.spice. No figure is from the model. The run took 3,901 CPU-seconds with two simulations at a time (each trim 569 to 591 CPU-s, each read 139 to 159 CPU-s, the 32-code sweep 986 CPU-s).

## Results

The limits are the specification's: within 15 MHz of 2.44 GHz and 0.6 to 0.9 Vpp. Each search's own reading is its trim's verify run.

| Search at | Bank | Tail code (first flag) | Read at | Frequency error, MHz | Amplitude, Vpp |
|---|---|---|---|---|---|
| 27 C | 13 | 1 (1) | 0 C, 1.2 V | +0.03 | 0.854 |
| | | | 27 C, 1.2 V | -0.20 | 0.782 |
| | | | 85 C, 1.2 V | -7.14 | 0.644 |
| | | | 27 C, 1.08 V | -1.23 | 0.730 |
| | | | 27 C, 1.32 V | +0.45 | 0.825 |
| 0 C | 13 | 0 (0) | 0 C, 1.2 V | -0.12 | 0.707 |
| | | | 27 C, 1.2 V | -2.23 | 0.637 |
| | | | 85 C, 1.2 V | -12.73 | 0.508 (missed) |
| 85 C | 13 | 2 (2) | 0 C, 1.2 V | -4.12 | 0.979 (missed) |
| | | | 27 C, 1.2 V | -2.81 | 0.903 (missed) |
| | | | 85 C, 1.2 V | -6.26 | 0.761 |

The search at 0 C ended at code 0. Its amplitude at code 0 was 0.709 Vpp, against 0.639 Vpp at 27 C and 0.511 Vpp at 85 C.

## Worst quantisation

The largest step of the bank at 27 C, tail code 1, is 17.59 MHz, between codes 1 and 2 (2.596 to 2.578 GHz). A part whose 27 C trim lands half that step from 2.44 GHz starts 8.79 MHz off. We add the held change of the trimmed part above (+0.24 MHz at 0 C, -6.94 MHz at 85 C) to first order, because the drift is taken as the same for every code within a step:

| 27 C trim lands | Read at 0 C, MHz | Read at 85 C, MHz |
|---|---|---|
| half the largest step above | +9.03 | +1.85 |
| half the largest step below | -8.56 | -15.74 (missed) |

So a room-temperature trim holds 15 MHz from 0 to 85 C only for parts that land less than about 7.9 MHz below 2.44 GHz. The steps near 2.44 GHz are smaller (8.3 to 12.8 MHz between codes 10 and 16), where half a step plus the drift stays inside 15 MHz, but the bank's largest step does not.

## Span that one search holds

| Search at | Holds both limits from | to | Limit reached first |
|---|---|---|---|
| 27 C | 0 C (lowest read) | 85 C (highest read) | none |
| 0 C | 0 C (lowest read) | about 44 C | amplitude under 0.6 Vpp |
| 85 C | about 28 C | 85 C (highest read) | amplitude over 0.9 Vpp |

The inner ends are linear interpolations between the readings, so they are estimates. A search at 27 C holds the whole range at 1.2 V for the part that the trim produced. Its closest approaches are 0.854 Vpp at 0 C and -7.1 MHz at 85 C. A search at either end holds only part of the range, always limited by the amplitude.

- At 27 C the supply moves the amplitude from 0.730 Vpp at 1.08 V to 0.825 Vpp at 1.32 V and the frequency from -1.23 to +0.45 MHz.
- The 85 C search read at 0 C gives 0.979 Vpp.

## Not run

- Temperature and supply together (for example the 85 C search read at 0 C and 1.32 V, where the amplitude would be higher still).
- Slow and fast process, and mismatch samples.
- Readings between 27 C and 85 C or between 0 C and 27 C, which would replace the interpolated ends above.
