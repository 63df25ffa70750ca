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

The table is signoff's spec/table.md from `signoff run signoff/kosvel.toml` (the CI run of this revision, see below). Every figure comes from the schematic: PDK corner models, the lumped coil models of models/coils.spice and estimated wire loads. No layout exists yet.

RESULTS_TABLE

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

CPU_TIME_NOTE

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
