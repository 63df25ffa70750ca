# Drift of the held trim codes

The bank code is set once at production trim, and kosvel_ctrl holds its tail code while en toggles. Both codes then stay fixed while the die moves over the specification's 0 to 85 C and 1.08 to 1.32 V. The tank loss falls by about a quarter from hot to cold with the coil's metal, so a held tail code gives a larger amplitude when cold, and the frequency moves with the coil's resistance, the MOS capacitances and the amplitude itself.

## How it was run

`make drift` runs the bench drift (kosvel/drift.py) at the typical corner:

```
signoff sim signoff/kosvel.toml drift --corner typical --samples 0 --out build/drift
```

The bench runs the whole trim of kosvel/trim.py (bank at tail code 4, tail search with kosvel_ctrl in the loop, bank walk at the searched code, verify run) at 27 C, 0 C and 85 C, each at 1.2 V with typical process. It then holds each search's bank and tail codes and repeats the trim's verify run at the other conditions: a start-up from 1 mV with both codes fixed, read from 60 to 140 ns. The codes of the 27 C search are also read at 1.08 V and 1.32 V at 27 C.

Temperature and supply are set in each deck by a header that includes the corner's own header and then sets `.temp` and `.param vdd`. ngspice takes the last of each. The bench checks every ngspice log of every condition for the temperature that ngspice reports and for the supply node in its operating point, and stops on a mismatch. In this run the supply power moved from 2.61 mW at 1.08 V to 3.69 mW at 1.32 V, as expected.

The figures below are from the run of 2026-12-23 (00:25 to 00:51 UTC) on commit feae102 with the drift bench added. They are transistor simulations with the core as the merged extraction of the drawn layout (build/layout/kosvel_core_merged.spice), the bias, buffer, detector and comparator as schematics, and the lumped coils of models/coils.spice. No figure is from the model. The run took 3025 CPU-seconds and 26 minutes of wall time with two simulations at a time (each trim 635 to 637 CPU-s, each read 133 to 157 CPU-s).

## Results

The limits are the specification's: within 15 MHz of 2.44 GHz and 0.6 to 0.9 Vpp. Each search's own reading is its trim's verify run.

| Search at | Bank | Tail code (first flag) | Read at | Frequency error, MHz | Amplitude, Vpp | Supply power, mW |
|---|---|---|---|---|---|---|
| 27 C | 13 | 1 (1) | 0 C, 1.2 V | -4.83 | 0.882 | 3.15 |
| | | | 27 C, 1.2 V | -3.86 | 0.803 | 3.15 |
| | | | 85 C, 1.2 V | -10.27 | 0.654 | 3.13 |
| | | | 27 C, 1.08 V | -3.98 | 0.753 | 2.61 |
| | | | 27 C, 1.32 V | -3.90 | 0.846 | 3.69 |
| 0 C | 13 | 0 (0) | 0 C, 1.2 V | -1.19 | 0.769 | 2.83 |
| | | | 27 C, 1.2 V | -2.29 | 0.691 | 2.82 |
| | | | 85 C, 1.2 V | -12.84 | 0.545 (missed) | 2.81 |
| 85 C | 12 | 2 (2) | 0 C, 1.2 V | +3.46 | 0.990 (missed) | 3.48 |
| | | | 27 C, 1.2 V | +5.91 | 0.906 (missed) | 3.47 |
| | | | 85 C, 1.2 V | +3.49 | 0.754 | 3.46 |

The search at 0 C ended at code 0 with the flag already high in the wait. Its amplitude at code 0 was 0.775 Vpp, against 0.698 Vpp at 27 C and 0.554 Vpp at 85 C.

## Span that one search holds

| Search at | Holds both limits from | to | Limit reached first |
|---|---|---|---|
| 27 C | 0 C (lowest read) | 85 C (highest read) | none |
| 0 C | 0 C (lowest read) | about 63 C | amplitude under 0.6 Vpp |
| 85 C | about 29 C | 85 C (highest read) | amplitude over 0.9 Vpp |

The inner ends are linear interpolations between the readings at 27 C and 85 C, so they are estimates. A search at 27 C holds the whole range at 1.2 V. Its closest approaches are 0.882 Vpp at 0 C, 18 mV under the top of the window, and -10.3 MHz at 85 C. A search at either end holds only about 56 to 63 C of the range, always limited by the amplitude, since the frequency stays within 13 MHz in every reading.

A few points need a note:

- The frequency drift depends on the held tail code. With the 27 C codes the frequency falls 5.4 MHz from 0 to 85 C, with the 0 C codes (tail 0) it falls 11.7 MHz, and with the 85 C codes (tail 2) it stays within 2.5 MHz. We have not separated the causes. The pair's large-signal capacitance follows the amplitude, which differs between the codes.
- At 27 C the supply moves the amplitude from 0.753 Vpp at 1.08 V to 0.846 Vpp at 1.32 V and the frequency by less than 0.1 MHz.
- The 85 C search read at 0 C gives 0.990 Vpp. The design review's finding 17 estimated about 0.95 Vpp for fast_hot codes on the schematic.

## Not run

- Temperature and supply together (for example the 85 C search read at 0 C and 1.32 V, where the amplitude would be higher still).
- Slow and fast process, and mismatch samples.
- Readings between 27 C and 85 C or between 0 C and 27 C, which would replace the interpolated ends above.
