# Kosvel

Kosvel is a 2.44 GHz LC oscillator hard macro on IHP SG13G2, the local oscillator of a body-area radio. It runs from 1.08 to 1.32 V with junctions from 0 to 85 C. A cross-coupled sg13_lv NMOS pair drives a centre-tapped tank coil, and each gate reaches the opposite drain through a series coil that resonates the gate capacitance near 3.4 GHz. The gate then swings about 1.6 times the drain, which raises the pair's negative conductance for the same tail current (gate-coil technique after Durukan and Palamutçuoğulları, "CMOS non-Foster Circuit Design Using 0.35 μm BiCMOS Models by Cancelling the Parasitic Capacitances", Section 2).

A 5-bit cap_cmim bank sets the frequency and a 3-bit tail trim sets the amplitude. A source-follower buffer drives the divider. A valley detector and a comparator raise a flag, against which the controller kosvel_ctrl steps the tail code up after each enable.

```
                 vdd (centre tap)
                       |
        +----- tank coil 2.5 nH, Q 10 -----+
        |                                  |
 outp --+---- gate coil ----> gn           +-- outn
        |     gp <---- gate coil ----------|
        |                                  |
   +----+----------------------------------+----+
   | kosvel_core: pair, tail trim, bank         |
   +-------------------+------------------------+
                       | itail
   kosvel_bias <- iref, en
   kosvel_buffer   outp/outn -> lo_p/lo_n -> divider
   kosvel_detector outp/outn, vthr -> pk, rep
   kosvel_comparator pk, rep -> flag -> kosvel_ctrl -> tail[2:0]
```

## Results

The table is signoff's spec/table.md from `signoff run signoff/kosvel.toml` in the CI script, run on a clean clone on 2026-12-22 at the corners typical (tt, 1.2 V, 27 C), slow_cold (ss, 1.08 V, 0 C) and fast_hot (ff, 1.32 V, 85 C), with five mismatch samples at typical. Every figure comes from the schematic: PDK corner models, the lumped coil models of models/coils.spice and estimated wire loads. No layout exists yet, so no figure is from an extracted layout. The rows that are not measured are not built yet and stand in signoff/pending.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Pair negative conductance over tank loss at tail code 4, all bank capacitors on, before trim (transistors, .ac) | at least 2 | 2.2139 |  | slow_cold temp=85 | 2.2139 | 4.9582 | met on the schematic |
| Frequency with every bank capacitor on, tail code 4, before trim (transistors) | at most 2.38 | 2.2873 | GHz | fast_hot | 2.1305 | 2.2873 | met on the schematic |
| Frequency with every bank capacitor off, tail code 4, before trim (transistors) | at least 2.5 | 2.5963 | GHz | slow_cold | 2.5963 | 2.6883 | met on the schematic |
| Frequency error from 2.44 GHz, trimmed and measured at the same corner (transistors) | at least -15, at most 15 | 7.2043 | MHz | fast_hot | -2.7228 | 7.2043 | met on the schematic |
| Frequency error from 2.44 GHz after trim, mismatch samples at typical (transistors) | at least -15, at most 15 | -2.5706 | MHz | typical sample 4 | -2.5706 | -1.8957 | met on the schematic |
| Differential tank amplitude at the searched tail code (transistors) | at least 0.6, at most 0.9 | 0.81207 | Vpp | slow_cold | 0.75045 | 0.81207 | met on the schematic |
| Differential tank amplitude at the searched tail code, mismatch samples at typical (transistors) | at least 0.6, at most 0.9 | 0.79572 | Vpp | typical sample 2 | 0.77095 | 0.79572 | met on the schematic |
| Time from the enable edge until the amplitude stays within 10% of its final value, at the trimmed codes (transistors) | at most 150 | 21.104 | ns | slow_cold | 9.8371 | 21.104 | met on the schematic |
| Supply power at the trimmed codes (transistors) | at most 12 | 3.2562 | mW | typical | 3.2562 | 3.2562 | met on the schematic |
| Differential LO swing at the divider input after the whole trim, logic in the loop (transistors) | at least 0.3 | 0.64432 | Vpp | typical | 0.64432 | 0.64432 | met on the schematic |
| Differential LO swing at the divider input after the whole trim, logic in the loop (transistors) | at least 0.3 | 0.61672 | Vpp | fast_hot | 0.61672 | 0.663 | met on the schematic |
| Largest tone that is no harmonic of the carrier, in the differential and the common-mode tank voltage, relative to the carrier (transistors) | at most -30 | -88.224 | dBc | slow_cold | -106.65 | -88.224 | met on the schematic |
| Largest frequency difference between the Verilog-A model and the transistors, codes 0 8 16 24 31 at typical and 0 16 31 elsewhere | at most 0.5 |  | % |  |  |  | not measured |
| Phase noise at 1 MHz offset, estimated from .noise through Leeson's formula (model) | at most -110 |  | dBc/Hz |  |  |  | not measured (stretch) |
| Failed checks of the self-checking bench of the tail search around the oscillator model | at most 0 |  |  |  |  |  | not measured |
| Scenarios that the logic bench ran | at least 6 |  |  |  |  |  | not measured |
| Outputs of the logic still unknown after reset in Icarus | at most 0 |  |  |  |  |  | not measured |
| Worst setup slack of the routed logic at the slow and fast corners, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| Worst hold slack of the routed logic at the slow and fast corners, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| Violations left after detailed routing of the logic | at most 0 |  |  |  |  |  | not measured |
| Time from a later enable edge until the amplitude stays within 10% of its final value, with the controller holding the searched code (transistors) | at most 150 | 19.603 | ns | slow_cold | 10.865 | 19.603 | met on the schematic |
| Bench supply current with en low, bias and divider-input model included; the tail's seven fixed units left on would add 1.47 mA (transistors) | at most 1000 | 620.21 | uA | fast_hot | 252.63 | 620.21 | met on the schematic |

Other figures that the trim bench printed in the same run:

| Figure | typical | slow_cold | fast_hot |
|---|---|---|---|
| Bank code at tail code 4 | 14 | 9 | 18 |
| Searched tail code (first flagged code) | 0 (0) | 0 (0) | 1 (1) |
| Final bank code | 15 | 10 | 19 |
| Frequency at tail code 4, GHz | 2.4351 | 2.4470 | 2.4449 |
| Frequency at the searched tail code, GHz | 2.4373 | 2.4426 | 2.4472 |
| Smallest envelope in the first 20 ns, mV | 6.67 | 4.29 | 5.55 |

The start-up margin in gneg comes from a pair current of 2.11 mA at tail code 4 at slow_cold and 85 C, with the drains at 1.076 V and a tank loss of 4.92 mS, gate coils included.

## Trim procedure

1. The bank is picked at tail code 4: Python runs transients of 36 ns from a 0.2 V differential kick, measures the frequency by zero-crossing interpolation over more than 40 cycles and chooses the code nearest 2.44 GHz.
2. The tail search runs in one transistor transient with kosvel_ctrl in the loop through d_cosim (Icarus). The search reset is released and en rises at t = 0. kosvel_ctrl waits 7 clocks of 32 MHz and then decides every 3 clocks, stepping the code up until the synchronised flag is high (done) or code 7 has no flag (fail). The LO swing at the divider input is measured after done. The enable is then dropped for 60 ns and raised again, with the controller holding the code, and the restart time is measured.
3. The frequency is measured again at the searched tail code, and the bank moves by one code where that lands nearer 2.44 GHz.
4. A last run starts from 1 mV at t = 0 with both codes fixed and gives the settling time, amplitude, frequency, supply power and spectra.

## Commands

Set up and run the trim at the typical corner:

```
python3 -m pip install -r requirements.txt && make
make trim
```

Run the tests:

```
make test
```

The whole sign-off, as CI runs it, is `.ci/run`.

## Sign-off

The project needs the `signoff` command (installed on the project's machines), ngspice 45 with the IHP SG13G2 PDK under PDK_ROOT, Icarus Verilog, Yosys and Python 3 with numpy, scipy and pytest. Only a `SIGNOFF PASS` verdict is signed off. Items that are not met or not built yet stand in signoff/pending, which CI prints.

The CI run above took 14.5 minutes of wall time on 8 cores and 92 CPU-minutes, with one detector bench running beside it. The eight trim runs (three corners and five mismatch samples) took 640 to 720 CPU-seconds each. ngspice needs 0.94 to 0.98 CPU-seconds per simulated nanosecond of the whole circuit in the frequency and verify windows (trap, reltol 1e-4, 2 ps step) and 0.22 to 0.24 in the search run (trap, reltol 1e-3, 10 ps step). On a machine with 2 cores the same run will take about 50 minutes, over the 30 minutes that CI aims at.

## Files

| Path | Contents |
|---|---|
| circuits/ | hand-written SPICE, one block a file |
| models/coils.spice | lumped tank coil, gate coil and divider-input models |
| rtl/kosvel_ctrl.sv | tail search |
| benches/ | ngspice decks, the test fixture and the d_cosim wrapper |
| kosvel/ | measurement and trim driver (Python) |
| tests/ | pytest and Icarus tests, planted faults |
| signoff/ | configuration, locked limits and the pending list |
| doc/ | design review, design failures and attempts |
