# Kosvel datasheet

Kosvel is a 2.44 GHz LC oscillator hard macro on IHP SG13G2, the local oscillator of a body-area radio. A cross-coupled sg13_lv NMOS pair drives a centre-tapped 2.5 nH tank coil. Each gate reaches the opposite drain through a 10.8 nH series coil that resonates the gate capacitance near 3.4 GHz, 1.4 times the carrier, so the gate swings about 2.4 times the drain at 2.44 GHz and the pair's negative conductance roughly doubles for the same tail current. A 5-bit cap_cmim bank tunes the frequency, and a 3-bit tail trim sets the amplitude. A source-follower buffer drives the divider through coupling capacitors, with the LO's DC level set by a replica of the divider input. A valley detector and a comparator raise a flag when the tank amplitude passes a threshold, and the controller kosvel_ctrl steps the tail code up until the flag is seen.

```
                       vdd (centre tap)
                             |
           +------ tank coil 2.5 nH, Q 10 ------+
           |                                    |
    outp --+--- gate coil 10.8 nH ---> gn        +-- outn
           |    gp <--- gate coil 10.8 nH ------|
           |                                    |
      +----+------------------------------------+----+
      | kosvel_core (drawn): pair, tail trim, bank    |
      +---------+------------------+------------------+
                | itail            | bank[4:0], tail[2:0], en
      kosvel_bias <- iref, en
      kosvel_buffer      outp, outn -> lo_p, lo_n -> divider
      kosvel_detector    outp, outn, vthr -> pk, rep
      kosvel_comparator  pk, rep -> flag
      kosvel_ctrl        clk, rst_n, en, flag, test_en, test_tail[2:0] -> tail[2:0], done, fail
```

The tank coil (Q 10) and the two gate coils (Q 8) are lumped models in models/coils.spice, described under Coils below. The core (pair, tail and bank) is drawn by layout/core.py. The bias, buffer, detector and comparator are schematics with estimated wire loads.

## Pins

Macro (subcircuit kosvel):

| Pin | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V |
| iref | input | 25 uA reference current into the pin, which sits near 0.5 V (0.44 V at ff and 85 C, 0.55 V at ss and 0 C) |
| vthr | input | detector bias, 0.128 V within 1%, from at most 10 kohm, no DC current |
| en | input | enable, CMOS level, shared with kosvel_ctrl. The bias and the tail's gate line stay up while en is low. The start-up time holds for en edges at least 1 us after vdd reaches 1.08 V |
| bank4 .. bank0 | input | bank code, 0 is every capacitor off (highest frequency) |
| tail2 .. tail0 | input | tail code from kosvel_ctrl, tail current 0.2 mA x (7 + code) at 27 C, rising about 3.5e-3/K |
| outp, outn | analog | tank nodes, the tank coil's ends and the gate coils' drain ends |
| gp, gn | analog | pair gates, the gate coils' gate ends (ports of kosvel_core) |
| lo_p, lo_n | output | LO to the divider input, described below |
| flag | output | high while the tank amplitude is above the detector's trip, low while en is low |

The coils are on-chip and connect to the core's TopMetal2 ports, so outp, outn, gp and gn are never bonded out and need no ESD path. A coil brought to a pad would need one.

Supply pins of the drawn core (kosvel_core), from layout/core.py and `make wiring` at 85 C:

| Pin | Layer and shape | DC current | Peak current | IR budget, pin to farthest device |
|---|---|---|---|---|
| vss | TopMetal1, 2.6 um wide, at the left edge | the tail, 0.2 mA x (7 + code) at 27 C, 3.7 mA at code 7, ff and 85 C | sized for 5 mA (15 mA/um limit on TopMetal1: 39 mA) | 10 mV; 1.89 mV at 5.2 mA |
| vdd | TopMetal1, 2.6 um wide, at the left edge | the bank's gate drivers only, no DC | the drivers' switching current | 10 mV; no DC drop |

The pair's current enters through the tank coil's centre tap from the macro's vdd, not through the core's vdd pin. The bias, buffer, detector and comparator are not drawn yet, so their supply pins have no layer.

lo_p and lo_n are AC-coupled from the followers through 0.25 pF a side and biased inside through 8.9 kohm from a replica of the divider's input pair over a copy of its tail resistor. The level therefore follows the NMOS threshold and the rppd corner, not the supply.

| lo_p, lo_n | typical | slow_cold | fast_hot | Source |
|---|---|---|---|---|
| DC level, V | 0.555 | 0.605 | 0.480 | benches/buffer.sp, schematic |
| Level, five mismatch samples at typical, V | 0.556 to 0.561 | | | benches/buffer.sp |
| Differential swing after the trim, Vpp | 0.490 | 0.495 | 0.525 | trim, CI run of 363917a |
| Divider-input pair's own output swing, Vpp | 0.336 | 0.318 | 0.367 | trim, CI run of 363917a |
| Divider-input pair's tail current, uA | 141 | 114 | 167 | benches/buffer.sp |
| High-pass corner, MHz | 57 | 47 | 69 | benches/buffer.sp |
| Level within 10 mV after en rises, ns | 16.8 | 20.9 | 12.9 | benches/buffer.sp |

The load must be gates with no DC current, because 1 uA drawn from a pin moves its level by about 9 mV. With en low the replica has no current and the level falls to about 0.1 V, so the divider input is off.

Controller (kosvel_ctrl, rtl/kosvel_ctrl.sv):

| Pin | Direction | Description |
|---|---|---|
| clk | input | 32 MHz search clock |
| rst_n | input | search reset, asserted low asynchronously, released on a clock edge, at least 1 us after vdd reaches 1.08 V |
| en | input | the macro's en. Sampled on the falling edge, and any low pulse, however short, clears the sample at once and restarts the 7-clock wait |
| flag | input | the macro's flag, synchronised on the falling edge |
| test_en | input | production trim. While high, tail follows test_tail without a clock and the search is held cleared. Its fall starts a new search from code 0 |
| test_tail[2:0] | input | the tail code forced while test_en is high |
| tail[2:0] | output | tail code to the macro |
| done | output | the search found a code whose flag is high |
| fail | output | code 7 was reached without a flag |

## Coils

The macro was designed and signed off with the lumped coils of models/coils.spice. Each is a pi model of an octagonal TopMetal2 spiral of the kit's inductor2 or inductor3 cell: the inductance with a series resistance, a capacitance between turns, and at each end an oxide capacitance to the substrate through the substrate's resistance and capacitance (50 ohm cm). The figures of the oxide, turn and substrate elements are estimates from the geometry and the kit's extraction rules, and the series resistance is set so that the spiral's Q at 2.44 GHz and 27 C is the specification's, with every resistance rising 3.9e-3 /K. The integrator's coils must match these models.

| Coil | Connection | Inductance | Q at 2.44 GHz | Between turns | Each end to substrate | Lead | Geometry of the model |
|---|---|---|---|---|---|---|---|
| Tank | outp to outn, centre tap to vdd | 2.5 nH differential, halves coupled with k = 0.6 | 10, across the ends with the tap grounded | 13 fF | 45.7 fF oxide, then 2.46 kohm with 21.4 fF | 80 um of 20 um TopMetal2 at each port: 16 pH, 0.053 ohm | 3 turns, w 10 um, s 2 um, inner diameter 135 um |
| Gate, two | outn to gp, outp to gn | 10.8 nH | 8, at one end with the other grounded | 5.4 fF | 37.4 fF oxide, then 2.79 kohm with 18.9 fF | 80 um of 10 um TopMetal2 at each end: 16 pH, 0.106 ohm | 8 turns, w 4 um, s 2 um, inner diameter 87 um |

The gate coils set the gate resonance at 1.28 to 1.31 times the carrier over the corners and temperatures, with a gate gain of 2.88 to 3.08 at 2.44 GHz (gneg, CI run of 0b64c50). The wider gate tracks of the redrawn core added about 30 fF to each gate node and brought the resonance down from about 1.4 times the carrier. The macro has not been simulated with coils other than these models, so coils that differ from them must be simulated with the macro before use.

The tail current rises about 3.5e-3/K (0.90 times its 27 C value at 0 C and 1.21 times at 85 C, DC sweeps of circuits/kosvel_bias.spice and kosvel_tail.spice at tt), so that the tail current times the tank's parallel resistance stays nearly put at a held code. This assumes the coils' series resistance rises 3.9e-3/K, as the lumped models do, while the switches' and the pair's losses rise more slowly. A real spiral's resistance at 2.44 GHz rises more slowly than the metal's, because the current crowds into a skin of about 1.7 um against TopMetal2's thickness, so with real coils the held amplitude will rise somewhat with temperature.

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| Supply vdd | 1.08 | 1.2 | 1.32 | V |
| Junction temperature | 0 | 27 | 85 | C |
| iref (source of 1 Mohm and 0.2 pF in the benches) | | 25 | | uA |
| vthr (through 10 kohm in the benches) | 0.1267 | 0.128 | 0.1293 | V |
| Search clock | | 32 | | MHz |
| Divider input load on lo_p, lo_n | | CML pair, 8 um / 0.13 um, and 15 fF | | |

The sign-off corners are typical (tt, 1.2 V, 27 C), slow_cold (ss, 1.08 V, 0 C, passives wcs) and fast_hot (ff, 1.32 V, 85 C, passives bcs). Five mismatch samples run at typical.

## Results

Every figure below is from the `.ci/run` of commit 363917a on a clean clone, 2026-12-25 (signoff's spec/table.md of both configurations), which gave SIGNOFF PASS for kosvel and kosvel_core. The line on the resistance extraction is the exception and names its own run. Transistor rows simulate the core as the merged extraction of the drawn layout (Magic's capacitance, fingers merged by layout/merge.py into m devices), with the bias, buffer, detector and comparator as schematics and the lumped coils. signoff marks such rows "met on the schematic" because the blocks around the core are not drawn.

| Figure | Limit | Worst | Where | Range over the corners | Source |
|---|---|---|---|---|---|
| Start-up margin at tail code 4, all bank capacitors on | at least 2 | 2.79 | slow_cold, 85 C | 2.79 to 3.99 | extracted core, .ac |
| Same on signoff's resistance extraction of the core | | 2.64 | slow_cold, 85 C | 2.64 to 3.24 at slow_cold | `make rc-gneg` on a9d3c89 |
| Start-up margin of the drawn core alone | at least 2 | 2.49 | slow_cold, 85 C | 2.49 to 4.16 | extracted layout (Magic) |
| Frequency with every bank capacitor on, GHz | at most 2.38 | 2.314 | fast_hot | 2.210 to 2.314 | extracted core |
| Frequency with every bank capacitor off, GHz | at least 2.50 | 2.527 | slow_cold | 2.527 to 2.566 | extracted core |
| Frequency error after trim, MHz | within 15 | +9.0 | slow_cold | -3.2 to +9.0 | extracted core |
| Frequency error after trim, five mismatch samples, MHz | within 15 | +3.4 | typical | -3.4 to +3.4 | extracted core |
| Tank amplitude at the searched code, Vpp | 0.6 to 0.9 | 0.707 | typical | 0.707 to 0.764 | extracted core |
| Tank amplitude, five mismatch samples, Vpp | 0.6 to 0.9 | 0.713 | typical | 0.713 to 0.766 | extracted core |
| Held amplitude at 0 and 85 C with 1.08 and 1.32 V, Vpp | 0.6 to 0.9 | 0.698 / 0.782 | typical / fast_hot | 0.698 to 0.782 | extracted core |
| Same, five mismatch samples, Vpp | 0.6 to 0.9 | 0.700 / 0.776 | typical | 0.700 to 0.776 | extracted core |
| Held frequency error, MHz (stretch) | within 15 | +10.3 | slow_cold, 0 C, 1.32 V | -10.3 to +10.3 | extracted core |
| Start-up time to within 10%, from 1 mV of charge, ns | at most 150 | 16.2 | slow_cold | 15.1 to 16.2 | extracted core |
| Start-up time after a later enable, code held, ns | at most 150 | 15.8 | fast_hot | 14.2 to 15.8 | extracted core |
| Supply power at typical, mW | at most 12 | 3.40 | typical | | extracted core |
| LO swing at the divider input after the whole trim, Vpp | at least 0.3 | 0.490 | typical | 0.490 to 0.525 | extracted core, logic in the loop |
| Divider-input pair's output swing after the whole trim, Vpp | at least 0.30 | 0.318 | slow_cold | 0.318 to 0.367 | extracted core, logic in the loop |
| Same, five mismatch samples, Vpp | at least 0.30 | 0.332 | typical | 0.332 to 0.357 | extracted core, logic in the loop |
| Largest tone that is no harmonic, dBc | at most -30 | -75.8 | slow_cold | -84.4 to -75.8 | extracted core |
| Bench current with en low (macro, bias and divider model), uA | at most 1000 | 233 | fast_hot | 186 to 233 | extracted core |
| Detector trip amplitude, Vpp | 0.65 to 0.72 | 0.678 | slow_cold | 0.678 to 0.690 | schematic |
| Detector trip amplitude, five mismatch samples, Vpp | 0.65 to 0.72 | 0.678 / 0.694 | typical | 0.678 to 0.694 | schematic |
| Hold-node offset, one sigma of 30 samples, mV | at most 1.3 | 1.18 | typical | | schematic, .dc |
| Model against transistors, largest frequency error, % | at most 0.5 | 0.243 | slow_cold | 0.146 to 0.243 | model beside extracted core |
| Phase noise at 1 MHz, dBc/Hz (stretch) | at most -110 | -113.5 | fast_hot | -116.0 to -113.5 | model (Leeson estimate) |
| Logic bench, failed checks (10 cases) | 0 | 0 | | | RTL through d_cosim around the model |
| Outputs unknown after reset | 0 | 0 | | | RTL in Icarus |
| Setup slack, slow and fast, 5% derate, ns | at least 0 | 13.50 | slow | | routed logic |
| Hold slack, slow and fast, 5% derate, ns | at least 0 | 0.10 | fast | | routed logic |
| Routing violations | 0 | 0 | | | routed logic |

The trim picked bank 11 and tail code 1 at typical, bank 7 and tail 1 at slow_cold, and bank 15 and tail 2 at fast_hot. The search now ends one tail code lower than on the earlier tail and at a lower trip, so the supply power fell from 3.81 to 3.40 mW. The bench current with en low rose from 171 to 233 uA, because the tail reference's amplifier and the steered detector and comparator sinks stay on. The largest bank step (span) is 18.8 MHz at typical, 20.5 MHz at slow_cold and 17.0 MHz at fast_hot, each between codes 7 and 8. The CI run took 134 CPU-minutes and 21.8 minutes of wall time on 8 cores.

## Held codes

The codes that one search finds are held while the die moves over temperature and supply. After every search the trim reads the amplitude and frequency at the four combinations of 0 and 85 C with 1.08 and 1.32 V on the same process, each from the landed amplitude as charge on the tank, over 20 to 37.5 ns. The tail current rises about 3.5e-3/K and does not move with the supply, so the amplitude stays within 4% of where the search left it.

| Corner of the search | Codes (bank, tail) | Landed, Vpp | 0 C, 1.08 V | 0 C, 1.32 V | 85 C, 1.08 V | 85 C, 1.32 V |
|---|---|---|---|---|---|---|
| typical | 11, 1 | 0.709 | 0.710 Vpp, -4.3 MHz | 0.721 Vpp, -2.6 MHz | 0.699 Vpp, -10.6 MHz | 0.706 Vpp, -8.2 MHz |
| slow_cold | 7, 1 | 0.718 | 0.719 Vpp, +8.2 MHz | 0.722 Vpp, +10.1 MHz | 0.721 Vpp, +3.4 MHz | 0.718 Vpp, +5.8 MHz |
| fast_hot | 15, 2 | 0.766 | 0.764 Vpp, +7.9 MHz | 0.783 Vpp, +9.9 MHz | 0.749 Vpp, -0.5 MHz | 0.765 Vpp, +2.3 MHz |

The figures are from `signoff sim signoff/kosvel.toml trim --samples 0` at the three corners on commit c0ed9c8 (extracted core, other blocks as schematics). The frequency errors are from 2.44 GHz and include the trim's own error at its corner. The held reads run at a looser tolerance than the verify run, which reads the frequency about 0.6 MHz higher. Before the tail tracked the coil, a typical part read 0.5955 to 0.900 Vpp at the same combinations.

## Device voltages

The trim's verify run prints the largest voltages across the pair and the off bank switches at the trimmed codes (CI run of 0b64c50, extracted core). The kit's SG13G2 Process Specification (section 2.1, NMOS) rates the low-voltage MOS at VGS of at most 1.65 V at 125 C, and the headers of the kit's ngspice model files (sg13g2_moslv_parm.lib) give a maximum drain-source voltage of 1.5 V and safe-operating limits of 1.6 V for VGS, VGD, VGB, VDS, VDB and VSB.

| Largest voltage, V | typical | slow_cold | fast_hot | Rating |
|---|---|---|---|---|
| Pair, gate to source | 0.809 | 0.827 | 0.800 | 1.65 |
| Pair, gate to drain | 0.757 | 0.767 | 0.750 | 1.6 |
| Pair, drain to source | 0.639 | 0.675 | 0.598 | 1.5 |
| Off bank switch, drain to source | 0.259 | 0.274 | 0.261 | 1.5 |
| Off bank switch, drain or source to its grounded gate | 1.343 | 1.229 | 1.466 | 1.6 |

On the earlier core (CI run of d4513d0) the pair's gates reached 1.81 V above vss at fast_hot (read from that run's verify waveform, not reread on this core), above the model's 1.6 V for gate to bulk. At that instant the device is on and its channel sits near its source, which swings from 0.79 to 1.08 V, so the gate oxide sees at most the 0.75 V above. The model's own limit checks are off by default (SWSOA = 0 in sg13g2_moslv_mod.lib) and were not turned on in these runs.

## Curves

The curves were made on the earlier core, before the redraw of the core's wiring, and were not remade on this core. They come from `make model-sweep` and `make curves` on commit d4513d0 (model lines fitted at each corner, transistor points from the model bench at the same corners) and from the typical verify run of the CI run of d4513d0.

Frequency against bank code at tail code 4:

![frequency against bank code](curve_frequency.png)

Amplitude against tail code at the bank code nearest 2.44 GHz (model). The grey band is the specification's 0.6 to 0.9 Vpp. The search stops at the first code whose amplitude passes the detector's trip, 0.69 to 0.73 Vpp.

![amplitude against tail code](curve_amplitude.png)

Start-up at the trimmed codes at typical, en raised at t = 0 with 1.68 fC on the tank (extracted core):

![start-up](curve_startup.png)

The drawn core and the routed controller:

![kosvel_core](kosvel_core_layout.png)

![kosvel_ctrl routed](kosvel_ctrl_routed.png)

## Drift after a room-temperature trim

The bank code is set once at production trim, and kosvel_ctrl holds the tail code while en toggles, so the codes stay fixed while the die moves over 0 to 85 C and 1.08 to 1.32 V. `make drift` on commit 7af1124 of main, with uncommitted changes to kosvel/drift.py, trimmed a typical part at 27 C and 1.2 V (bank 11, tail code 1) and held its codes at the four combinations of temperature and supply (doc/drift.md). These are transistor simulations with the core as the merged extraction of the drawn layout and the other blocks as schematics.

| Read at | Frequency error, MHz | Amplitude, Vpp |
|---|---|---|
| 27 C, 1.2 V (the trim's verify run) | -3.47 | 0.709 |
| 0 C, 1.08 V | -4.13 | 0.709 |
| 0 C, 1.32 V | -2.34 | 0.721 |
| 85 C, 1.08 V | -10.44 | 0.697 |
| 85 C, 1.32 V | -8.05 | 0.703 |

This part holds both limits at every combination. The bank's largest step at 27 C is 19.5 MHz (codes 7 to 8). To first order, a part whose 27 C trim lands half that step below 2.44 GHz reads -16.4 MHz at 85 C and 1.08 V, where the held change from 27 C and 1.2 V is -6.6 MHz, and misses 15 MHz. A part that lands half a step above reads +3.2 to +11.3 MHz. We therefore claim the hold at every combination only for parts that land less than about 8.4 MHz below 2.44 GHz. Between codes 8 and 16 the steps are 6.5 to 12.4 MHz, whose halves keep such parts inside. At 1.2 V the codes of a search at 27 C, 0 C or 85 C each hold both limits from 0 to 85 C. Other processes, the crossings and mismatch were not read.

## Power by block

Measured on the earlier core and not rerun on the redrawn one, whose trim ends one tail code higher (3.81 mW at typical in the CI run of 0b64c50). `make power` on commit d4513d0, at the trimmed codes of the CI run of d4513d0 (bank 13 and tail 1 at typical, bank 8 and tail 1 at slow_cold, bank 18 and tail 2 at fast_hot), transistors with the extracted core. Each block's vdd pin sits behind its own current probe in a generated copy of the top level.

| Block | typical, mW | slow_cold, mW | fast_hot, mW |
|---|---|---|---|
| Oscillator core with tail (coil centre tap) | 2.000 | 1.598 | 2.891 |
| Bias | 0.221 | 0.178 | 0.262 |
| Buffer with its LO level replica | 1.114 | 0.807 | 1.412 |
| Detector | 0.023 | 0.019 | 0.027 |
| Comparator | 0.047 | 0.038 | 0.057 |
| Macro total | 3.404 | 2.639 | 4.648 |

With en low the macro draws 134, 122 and 144 uA at typical, slow_cold and fast_hot, nearly all of it in the bias block, which keeps the 82.5 uA tail reference and the mirror gate line up so that a later enable starts at once. The LO replica and the divider input are off with en low. The bench supply for the drivers, the reference and the divider model is not included.

## Phase noise (estimate, model)

ngspice has no periodic noise analysis and its devices are silent in a transient. The bench noise therefore takes the noise current that drives the tank from .noise at the operating point, the loaded Q from .ac and the tank power from a short transient at the trimmed codes, and puts them into Leeson's formula (doc/noise.md). The figures are estimates and the row phase_noise is a stretch row that gates nothing.

Bench noise in the CI run of d4513d0 on the earlier core (the run of 9962910 on this core gives -116.4 to -113.5 dBc/Hz at 1 MHz, and the rest of this table was not redone), at that core's trimmed codes (kosvel/noise.py holds them, and they are the codes that the same run's trim chose):

| Figure | typical | slow_cold | fast_hot |
|---|---|---|---|
| Phase noise at 1 MHz, dBc/Hz | -115.9 | -116.7 | -114.1 |
| Noise factor F | 3.76 | 3.81 | 4.08 |
| Loaded Q | 8.02 | 8.80 | 6.67 |
| Power in the tank loss, mW | 0.279 | 0.262 | 0.347 |
| Carrier, GHz | 2.440 | 2.444 | 2.441 |
| Amplitude, Vpp | 0.783 | 0.793 | 0.801 |

The estimate leaves out tail noise near 2f0, the pair's switching noise and flicker up-conversion, so the real figure will be worse.

## Area

| Block | Size | Area |
|---|---|---|
| kosvel_core (pair, tail trim, bank), drawn | 109.0 um x 230.55 um | 25,130 um2 |
| kosvel_ctrl, routed by the stock flow | die 141.12 um x 147.42 um, 40 cells | cells 983 um2 |

The coils, bias, buffer, detector and comparator are not drawn yet, so the macro's outline is not known.

## Trim procedure

On silicon the tester reaches only the macro's and the controller's own pins. The trim bench drives the same pins at each step.

| Step | What happens | Pins the tester drives | Pins it reads |
|---|---|---|---|
| 1 | The bank is picked at tail code 4. Each run measures the frequency over 20 ns by zero-crossing interpolation, and the code nearest 2.44 GHz is chosen | vdd, iref, vthr, en high, test_en high, test_tail = 4, bank[4:0] | lo_p, lo_n through the divider |
| 2 | test_en falls and the search runs. kosvel_ctrl waits 7 clocks after its synchronised enable, then decides every 3 clocks, stepping the tail code up until the synchronised flag is high (done) or code 7 has no flag (fail) | clk at 32 MHz, rst_n high, en high, test_en low, bank[4:0] | done, fail |
| 3 | The frequency is measured at the searched tail code, and the bank steps one code at a time while the next code lands nearer 2.44 GHz | bank[4:0], with the controller holding its code | lo_p, lo_n through the divider |
| 4 | The bank code is stored. The tail code is held by kosvel_ctrl across later enables, and a new search follows a reset or a pulse of test_en | | |

In the trim bench the frequency runs of steps 1 and 3 and the verify run set the tail code through test_en and test_tail, because each run starts from its own operating point. Step 2 runs the controller through d_cosim with test_en low. The enable drops 540 ns after it rose where done came early enough for the LO window, and a second search run with the drop at 1020 ns follows otherwise. Step 2 takes up to 31 clocks (0.97 us) from the synchronised enable.

## What the integrator supplies

- iref, 25 uA into the pin, from a high-impedance source.
- vthr, 0.128 V within 1% through up to 10 kohm. The trip follows vthr in proportion, so 1% moves it by about 7 mVpp, and with three sigma of the hold nodes' mismatch (about 20 mVpp) the trip stays inside its 0.65 to 0.72 Vpp window.
- The 32 MHz search clock, rst_n for kosvel_ctrl, and test_en and test_tail for production trim (test_en low in operation).
- A wait of at least 1 us from vdd reaching 1.08 V to the release of rst_n and to the en edge, while the tail reference settles (Stability and start-up). A search released earlier decides on the reference's overshoot and can end on a tail code below 0.6 Vpp.
- en for the macro and the controller, one net. Any en-low pulse restarts the controller's wait, so the detector's reset is never missed (doc/en_pulse.md).
- Supply decoupling beyond the macro's own 10 pF, and the bank code from the trim's storage.
- The tank coil and the two gate coils, matching the models under Coils, and the divider that loads lo_p and lo_n.

## Stability and start-up

- The oscillator's start-up is shown by the trim's verify run at every corner and sample (startup_time, restart_time), and its single mode by the spectra of the same run (single_mode).
- The tail reference in kosvel_bias is the other loop: the amplifier XPA and XPB, with XLA, XLB and XM2, holds f at ns through XPAD and XPF, and XCC compensates it. Opened at XPB's gate (bench reference_loop, .ac, row reference_phase_margin in the CI run of be6a716), it crosses unity at 1.0 to 1.4 MHz with 55.5 to 70.9 degrees of phase margin at the three corners with 0 and 85 C and 1.08 and 1.32 V, and 59.7 degrees at typical, 27 C and 1.2 V. After a 20 ns supply ramp it leaves zero by itself, reaches 90% of its final current 371 to 498 ns after vdd reaches 1.08 V, peaks at 1.28 to 1.51 times it, and stays within 2% from 961 to 1083 ns (make power-up, doc/power_up.md).
- The buffer is a pair of open-loop source followers with a diode-connected level replica, the detector's followers are open loop, and the comparator is an open-loop preamplifier and gain stage.
- The bias block mirrors iref, which the integrator supplies. The comparator has a bias-off default that holds flag low while its sink is off, and the trim's search run shows flag low while en is low and through the wait after enable (flag_while_disabled and flag_in_wait are 0 at every corner).
