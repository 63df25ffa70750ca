# Kosvel datasheet

Kosvel is a 2.44 GHz LC oscillator hard macro on IHP SG13G2, the local oscillator of a body-area radio. A cross-coupled sg13_lv NMOS pair drives a centre-tapped 2.5 nH tank coil. Each gate reaches the opposite drain through a 10.8 nH series coil that resonates the gate capacitance near 3.4 GHz, 1.4 times the carrier, so the gate swings about 2.4 times the drain at 2.44 GHz and the pair's negative conductance roughly doubles for the same tail current. A 5-bit cap_cmim bank tunes the frequency, and a 3-bit tail trim sets the amplitude. A source-follower buffer drives the divider. A valley detector and a comparator raise a flag when the tank amplitude passes a threshold, and the controller kosvel_ctrl steps the tail code up until the flag is seen.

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
      kosvel_ctrl        clk, rst_n, en, flag -> tail[2:0], done, fail
```

The tank coil (Q 10) and the two gate coils (Q 8) are lumped models in models/coils.spice, described under Coils below. The core (pair, tail and bank) is drawn by layout/core.py. The bias, buffer, detector and comparator are schematics with estimated wire loads.

## Pins

Macro (subcircuit kosvel):

| Pin | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V |
| iref | input | 25 uA reference current into the pin |
| vthr | input | detector bias, 0.127 V |
| en | input | enable, CMOS level. The bias and the tail's gate line stay up while en is low |
| bank4 .. bank0 | input | bank code, 0 is every capacitor off (highest frequency) |
| tail2 .. tail0 | input | tail code, tail current 0.33 mA x (4 + code) |
| outp, outn | analog | tank nodes, the tank coil's ends and the gate coils' drain ends |
| gp, gn | analog | pair gates, the gate coils' gate ends (ports of kosvel_core) |
| lo_p, lo_n | output | buffered LO to the divider input |
| flag | output | high while the tank amplitude is above the detector's trip |

Controller (kosvel_ctrl, rtl/kosvel_ctrl.sv):

| Pin | Direction | Description |
|---|---|---|
| clk | input | 32 MHz search clock |
| rst_n | input | search reset, asserted low asynchronously, released on a clock edge |
| en | input | enable, shared with the macro, synchronised on the falling edge |
| flag | input | the macro's flag, synchronised on the falling edge |
| tail[2:0] | output | tail code to the macro |
| done | output | the search found a code whose flag is high |
| fail | output | code 7 was reached without a flag |

## Coils

The macro was designed and signed off with the lumped coils of models/coils.spice. Each is a pi model of an octagonal TopMetal2 spiral of the kit's inductor2 or inductor3 cell: the inductance with a series resistance, a capacitance between turns, and at each end an oxide capacitance to the substrate through the substrate's resistance and capacitance (50 ohm cm). The figures of the oxide, turn and substrate elements are estimates from the geometry and the kit's extraction rules, and the series resistance is set so that the spiral's Q at 2.44 GHz and 27 C is the specification's, with every resistance rising 3.9e-3 /K. The integrator's coils must match these models.

| Coil | Connection | Inductance | Q at 2.44 GHz | Between turns | Each end to substrate | Lead | Geometry of the model |
|---|---|---|---|---|---|---|---|
| Tank | outp to outn, centre tap to vdd | 2.5 nH differential, halves coupled with k = 0.6 | 10, across the ends with the tap grounded | 13 fF | 45.7 fF oxide, then 2.46 kohm with 21.4 fF | 80 um of 20 um TopMetal2 at each port: 16 pH, 0.053 ohm | 3 turns, w 10 um, s 2 um, inner diameter 135 um |
| Gate, two | outn to gp, outp to gn | 10.8 nH | 8, at one end with the other grounded | 5.4 fF | 37.4 fF oxide, then 2.79 kohm with 18.9 fF | 80 um of 10 um TopMetal2 at each end: 16 pH, 0.106 ohm | 8 turns, w 4 um, s 2 um, inner diameter 87 um |

The gate coils set the gate resonance at 1.38 to 1.42 times the carrier over the corners and temperatures (gneg). The macro has not been simulated with coils other than these models, so coils that differ from them must be simulated with the macro before use.

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| Supply vdd | 1.08 | 1.2 | 1.32 | V |
| Junction temperature | 0 | 27 | 85 | C |
| iref (source of 1 Mohm and 0.2 pF in the benches) | | 25 | | uA |
| vthr (through 10 kohm in the benches) | | 0.127 | | V |
| Search clock | | 32 | | MHz |
| Divider input load on lo_p, lo_n | | CML pair, 8 um / 0.13 um, and 15 fF | | |

The sign-off corners are typical (tt, 1.2 V, 27 C), slow_cold (ss, 1.08 V, 0 C, passives wcs) and fast_hot (ff, 1.32 V, 85 C, passives bcs). Five mismatch samples run at typical.

## Results

Every figure below is from the `.ci/run` of commit c29ca18 on a clean clone, 2026-12-23 (signoff's spec/table.md of both configurations). Transistor rows simulate the core as the merged extraction of the drawn layout (Magic's capacitance, fingers merged by layout/merge.py into m devices), with the bias, buffer, detector and comparator as schematics and the lumped coils. signoff marks such rows "met on the schematic" because the blocks around the core are not drawn. Verdicts: `SIGNOFF PASS kosvel` and `SIGNOFF PASS kosvel_core`.

| Figure | Limit | Worst | Where | Range over the corners | Source |
|---|---|---|---|---|---|
| Start-up margin at tail code 4, all bank capacitors on | at least 2 | 2.29 | slow_cold, 85 C | 2.29 to 4.65 | extracted core, .ac |
| Start-up margin of the drawn core alone | at least 2 | 2.47 | slow_cold, 85 C | 2.47 to 4.46 | extracted layout (Magic) |
| Frequency with every bank capacitor on, GHz | at most 2.38 | 2.316 | fast_hot | 2.185 to 2.316 | extracted core |
| Frequency with every bank capacitor off, GHz | at least 2.50 | 2.548 | slow_cold | 2.548 to 2.629 | extracted core |
| Frequency error after trim, MHz | within 15 | +3.6 | slow_cold | -0.1 to +3.6 | extracted core |
| Frequency error after trim, five mismatch samples, MHz | within 15 | -0.5 | typical | -0.5 to +0.2 | extracted core |
| Tank amplitude at the searched code, Vpp | 0.6 to 0.9 | 0.799 | fast_hot | 0.782 to 0.799 | extracted core |
| Tank amplitude, five mismatch samples, Vpp | 0.6 to 0.9 | 0.798 | typical | 0.756 to 0.798 | extracted core |
| Start-up time to within 10%, ns | at most 150 | 10.5 | slow_cold | 7.8 to 10.5 | extracted core |
| Start-up time after a later enable, code held, ns | at most 150 | 9.3 | slow_cold | 8.8 to 9.3 | extracted core |
| Supply power at typical, mW | at most 12 | 3.24 | typical | | extracted core |
| LO swing at the divider input after the whole trim, Vpp | at least 0.3 | 0.642 | typical | 0.642 to 0.656 | extracted core, logic in the loop |
| Largest tone that is no harmonic, dBc | at most -30 | -87.5 | slow_cold | -93.8 to -87.5 | extracted core |
| Bench current with en low (macro, bias and divider model), uA | at most 1000 | 914 | fast_hot | 359 to 914 | extracted core |
| Detector trip amplitude, Vpp | 0.62 to 0.80 | 0.692 | slow_cold | 0.692 to 0.698 | schematic |
| Detector trip amplitude, five mismatch samples, Vpp | 0.62 to 0.80 | 0.691 | typical | 0.691 to 0.726 | schematic |
| Model against transistors, largest frequency error, % | at most 0.5 | 0.077 | fast_hot | 0.057 to 0.077 | model beside extracted core |
| Phase noise at 1 MHz, dBc/Hz (stretch) | at most -110 | -114.1 | fast_hot | -116.7 to -114.1 | model (Leeson estimate) |
| Logic bench, failed checks (8 cases) | 0 | 0 | | | RTL through d_cosim around the model |
| Outputs unknown after reset | 0 | 0 | | | RTL in Icarus |
| Setup slack, slow and fast, 5% derate, ns | at least 0 | 13.55 | slow | | routed logic |
| Hold slack, slow and fast, 5% derate, ns | at least 0 | 0.10 | fast | | routed logic |
| Routing violations | 0 | 0 | | | routed logic |

The same run's trim picked bank 13 and tail code 1 at typical, bank 8 and tail 1 at slow_cold, and bank 18 and tail 2 at fast_hot, and every mismatch sample ended on bank 13 and tail 1. gneg gave a gate resonance of 1.38 to 1.41 times the carrier and a gate gain of 2.32 to 2.46 at 2.44 GHz and of 1.78 to 2.02 at the all-on frequency, over the three corners at 0, 27 and 85 C. The largest bank step (span) was 16.4 MHz at typical, 17.7 MHz at slow_cold and 15.1 MHz at fast_hot, each between codes 1 and 2 near the top of the band. Near 2.44 GHz the trim's neighbours gave steps from 7.0 MHz (codes 18 to 19 at fast_hot, a bit-0 step) to 17.6 MHz (codes 7 to 8 at slow_cold), because the bank's bits are not exactly binary (doc/layout.md). The CI run took 110 CPU-minutes and 17.1 minutes of wall time on 8 cores.

## Curves

The curves below, the drift tables and the power by block come from the earlier core (fixed capacitor of 23.2 um, 6 um bank units, five fixed tail units of 0.257 mA, 17 nH gate coils with 8 fF across, and the first merge with ng fingers). They have not been rerun on the re-centred core yet, so they show the shape of each curve but not its figures.

Frequency against bank code at tail code 4 (model lines from `make model-sweep`, transistor points from the model bench at the same corners):

![frequency against bank code](curve_frequency.png)

Amplitude against tail code at the bank code nearest 2.44 GHz (model, `make model-sweep`). The grey band is the specification's 0.6 to 0.9 Vpp. The search stops at the first code whose amplitude passes the detector's trip, 0.69 to 0.73 Vpp.

![amplitude against tail code](curve_amplitude.png)

Start-up at the trimmed codes at typical, from the trim's verify run of the CI run of commit 5c5cd17 (earlier core, extracted, en raised at t = 0 with 1 mV on the tank):

![start-up](curve_startup.png)

The drawn core and the routed controller:

![kosvel_core](kosvel_core_layout.png)

![kosvel_ctrl routed](kosvel_ctrl_routed.png)

## Drift after a room-temperature trim

The bank code is set once at production trim, and kosvel_ctrl holds the tail code while en toggles, so the codes stay fixed while the die moves over 0 to 85 C. `make drift` held the codes trimmed at 27 C and read them at 0 and 85 C and at 1.08 and 1.32 V (transistors with the earlier extracted core, typical process, run of 2026-12-23, doc/drift.md).

| Read at | Frequency error, MHz | Amplitude, Vpp |
|---|---|---|
| 0 C, 1.2 V | -4.8 | 0.882 |
| 27 C, 1.2 V | -3.9 | 0.803 |
| 85 C, 1.2 V | -10.3 | 0.654 |
| 27 C, 1.08 V | -4.0 | 0.753 |
| 27 C, 1.32 V | -3.9 | 0.846 |

A search at 27 C holds both the 15 MHz and the 0.6 to 0.9 Vpp limits from 0 to 85 C. A search at 0 C holds up to about 63 C and a search at 85 C down to about 29 C, both limited by the amplitude (the inner ends are interpolated). A part trimmed hot and then cooled reaches 0.99 Vpp at 0 C. We therefore trim at room temperature, and a search at every enable or a tail current that follows the coil's loss is left to a later mode.

## Supply pushing

On the earlier core, with the 27 C codes held, the frequency moves by less than 0.1 MHz from 1.08 to 1.32 V (about 0.3 MHz/V) and the amplitude from 0.753 to 0.846 Vpp (same run as above).

## Power by block

`make power` on the earlier core, at its trimmed codes from the CI run of 1a91a3e (bank 13 and tail 1 at typical, bank 8 and tail 1 at slow_cold, bank 17 and tail 2 at fast_hot), transistors with the extracted core, run of 2026-12-23. Each block's vdd pin sits behind its own current probe in a generated copy of the top level.

| Block | typical, mW | slow_cold, mW | fast_hot, mW |
|---|---|---|---|
| Oscillator core with tail (coil centre tap) | 1.932 | 1.547 | 2.722 |
| Bias | 0.200 | 0.162 | 0.238 |
| Buffer | 0.947 | 0.685 | 1.200 |
| Detector | 0.023 | 0.019 | 0.027 |
| Comparator | 0.047 | 0.038 | 0.057 |
| Macro total | 3.150 | 2.451 | 4.244 |

With en low the macro draws 117, 107 and 126 uA at the three corners, nearly all of it in the bias block, which keeps the 64 uA tail reference and the mirror gate line up so that a later enable starts at once. On the re-centred core the trim's idle run gave 122, 134 and 144 uA at slow_cold, typical and fast_hot (CI run of c29ca18), with the tail reference at 82.5 uA. The bench supply for the drivers, the reference and the divider model is not included.

## Phase noise (estimate, model)

ngspice has no periodic noise analysis and its devices are silent in a transient. The bench noise therefore takes the noise current that drives the tank from .noise at the operating point, the loaded Q from .ac and the tank power from a short transient at the trimmed codes, and puts them into Leeson's formula (doc/noise.md). The figures are estimates and the row phase_noise is a stretch row that gates nothing.

Bench noise in the CI run of c29ca18, at the trimmed codes of the re-centred core (kosvel/noise.py holds them from the trim runs of the same design):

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
| kosvel_core (pair, tail trim, bank), drawn | 198.8 um x 146.25 um | 29,074 um2 |
| kosvel_ctrl, routed by the stock flow | die 141.12 um x 147.42 um, 40 cells | cells 983 um2 |

The coils, bias, buffer, detector and comparator are not drawn yet, so the macro's outline is not known.

## Trim procedure

1. The bank is picked at tail code 4. Transients of 28 ns from a 0.2 V differential kick give the frequency by zero-crossing interpolation over the last 20 ns, and the code nearest 2.44 GHz is chosen.
2. The search reset is released and en rises. kosvel_ctrl waits 7 clocks, then decides every 3 clocks, stepping the tail code up until the synchronised flag is high (done) or code 7 has no flag (fail). In the trim bench the enable drops 540 ns after it rose where done came early enough for the LO window, and a second search run with the drop at 1020 ns follows otherwise.
3. The frequency is measured again at the searched tail code, and the bank steps one code at a time while the next code lands nearer 2.44 GHz.
4. The bank code is stored. The tail code is held by kosvel_ctrl across later enables, and a new search follows a reset.

Step 2 takes up to 31 clocks (0.97 us) and needs no tester.

## What the integrator supplies

- iref, 25 uA into the pin, from a high-impedance source.
- vthr, 0.127 V through up to 10 kohm.
- The 32 MHz search clock, and rst_n for kosvel_ctrl.
- en for the macro and the controller, from the same source.
- Supply decoupling beyond the macro's own 10 pF, and the bank code from the trim's storage.
- The tank coil and the two gate coils, matching the models under Coils, and the divider that loads lo_p and lo_n.

## Stability and start-up

- The oscillator is the only loop. Its start-up is shown by the trim's verify run at every corner and sample (startup_time, restart_time), and its single mode by the spectra of the same run (single_mode).
- No block has an amplifier in feedback. The buffer is a pair of open-loop source followers, the detector's followers are open loop, and the comparator is an open-loop preamplifier and gain stage.
- No block is self-biased. The bias block mirrors iref, which the integrator supplies. The comparator has a bias-off default that holds flag low while its sink is off, and the trim's search run shows flag low while en is low and through the wait after enable (flag_while_disabled and flag_in_wait are 0 at every corner).
