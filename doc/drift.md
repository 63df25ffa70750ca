# Drift of the held trim codes

The bank code is set once at production trim, and kosvel_ctrl holds its tail code while en toggles. Both codes then stay fixed while the die moves over the specification's 0 to 85 C and 1.08 to 1.32 V. The tail current does not move with the supply and rises about 3.5e-3/K with the coil's resistance, so the amplitude at held codes should stay put. The frequency still moves with the MOS capacitances and the coil.

## How it was run

`make drift` runs the bench drift (kosvel/drift.py) at the typical corner:

```
signoff sim signoff/kosvel.toml drift --corner typical --samples 0 --out build/drift
```

The bench runs the whole trim of kosvel/trim.py at 27 C, 0 C and 85 C, each at 1.2 V with typical process. Every trim ends with its own held reads, in which the searched bank and tail codes are held at all four combinations of 0 and 85 C with 1.08 and 1.32 V. A held read starts from an .ic at the landed amplitude and reads one window from 12 to 29.5 ns at reltol 1e-3 and a 4 ps step. The bench adds the same held read at the search's own condition, which is the reference for the held change. For the span over temperature it also repeats the trim's verify run (a start-up from 1.68 fC, read from 40 to 120 ns) at the other two search temperatures at 1.2 V. Where two searches land on the same codes, a deck at a given condition runs once and both searches use it. After the 27 C search the bench measures every bank code at the searched tail code at 27 C and takes the largest step between neighbours. The bank walk's own codes are not run again.

Temperature and supply are set in each deck by a header that includes the corner's own header and then sets `.temp` and `.param vdd`. ngspice takes the last of each. The trim checks the log of each held read against its condition, and the bench checks every other ngspice log for the temperature that ngspice reports and for the supply node in its operating point. A mismatch fails the bench.

The figures below are from `make drift` on commit 7af1124 of main with the uncommitted changes to kosvel/drift.py described above. They are transistor simulations with the core as the merged extraction of the drawn layout, the bias, buffer, detector and comparator as schematics, and the lumped coils of models/coils.spice. No figure is from the model. The run took 3,759 CPU-seconds with two simulations at a time and 31.6 minutes of wall time. Each trim took 650 to 682 CPU-s with its held reads, each verify run at another temperature 140 to 168 CPU-s, each held reference 17 to 20 CPU-s, and the 30 runs of the bank sweep 1,082 CPU-s. The two searches that landed on bank 11 and tail 1 each read the verify run at 85 C in that run (164 CPU-s repeated, identical figures). The bench now runs that deck once, which changes no figure.

## Searches

| Search at | Bank | Tail code (first flag) | Amplitude at code 0, Vpp | Verify, MHz | Verify, Vpp |
|---|---|---|---|---|---|
| 27 C, 1.2 V | 11 | 1 (1) | 0.625 | -3.47 | 0.709 |
| 0 C, 1.2 V | 11 | 1 (1) | 0.629 | -2.90 | 0.713 |
| 85 C, 1.2 V | 10 | 1 (1) | 0.618 | -1.08 | 0.700 |

Every search ended with done and no fail.

## Held codes after the 27 C search

The limits are the specification's: within 15 MHz of 2.44 GHz and 0.6 to 0.9 Vpp.

| Read at | Run | Frequency error, MHz | Amplitude, Vpp |
|---|---|---|---|
| 0 C, 1.08 V | held read | -4.13 | 0.709 |
| 0 C, 1.32 V | held read | -2.34 | 0.721 |
| 85 C, 1.08 V | held read | -10.44 | 0.697 |
| 85 C, 1.32 V | held read | -8.05 | 0.703 |
| 27 C, 1.2 V | held read | -3.84 | 0.708 |
| 27 C, 1.2 V | verify run | -3.47 | 0.709 |
| 0 C, 1.2 V | verify run (the 0 C search's own) | -2.90 | 0.713 |
| 85 C, 1.2 V | verify run | -8.74 | 0.701 |

The amplitude stays within 0.697 to 0.721 Vpp at the four combinations, a ratio of 1.03. The frequency falls hot and at low supply, and its worst case is -10.44 MHz at 85 C and 1.08 V. At 27 C and 1.2 V the held read gives 0.37 MHz less than the verify run and 0.6 mV less amplitude.

The 0 C search landed on the same codes, so its held reads are those above within 0.002 MHz and 0.1 mV (the seed follows each search's own verify amplitude). The 85 C search on bank 10 reads 0.696 to 0.719 Vpp and -2.82 to +5.28 MHz at the four combinations.

## Worst quantisation

The largest step of the bank at 27 C, tail code 1, is 19.51 MHz, between codes 7 and 8 (2.487 to 2.468 GHz). A part whose 27 C trim lands half that step from 2.44 GHz starts 9.75 MHz off. We add the held change of the trimmed part from its held read at 27 C and 1.2 V (-3.84 MHz) to each combination. This is first order, because the drift is taken as the same for every bank code within a step.

| Read at | Held change, MHz | Trim lands half a step above, MHz | Trim lands half a step below, MHz |
|---|---|---|---|
| 0 C, 1.08 V | -0.29 | +9.46 | -10.05 |
| 0 C, 1.32 V | +1.51 | +11.26 | -8.25 |
| 85 C, 1.08 V | -6.60 | +3.16 | -16.35 (missed) |
| 85 C, 1.32 V | -4.21 | +5.54 | -13.97 |

So a room-temperature trim holds 15 MHz at every combination only for parts that land less than about 8.4 MHz below 2.44 GHz. Between codes 8 and 16 the steps are 6.5 to 12.4 MHz, whose halves (at most 6.2 MHz) plus the worst change stay inside 15 MHz. The bank's largest step does not.

## Span that one search holds

Each search's reads at 1.2 V (its own verify run and the verify runs at the other two search temperatures) hold both limits from 0 C to 85 C, the lowest and highest temperatures read. The span is read at 1.2 V only, because the held reads at 1.08 and 1.32 V have no reading at 27 C.

| Search at | Read at 0 C, 1.2 V | Read at 27 C, 1.2 V | Read at 85 C, 1.2 V |
|---|---|---|---|
| 27 C | -2.90 MHz, 0.713 Vpp | -3.47 MHz, 0.709 Vpp | -8.74 MHz, 0.701 Vpp |
| 0 C | -2.90 MHz, 0.713 Vpp | -3.47 MHz, 0.709 Vpp | -8.74 MHz, 0.701 Vpp |
| 85 C | +4.70 MHz, 0.712 Vpp | +4.14 MHz, 0.708 Vpp | -1.08 MHz, 0.700 Vpp |

## Not run

- Slow and fast process, the crossings of process with temperature and supply, and mismatch samples.
- Held reads at 27 C with 1.08 and 1.32 V.
- Readings between 0 and 27 C or between 27 and 85 C.
- Parts that land elsewhere in a step were not simulated. Their figures above are the first-order sum.
