# Kosvel

Kosvel is a 2.44 GHz LC oscillator hard macro on IHP SG13G2, the local oscillator of a body-area radio. It runs from 1.08 to 1.32 V with junctions from 0 to 85 C. A cross-coupled sg13_lv NMOS pair drives a centre-tapped tank coil, and each gate reaches the opposite drain through a series coil that resonates the gate capacitance near 3.2 GHz. The gate then swings about 1.9 times the drain, which raises the pair's negative conductance for the same tail current (gate-coil technique after Durukan and Palamutçuoğulları, "CMOS non-Foster Circuit Design Using 0.35 μm BiCMOS Models by Cancelling the Parasitic Capacitances", Section 2).

A 5-bit cap_cmim bank sets the frequency and a 3-bit tail trim sets the amplitude. A source-follower buffer drives the divider. A valley detector and a comparator raise a flag, against which the controller kosvel_ctrl steps the tail code up once the search reset is released.

```
                 vdd (centre tap)
                       |
        +----- tank coil 2.5 nH, Q 10 -----+
        |                                  |
 outp --+---- gate coil ----> gn           +-- outn
        |     gp <---- gate coil ----------|
        |                                  |
   +----+----------------------------------+----+
   | kosvel_core (drawn): pair, tail trim, bank |
   +-------------------+------------------------+
                       | itail
   kosvel_bias <- iref, en
   kosvel_buffer   outp/outn -> lo_p/lo_n -> divider
   kosvel_detector outp/outn, vthr -> pk, rep
   kosvel_comparator pk, rep -> flag -> kosvel_ctrl -> tail[2:0]
```

The tail current is 0.257 mA times (5 + code), so 1.28 mA at code 0, 2.31 mA at code 4 and 3.08 mA at code 7. The bias feeds 64 uA into the tail's diode and keeps it and the mirror gate line biased while en is low, so a later enable starts the legs at once.

## Drawn core

The core (pair, tail trim and bank, 29,148 um2, 199.3 um by 146.25 um) is drawn by layout/core.py from the kit's PCells and checked in its own configuration, signoff/kosvel_core.toml (kind analog), with zero DRC errors and an LVS match. doc/layout.md has the floorplan, the matching and the hand check of the feeds.

![kosvel_core](doc/kosvel_core_layout.png)

Magic extracts every finger as its own device (491 transistor fingers), which made a frequency run 4.6 times slower than the schematic. layout/merge.py merges each device's fingers back into the schematic's devices and keeps every capacitor that Magic extracted, and signoff/kosvel.toml names that netlist as the core's `extracted`. signoff checks that it matches the schematic and keeps Magic's capacitance. The core's own row, core_startup_margin, is judged on Magic's netlist as signoff extracts it. The kit's model gives a device drawn finger by finger more gate capacitance than the same device with ng fingers, and the all-on frequency in gneg at typical is about 7% lower on Magic's netlist than on the merged one (doc/layout.md).

## Results

The tables are signoff's spec/table.md from the two `signoff run` commands of `.ci/run`, run on a clean clone of commit 1a91a3e on 2026-12-22 at the corners typical (tt, 1.2 V, 27 C), slow_cold (ss, 1.08 V, 0 C, passives wcs) and fast_hot (ff, 1.32 V, 85 C, passives bcs), with five mismatch samples at typical. The Netlist column is added here. In gneg, span and trim the core is the merged extraction of the drawn layout (Magic's capacitance, fingers merged by layout/merge.py), while the bias, buffer, detector and comparator are schematics with estimated wire loads, and the coils are the lumped models of models/coils.spice. signoff marks such rows "met on the schematic" because the blocks around the core are not drawn. The rows that are not measured are not built yet and stand in signoff/pending. Verdicts: `SIGNOFF OPEN kosvel` (only pending items fail) and `SIGNOFF PASS kosvel_core`.

Macro (signoff/kosvel.toml):

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status | Netlist |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| Pair negative conductance over tank loss at tail code 4, all bank capacitors on, before trim (transistors, .ac) | at least 2 | 2.2355 |  | slow_cold temp=85 | 2.2355 | 4.9121 | met | extracted core, schematic periphery |
| Frequency with every bank capacitor on, tail code 4, before trim (transistors) | at most 2.38 | 2.2895 | GHz | fast_hot | 2.1517 | 2.2895 | met | extracted core, schematic periphery |
| Frequency with every bank capacitor off, tail code 4, before trim (transistors) | at least 2.5 | 2.5618 | GHz | slow_cold | 2.5618 | 2.6455 | met | extracted core, schematic periphery |
| Frequency error from 2.44 GHz, trimmed and measured at the same corner (transistors) | at least -15, at most 15 | 6.8368 | MHz | slow_cold | -3.8566 | 6.8368 | met | extracted core, schematic periphery |
| Frequency error from 2.44 GHz after trim, mismatch samples at typical (transistors) | at least -15, at most 15 | -4.1224 | MHz | typical sample 1 | -4.1224 | -1.3615 | met | extracted core, schematic periphery |
| Differential tank amplitude at the searched tail code (transistors) | at least 0.6, at most 0.9 | 0.83083 | Vpp | slow_cold | 0.78618 | 0.83083 | met | extracted core, schematic periphery |
| Differential tank amplitude at the searched tail code, mismatch samples at typical (transistors) | at least 0.6, at most 0.9 | 0.69014 | Vpp | typical sample 2 | 0.69014 | 0.80852 | met | extracted core, schematic periphery |
| Time from the enable edge until the amplitude stays within 10% of its final value, at the trimmed codes (transistors) | at most 150 | 11.563 | ns | slow_cold | 8.211 | 11.563 | met | extracted core, schematic periphery |
| Supply power at the trimmed codes (transistors) | at most 12 | 3.1469 | mW | typical | 3.1469 | 3.1469 | met | extracted core, schematic periphery |
| Differential LO swing at the divider input after the whole trim, logic in the loop (transistors) | at least 0.3 | 0.66216 | Vpp | typical | 0.66216 | 0.66216 | met | extracted core, schematic periphery |
| Differential LO swing at the divider input after the whole trim, logic in the loop (transistors) | at least 0.3 | 0.64467 | Vpp | fast_hot | 0.64467 | 0.67319 | met | extracted core, schematic periphery |
| Largest tone that is no harmonic of the carrier, in the differential and the common-mode tank voltage, relative to the carrier (transistors) | at most -30 | -89.048 | dBc | fast_hot | -98.609 | -89.048 | met | extracted core, schematic periphery |
| Largest frequency difference between the Verilog-A model and the transistors, codes 0 8 16 24 31 at typical and 0 16 31 elsewhere | at most 0.5 |  | % |  |  |  | not measured |  |
| Phase noise at 1 MHz offset, estimated from .noise through Leeson's formula (model) | at most -110 |  | dBc/Hz |  |  |  | not measured (stretch) |  |
| Failed checks of the self-checking bench of the tail search around the oscillator model | at most 0 |  |  |  |  |  | not measured |  |
| Scenarios that the logic bench ran | at least 6 |  |  |  |  |  | not measured |  |
| Outputs of the logic still unknown after reset in Icarus | at most 0 |  |  |  |  |  | not measured |  |
| Worst setup slack of the routed logic at the slow and fast corners, 5% derate | at least 0 |  | ns |  |  |  | not measured |  |
| Worst hold slack of the routed logic at the slow and fast corners, 5% derate | at least 0 |  | ns |  |  |  | not measured |  |
| Violations left after detailed routing of the logic | at most 0 |  |  |  |  |  | not measured |  |
| Time from a later enable edge until the amplitude stays within 10% of its final value, with the controller holding the searched code (transistors) | at most 150 | 9.2558 | ns | slow_cold | 8.8682 | 9.2558 | met | extracted core, schematic periphery |
| Bench supply current with en low, bias and divider-input model included; the tail's five fixed units left on would add 1.28 mA (transistors) | at most 1000 | 896.14 | uA | fast_hot | 344.17 | 896.14 | met | extracted core, schematic periphery |
| Tank amplitude at which the flag trips, mean of a rising and a falling ramp, detector and comparator alone (transistors) | at least 0.62, at most 0.8 | 0.69168 | Vpp | slow_cold | 0.69168 | 0.69759 | met | schematic (detector and comparator alone) |
| Tank amplitude at which the flag trips, mismatch samples at typical (transistors) | at least 0.62, at most 0.8 | 0.69088 | Vpp | typical sample 4 | 0.69088 | 0.72553 | met | schematic (detector and comparator alone) |

Drawn core (signoff/kosvel_core.toml, zero DRC errors, LVS match, and the row below on Magic's own extraction, finger by finger):

| Row | Limit | Worst | Where | Least | Greatest | Status | Netlist |
|---|---|---|---|---|---|---|---|
| Negative conductance of the drawn core's pair over the tank loss at tail code 4, all bank capacitors on, with the lumped coils and the next stages as loads (extracted layout, .ac) | at least 2 | 2.4145 | slow_cold temp=85 | 2.4145 | 4.5262 | met | extracted layout (Magic) |

Other figures that the trim and gneg printed in the same run (extracted core, schematic periphery):

| Figure | typical | slow_cold | fast_hot |
|---|---|---|---|
| Bank code at tail code 4 | 11 | 8 | 16 |
| Searched tail code (first flagged code) | 1 (1) | 1 (1) | 2 (2) |
| Amplitude at tail code 0, Vpp | 0.698 | 0.683 | 0.597 |
| Bank steps after the search, final bank code | 2, 13 | 0, 8 | 1, 17 |
| Frequency error of the final code and of its neighbours below and above, MHz | -3.9 (10.8, -16.4) | 6.8 (27.1, -10.0) | 4.8 (17.8, -10.1) |
| Supply power of the macro (with bench drivers and divider model), mW | 3.15 (3.32) | 2.44 (2.48) | 4.24 (4.74) |
| Idle current with en low, macro (bench), uA | 117 (637) | 107 (344) | 126 (896) |
| Smallest envelope in the first 20 ns of the start-up run, mV | 7.7 | 0.089 | 7.5 |
| Gate gain at f_on, 85 C | 1.97 | 1.86 | 2.11 |
| Gate resonance, 85 C, GHz | 3.22 | 3.24 | 3.19 |
| Pair current at tail code 4, 85 C, mA | 2.34 | 2.06 | 2.59 |

Over the five mismatch samples the search ended at tail code 0 or 1, the trimmed error was -4.1 to -1.4 MHz and the amplitude 0.690 to 0.809 Vpp. The crossing points of the specification's ranges are recorded in doc/crossings.md, and the drawn core's checks and feed resistance in doc/layout.md.

## Trim procedure

1. The bank is picked at tail code 4. Python runs transients of 28 ns from a 0.2 V differential kick, measures the frequency by zero-crossing interpolation over the last 20 ns (at least 40 cycles) and chooses the code nearest 2.44 GHz.
2. The tail search runs in one transistor transient with kosvel_ctrl in the loop through d_cosim (Icarus). The search reset is released and en rises at t = 0. kosvel_ctrl waits 7 clocks of 32 MHz and then decides every 3 clocks, stepping the code up until the synchronised flag is high (done) or code 7 has no flag (fail). The amplitude at code 0 is read in the wait, and the LO swing at the divider input after done. The enable is then dropped for 60 ns and raised again, with the controller holding the code, and the restart time is measured.
3. The frequency is measured again at the searched tail code, and the bank steps code by code for as long as the next code lands nearer 2.44 GHz. The errors of both neighbours of the final code are printed.
4. A last run starts from 1 mV at t = 0 with both codes fixed and gives the settling time, amplitude, frequency, the macro's supply power and the spectra. A short run with en low gives the idle current of the macro and of the bench.

## Commands

Set up, build the logic, the drawn core and its merged netlist, and run the trim at the typical corner:

```
python3 -m pip install -r requirements.txt && make
make trim
```

Run the tests:

```
make test
```

`make layout-png` renders the layout picture, and `make crossings` runs each block's shortest bench at the crossing points of crossings/kosvel_crossings.toml (outside CI, figures in doc/crossings.md). The whole sign-off, as CI runs it, is `.ci/run`.

## Sign-off

The project needs the `signoff` command (installed on the project's machines), ngspice 45 with the IHP SG13G2 PDK under PDK_ROOT, KLayout, Magic and Netgen, Icarus Verilog, Yosys and Python 3 with numpy, scipy and pytest. Only a `SIGNOFF PASS` verdict is signed off. Items that are not met or not built yet stand in signoff/pending, which CI prints.

The CI run above took 13.7 minutes of wall time on 8 cores and 99 CPU-minutes. The eight trim runs (three corners and five mismatch samples) took 564 to 628 CPU-seconds each. ngspice needs 0.98 to 1.04 CPU-seconds per simulated nanosecond of the whole circuit in the frequency and verify windows (trap, reltol 1e-4, 2 ps step) and 0.21 to 0.22 in the search run (trap, reltol 1e-3, 10 ps step), with the merged extraction of the core. On a machine with 2 cores the same run needs about 50 minutes of wall time, inside CI's 120 minutes but over the 30 minutes that CI aims at.

## Files

| Path | Contents |
|---|---|
| circuits/ | hand-written SPICE, one block a file |
| models/coils.spice | lumped tank coil, gate coil and divider-input models |
| layout/core.py, layout/merge.py, layout/plot.py | drawn core, its merged extracted netlist, the layout picture |
| rtl/kosvel_ctrl.sv | tail search |
| benches/ | ngspice decks, the test fixture and the d_cosim wrapper |
| kosvel/ | measurement and trim driver (Python) |
| tests/ | pytest and Icarus tests, planted faults |
| signoff/ | configurations, locked limits and the pending list |
| crossings/ | configuration of the crossing points, run by make crossings |
| doc/ | design review, design failures, attempts, layout and crossings notes |
