# Power-up and the search reset

The tail reference in kosvel_bias is an amplifier loop: XPA and XPB, with XLA, XLB and XM2, hold f at ns through XPAD and XPF, and XCC compensates it. After the supply comes up from 0 V it takes about a microsecond to settle, and it overshoots on the way. A tail search that decides in that time decides on a current that is not the final one, so rst_n must not be released, and en must not rise, until the reference has settled. The datasheet asks for at least 1 us from vdd reaching 1.08 V to either.

## Bench

`make -j2 power-up` runs the bench power_up at typical, slow_cold and fast_hot and the bench power_up_early at typical (kosvel/powerup.py). Each is one transistor run of the whole macro: the core as the merged extraction of the drawn layout, the bias, buffer, detector and comparator as schematics, the lumped coils, and the fixture of every other bench (iref 25 uA from a source with 1 Mohm and 0.2 pF, vthr through 10 kohm, every digital pin through a kit buffer, the divider-input model on lo_p and lo_n). kosvel_ctrl runs in the loop through d_cosim with the 32 MHz clock and test_en low.

- vdd, the bench supply and the iref source rise together from 0 V in 20 ns, and en rises with them. 1 mV of charge is put on the tank at 20 ns.
- rst_n is held low and released 1 us after vdd reaches 1.08 V (power_up), or 340 ns after the ramp starts (power_up_early).
- The bank is at the trim's code for the corner (11, 7 and 15), and the tail code is searched.
- The run stops 1.05 us after the release, past the decision on code 7, and the amplitude is read over its last 20 ns.
- A 0 V probe between the bias block's tail output and the core gives the reference current, averaged over 5 ns. Its settling is counted from vdd reaching 1.08 V against its value at the end of the run.
- The deck runs at reltol 1e-4, because the search run's 1e-3 stops on a too small time step as the reference starts.

## Results

Run of commit 94e52d0 on a clean clone (make -j2 power-up, 74 minutes of wall time beside a CI run). Figures are from transistors, with the core extracted and the other blocks as schematics.

| | typical, early | typical | slow_cold | fast_hot |
|---|---|---|---|---|
| rst_n released after vdd reaches 1.08 V, ns | 322 | 1000 | 1000 | 1000 |
| done at, ns after the ramp starts | 630 | 1411 | 1412 | 1505 |
| Searched tail code | 0 | 1 | 1 | 2 |
| Amplitude at code 0 before the first decision, Vpp | 0.836 | 0.631 | 0.637 | 0.623 |
| Amplitude at the end of the run, Vpp | 0.628 | 0.709 | 0.719 | 0.766 |
| flag at the end | low | high | high | high |
| Reference at 90% of its final current, ns | 430 | 430 | 498 | 371 |
| Reference within 10% from, ns | 685 | 685 | 748 | 636 |
| Reference within 2% from, ns | 1010 | 1025 | 1083 | 961 |
| Reference peak over final | 1.43 | 1.42 | 1.51 | 1.28 |
| Reference final current, uA | 83.2 | 83.6 | 73.3 | 103.0 |
| Code 0 within 10% of its settled amplitude from, ns | | 683 | 749 | 631 |
| CPU-minutes | 35 | 56 | 55 | 59 |

Reference and code-0 times are counted from vdd reaching 1.08 V (18, 20 and 16.4 ns after the ramp starts).

Released 322 ns after vdd reaches 1.08 V, the search decides on code 0 while the reference is about 1.4 times its final current and the tank swings 0.836 Vpp, so it ends done on code 0. Once the reference has settled, code 0 gives 0.628 Vpp, below the detector's trip, and flag is low while done stays high. This part stays 4.7% above 0.6 Vpp. Mismatch sample 4 at typical gives 0.595 Vpp at code 0 in the trim's search run (CI run of efeca43), so the same early release on that part would end below 0.6 Vpp. That case was not run.

Released 1 us after vdd reaches 1.08 V, the first decision comes 298 to 301 ns later, and from the flag's sample before it on the reference stays within 1.3% of its final current at every corner. The search then ends on the codes that the trim's search finds from a settled operating point (tail 1, 1 and 2 at banks 11, 7 and 15, CI run of efeca43) at the same amplitudes within 1 mVpp, 0.709 to 0.766 Vpp.

The 1 us for en is derived from the same runs and was not run as a case of its own. The reference does not depend on en, and with en high from the ramp the code-0 amplitude stays within 10% of its settled value from 631 to 749 ns after vdd reaches 1.08 V. An en edge 1 us after vdd reaches 1.08 V therefore starts the oscillator on a settled tail, as in the startup_time row (16 ns at worst). An earlier en edge starts it while the reference still rises and overshoots, and the amplitude follows the reference.

The runs take 55 to 59 CPU-minutes each at the stated wait. CI already takes more than its 140 CPU-minutes on this machine (README, Sign-off), so they are a recorded make target and not a row.
