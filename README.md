# Kosvel

Kosvel is a 2.44 GHz LC oscillator hard macro on IHP SG13G2, the local oscillator of a body-area radio. It runs from 1.08 to 1.32 V with junctions from 0 to 85 C. A cross-coupled sg13_lv NMOS pair drives a centre-tapped tank coil, and each gate reaches the opposite drain through a 10.8 nH series coil that resonates the gate capacitance near 3.4 GHz, 1.4 times the carrier. The gate then swings about 2.4 times the drain at 2.44 GHz and 1.8 to 2.0 times at the bottom of the band, which raises the pair's negative conductance for the same tail current (gate-coil technique after Durukan and Palamutçuoğulları, "CMOS non-Foster Circuit Design Using 0.35 μm BiCMOS Models by Cancelling the Parasitic Capacitances", Section 2).

A 5-bit cap_cmim bank sets the frequency and a 3-bit tail trim sets the amplitude. A source-follower buffer drives the divider through coupling capacitors, and a replica of the divider's input pair sets the LO's DC level (0.48 to 0.61 V), so the divider conducts at every corner. A valley detector and a comparator raise a flag, against which the controller kosvel_ctrl steps the tail code up once the search reset is released. The macro and the controller share one en pin, and any en-low pulse, however short, restarts the controller's wait. For production trim the controller's test input test_en forces the tail code to test_tail.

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
   kosvel_buffer   outp/outn -> AC coupling, replica level -> lo_p/lo_n -> divider
   kosvel_detector outp/outn, vthr -> pk, rep
   kosvel_comparator pk, rep -> flag -> kosvel_ctrl -> tail[2:0]
   kosvel_ctrl     clk, rst_n, en, flag, test_en, test_tail[2:0] -> tail[2:0], done, fail
```

The tail current is 0.2 mA times (7 + code) at 27 C, so 1.4 mA at code 0, 2.2 mA at code 4 and 2.8 mA at code 7, and one code step is at most 8/7. The current rises about 3.5e-3/K, close to the lumped coils' series resistance (+3.9e-3/K), so the tail current times the tank's parallel resistance, and with it the amplitude at a held code, stays nearly put from 0 to 85 C. The bias takes it from iref through the ratio of a silicided resistor to an rppd and rhigh resistor held by an amplifier, and the diode's switch copies cancel the legs' own rise with the supply. The tail then moves within -1.4 to +0.7% from 1.08 to 1.32 V, where it moved 13.6% before (DC sweeps, circuits/kosvel_bias.spice). The bias keeps the diode and the mirror gate line up while en is low, so a later enable starts the legs at once.

The tank coil (2.5 nH, Q 10) and the gate coils (10.8 nH, Q 8) are lumped models in models/coils.spice. Each carries the oxide and substrate branches of a stated TopMetal2 spiral at both ends, the capacitance between its turns and the inductance and resistance of 80 um leads to the core, with the series resistance set for the specification's Q at 2.44 GHz. The datasheet lists what the integrator's coils must match.

## Drawn core

The core (pair, tail trim and bank, 25,130 um2, 109.0 um by 230.55 um) is drawn by layout/core.py from the kit's PCells and checked in its own configuration, signoff/kosvel_core.toml (kind analog), with zero DRC errors and an LVS match. doc/layout.md has the floorplan, the matching, the wiring check and the start-up margin on the resistance extraction.

![kosvel_core](doc/kosvel_core_layout.png)

The sign-off netlists are capacitance-only, so `make test` also runs the project's wiring check, kosvel/wiring.py. It computes every critical path's resistance and every segment's current density on the drawn geometry at 85 C, with the tail at 5 mA, against the kit's sheet, via and current-density values (process specification sections 2.13 to 2.15), and fails on a broken bound. `make rc-gneg` runs gneg at slow_cold on signoff's extraction with resistance. On this core it gives a margin of 3.24, 3.03 and 2.64 at 0, 27 and 85 C (commit a9d3c89), where the core of commit 04808d2 gave 1.59, 1.46 and 1.20.

Magic extracts every finger as its own device (479 transistor fingers), which makes the span bench about 4.3 times slower than on a merged netlist. layout/merge.py therefore merges each device's fingers into one finger of the same width with m = N and keeps every capacitor that Magic extracted, and signoff/kosvel.toml names that netlist as the core's `extracted`. signoff checks that it matches the schematic and keeps Magic's capacitance. The kit's MOS model divides its fringe capacitance by ng, so an earlier merge that wrote ng fingers gave the pair a third less gate capacitance. The m form gives one side of the pair the same 133.34 fF as Magic's netlist (tests/test_merge_capacitance.py), and the span bench at slow_cold the same frequencies and largest step on both netlists (doc/layout.md). The core's own row, core_startup_margin, is judged on Magic's netlist as signoff extracts it.

## Results

Both configurations pass in the `.ci/run` of commit 363917a on a clean clone, 2026-12-25, with an empty HOME, and every figure below comes from that run:

```
SIGNOFF PASS kosvel: 3 passed; not applicable: logic, liberty, arcs, reference, rebuilt, goals
SIGNOFF PASS kosvel_core: 6 passed; not applicable: lef, rebuilt, goals
```

signoff/pending lists only the 400 MHz band, which is not built yet. Every row of both configurations was measured at typical (tt, 1.2 V, 27 C), slow_cold (ss, 1.08 V, 0 C, passives wcs) and fast_hot (ff, 1.32 V, 85 C, passives bcs), with five mismatch samples at typical. In gneg, span, trim, model and noise the core is the merged extraction of the drawn layout (m form), while the bias, buffer, detector and comparator are schematics with estimated wire loads and the coils are the lumped models of models/coils.spice. signoff marks such rows "met on the schematic" because the blocks around the core are not drawn. [The datasheet](doc/datasheet.md) has the full table, the held codes, the LO level, the device voltages, the phase-noise estimate and the curves.

| Row | Limit | Worst | Where | Source |
|---|---|---|---|---|
| startup_margin | at least 2 | 2.79 | slow_cold, 85 C | extracted core, .ac |
| core_startup_margin | at least 2 | 2.49 | slow_cold, 85 C | extracted layout (Magic) |
| span_low, span_high | at most 2.38 / at least 2.50 GHz | 2.314 / 2.527 GHz | fast_hot / slow_cold | extracted core |
| trimmed_frequency (and mismatch) | within 15 MHz | +9.0 (+3.4) MHz | slow_cold (typical) | extracted core |
| amplitude (and mismatch) | 0.6 to 0.9 Vpp | 0.707 (0.713 to 0.766) Vpp | typical | extracted core |
| held_amplitude_low, held_amplitude_high (and mismatch) | 0.6 to 0.9 Vpp | 0.698 / 0.782 (0.700 / 0.776) Vpp | typical / fast_hot | extracted core, codes held at 0 and 85 C with 1.08 and 1.32 V |
| held_frequency (stretch) | within 15 MHz | +10.3 MHz | slow_cold, 0 C, 1.32 V | extracted core |
| startup_time, restart_time | at most 150 ns | 16.2, 15.8 ns | slow_cold, fast_hot | extracted core, 1 mV of charge |
| power | at most 12 mW | 3.40 mW | typical | extracted core |
| function_typical, function | at least 0.3 Vpp | 0.490 Vpp | typical | extracted core, logic in the loop |
| divider_swing (and mismatch) | at least 0.30 Vpp | 0.318 (0.332) Vpp | slow_cold (typical) | extracted core, logic in the loop |
| single_mode | at most -30 dBc | -75.8 dBc | slow_cold | extracted core |
| disabled_current | at most 1000 uA | 233 uA | fast_hot | extracted core |
| detector_trip (and mismatch) | 0.65 to 0.72 Vpp | 0.678 (0.678 to 0.694) Vpp | slow_cold (typical) | schematic |
| detector_offset | at most 1.3 mV sigma | 1.18 mV | typical, 30 samples | schematic, .dc |
| reference_phase_margin | at least 45 degrees | 55.5 degrees | slow_cold, 0 C, 1.32 V | schematic bias with the extracted core, .ac |
| model_agreement | at most 0.5% | 0.243% | slow_cold | model beside extracted core |
| phase_noise (stretch) | at most -110 dBc/Hz | -113.5 dBc/Hz | fast_hot | model (Leeson estimate) |
| logic_bench, logic_cases | 0 failures, at least 6 cases | 0 failures, 10 cases | | RTL through d_cosim around the model |
| logic_reset | 0 | 0 | | RTL in Icarus |
| flow_setup, flow_hold | at least 0 ns | 13.50, 0.10 ns | slow, fast | routed logic |
| flow_violations | 0 | 0 | | routed logic |

The trim picked bank 11 and tail code 1 at typical, bank 7 and tail 1 at slow_cold, and bank 15 and tail 2 at fast_hot. divider_swing is a project row on the divider-input pair's own output, read in the search run beside lo_vpp. With the trip re-centred at 0.686 Vpp the searches land lower than before (0.707 to 0.764 Vpp against 0.785 to 0.798), so divider_swing at slow_cold fell from 0.350 to 0.318 Vpp, 6% above its limit.

Four planted faults are caught in the same run: gate_coil_own_drain (startup_margin), wire_estimates_swapped (model_agreement), decision_every_two_clocks (logic_bench, the late-flag case ends one code high) and bias_resistors_one_side (lvs of kosvel_core).

## Model

model/kosvel.va (compiled by OpenVAF into build/model/kosvel.osdi) gives the frequency as the lower root of Im Y(f) = 0 for the tank coil with its series resistance and the substrate branches at its ends, the bank with a term for each bit and each pair of bits, the loads, and the core with its gate paths as series resonators whose coils carry their own end branches at the drains and the gates. The core's admittance is fitted from driven runs at 0.8 and 1.2 Vpp, three frequencies and tail codes 0 and 4, and the amplitude comes from the pair's in-phase current against the tank loss, solved together with the frequency. The bench model (kosvel/model.py) fits every parameter from block runs at the same corner and compares the model with the transistors at tail code 4. For the logic's bench the amplitude follows the tail code with a 15 ns first-order lag.

## Trim procedure

The trim drives only the macro's and the controller's own pins (bank, en, iref, vthr, clk, rst_n, test_en, test_tail) and prints each step on stderr as it starts and ends.

1. The bank is picked at tail code 4, forced through test_en and test_tail. Python runs transients of 28 ns from a 0.2 V differential kick and measures the frequency by zero-crossing interpolation over the last 20 ns (at least 40 cycles). It starts at code 10, jumps by an estimate of 9 MHz a code and then steps one code at a time until two neighbours straddle 2.44 GHz, and chooses the nearer (two to four runs).
2. The tail search runs in one transistor transient with kosvel_ctrl in the loop through d_cosim (Icarus) and test_en low. The search reset is released and en rises at t = 0 with 1.68 fC on the tank (1 mV on its capacitance at 2.44 GHz, put there in 10 ps so that the coils carry no current). kosvel_ctrl waits 7 clocks of 32 MHz and then decides every 3 clocks, stepping the code up until the synchronised flag is high (done) or code 7 has no flag (fail). The amplitude at code 0 is read in the wait, and the LO swing at the divider input and the divider pair's own output swing after done. The enable is then dropped for 60 ns and raised again with a new seed, with the controller holding the code, and the restart time is measured over the next 60 ns. The enable drops at 540 ns where done came early enough for the LO window (a search that ends by code 2), and otherwise a second run drops it at 1020 ns, after the decision on code 7.
3. The frequency is measured again at the searched tail code, starting from the search run's own reading, and the bank is bracketed the same way. The errors of both neighbours of the final code are printed.
4. A run of 120 ns starts from 1.68 fC at the enable edge with both codes fixed and gives the settling time, amplitude, envelope ripple, frequency, the macro's supply power, the spectra and the device voltages. A short run with en low gives the idle current of the macro and of the bench.
5. Held reads: with both codes held, four runs at 0 and 85 C with 1.08 and 1.32 V on the corner's own process start from the landed amplitude as charge on the tank and read the amplitude and frequency over 20 to 37.5 ns (40 cycles). Each log's temperature and supply are checked. They run at reltol 1e-3 and a 4 ps step, which reads the amplitude within 0.1 mV of the verify settings and the frequency about 0.6 MHz low.

A deck whose operating point failed (ngspice's fallback to a transient op) fails the trim unless the deck states why it starts that way. The trim prints its CPU seconds and simulated ns for each part.

Every run through d_cosim fails when the log shows that the controller did not load.

## Commands

Set up, build the logic, the model, the drawn core and its merged netlist, and run the trim at the typical corner:

```
python3 -m pip install -r requirements.txt && make
make trim
```

Run the tests:

```
make test
```

Recorded runs outside CI:

| Target | Result |
|---|---|
| make -j6 crossings | each block's shortest bench at the six crossing points, one point a job (doc/crossings.md) |
| make en-pulse | the search at typical with an en-low pulse shorter than a clock (doc/en_pulse.md) |
| make -j2 power-up | the search after a 20 ns supply ramp, with rst_n released 1 us after vdd reaches 1.08 V at the three corners and 340 ns after the ramp starts at typical, about 60 CPU-minutes a run (doc/power_up.md) |
| make model-sweep | the model at all 32 bank codes and 8 tail codes at the three corners (build/model_sweep) |
| make drift | held trim codes over 0 to 85 C and 1.08 to 1.32 V (doc/drift.md) |
| make power | supply power by block at the trimmed codes |
| make curves | the datasheet's curves, with requirements-doc.txt |
| make layout-png, make flow-png | the pictures of the drawn core and the routed logic |
| make wiring | the drawn core's wiring resistance and current density at 85 C (also run by make test) |
| make rc-gneg | gneg at slow_cold on signoff's resistance extraction of the core, about 40 CPU-minutes (doc/layout.md) |
| make mode-sweep | coupling sweep of the tank coil (doc/mode_sweep.md) |

The whole sign-off, as CI runs it, is `.ci/run`.

## Sign-off

The project needs the `signoff` command (installed on the project's machines), ngspice 45 with the IHP SG13G2 PDK under PDK_ROOT, OpenVAF, KLayout, Magic and Netgen, Icarus Verilog, Yosys, OpenROAD with OpenROAD-flow-scripts in FLOW_HOME, and Python 3 with numpy, scipy, pytest and the klayout package (its resistance extractor, klayout.pex, serves the wiring check). Only a `SIGNOFF PASS` verdict is signed off. Items that are not met or not built yet stand in signoff/pending, which CI prints.

The CI run of 363917a took 21.8 minutes of wall time on 8 cores and 134 CPU-minutes (user and system time of the whole `.ci/run`), with nothing else running, so a machine with 2 cores would need about 67 minutes. That is within the 140 CPU-minutes of the architecture's CI budget and CI's 120-minute limit, with 6 CPU-minutes to spare. The same decks ran about twice as slow on the machine of 2026-12-24: the CI runs of be6a716 and a524563 took 265 and 242 CPU-minutes, and the typical trim's search run 628 CPU-seconds against 277 in the run of 363917a. At that speed CI is over its budget. The split below is from the trims' own counts and the parts' own runs.

| Configuration or part | CPU-minutes | How it was measured |
|---|---|---|
| kosvel, eight trim runs (three corners, five samples) | 96 | 686 to 795 CPU-seconds a trim, the trims' own cpu_s in the CI run of 363917a |
| kosvel, reference_phase_margin (12 .ac runs) | under 1 | 28 CPU-seconds in a `signoff sim` of the row alone on 363917a's tree |
| kosvel, every other bench and the three planted faults | about 34 | the total less the other lines |
| kosvel_core (DRC, LVS, extraction, core bench, layout fault) | about 2 | 1.9 CPU-minutes of `signoff run signoff/kosvel_core.toml` on a9d3c89's tree |
| build and tests | about 2 | CPU time of make all and make test (79 CPU-seconds) on a9d3c89's tree |

The search run is the largest part of a trim. A looser time step saves nothing there, because the step is set by the truncation error, and raising xtrtol made d_cosim reverse its time at slow_cold. kosvel is therefore over the 95 CPU-minutes that the plan aims at.

## Files

| Path | Contents |
|---|---|
| circuits/ | hand-written SPICE, one block a file |
| models/coils.spice | lumped tank coil, gate coil and divider-input models |
| model/kosvel.va | Verilog-A model |
| layout/core.py, layout/merge.py, layout/plot.py | drawn core, its merged extracted netlist, the layout picture |
| rtl/kosvel_ctrl.sv | tail search |
| flow/ | OpenROAD flow script, configuration and constraints of kosvel_ctrl |
| benches/ | ngspice decks, the test fixture, the d_cosim wrapper, the logic and reset benches |
| kosvel/ | measurement, trim, model fit, noise, drift, power and curves (Python) |
| tests/ | pytest and Icarus tests, planted faults |
| signoff/ | configurations, locked limits and the pending list |
| crossings/ | configuration of the crossing points, run by make crossings |
| doc/ | datasheet, design review, design failures, attempts, layout, crossings, drift and noise notes |
