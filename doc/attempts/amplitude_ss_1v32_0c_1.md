# Amplitude at ss, 1.32 V and 0 C: attempt 1

## Miss

The first crossing pass (`make crossings` benches run one at a time, schematic, tree at commit c132276 with seven fixed tail units and a fixed capacitor of 24.7 um) gave these trim figures:

| Point | Searched code | Code-0 amplitude in the wait | Amplitude | Limit |
|---|---|---|---|---|
| ss_1v32_0c | 0 | 0.915 Vpp | 0.908 Vpp | 0.6 to 0.9 Vpp |
| ss_bcs_1v32_0c | 0 | 0.909 Vpp | 0.903 Vpp | 0.6 to 0.9 Vpp |

The search stops at code 0 because the flag is already high in the wait. At 1.32 V the tail carries 15% more than at 1.08 V (2.42 mA at code 4 in gneg, against 2.11 mA at slow_cold), so code 0 alone overshoots the window and no code can lower it.

## Change

The floor of the trim was lowered while code 4 keeps its current:

- the tail's fixed leg has five units instead of seven (XMF 80 um, XSF and XEF 40 um, 20 fingers each);
- the bias feeds 64 uA instead of 52.5 uA into the tail's diode (XP1 10.27 um), so one unit is 0.257 mA;
- code 0 is 1.28 mA instead of 1.47 mA, code 4 stays at 2.31 mA and code 7 rises to 3.08 mA.

## Result

First checked with the two crossing trims on a scratch configuration (`signoff sim` with the changed tail and bias, tree state with a 23.7 um fixed capacitor): code-0 amplitude 0.792 Vpp at ss_1v32_0c and 0.793 Vpp at ss_bcs_1v32_0c. The figures on the current tree (fixed capacitor 23.2 um) are in doc/crossings.md. At ss_1v32_0c the code-0 amplitude is 0.793 Vpp and the trimmed amplitude 0.787 Vpp, and at ss_bcs_1v32_0c 0.790 and 0.785 Vpp (`signoff sim crossings/kosvel_crossings.toml trim --corner CORNER --samples 0`). The row is met.

The start-up margin at code 4 stays above 2 at every corner and temperature, lowest 2.33 at slow_cold and 85 C (gneg, schematic, same tree).
