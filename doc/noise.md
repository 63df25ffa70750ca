# Phase-noise estimate

ngspice has no periodic noise analysis, and its devices are silent in a transient, so the phase noise of the stretch row phase_noise is an estimate through Leeson's formula:

L(df) = 10 log10((2 F k T / Ps) (1 + (f0 / (2 QL df))^2)) at df = 1 MHz.

F is the noise current density that drives the tank (pair, tail, bias, buffer, detector and divider load together) over the thermal noise of the tank loss alone, 4kT G. Ps is the power dissipated in that loss at the oscillation amplitude. The estimate is labelled "model" in the row because it is a formula fed by simulations, not a simulation of phase noise.

## Bench

The bench noise (kosvel/noise.py) runs at each corner in three steps.

1. A short transient at the trimmed codes gives f0 and the differential amplitude. With en high through the operating point, it puts 0.39 V of charge on the tank in 10 ps (about the landed amplitude, with no current in the coils), runs 36 ns at a 2 ps step and reads 20 to 36 ns, after the tail's gate line has settled. The amplitude is refused if the window's two halves differ by more than 1%.
2. One deck places two copies of the macro, each with its own supplies, references, kit drivers and divider load (benches/noise_copy.spice), so neither copy's noise reaches the other. Copy A has the trimmed codes. Copy B has the same codes with its tail reference line tied to vss. Each tank is driven by 1 A of AC current, and .ac and .noise sweep the same 161 points over f0 +/- 20%. The solver is ngspice's default, since KLU breaks .noise.
3. Python evaluates, at f0:
   - the loss G as the real part of copy B's admittance, with the gate coils' loss swapped for that of the biased pair, as gneg does;
   - QL = f0 / (2 G) dB/df from copy B's susceptance;
   - F from copy A's output noise referred to a current through copy A's own impedance, S_i = v_n^2 / |Z_A|^2, over 4kT G;
   - Ps = G (Vpp / 2)^2 / 2.

The oscillator is small-signal unstable at its operating point, but .ac and .noise are phasor analyses and still give the transfer functions. Referring the noise through copy A's impedance removes the negative conductance from F.

QL is taken from copy B because its resonance lies within 0.5% of the carrier. Copy A holds the operating point's larger gate capacitance, and its small-signal resonance lies 4.6 to 5.5% below the carrier. Its susceptance is steeper at f0, and the Q from it is 1.3 to 1.5 times higher, which would make the estimate 2.5 to 3.4 dB better. The bench prints both.

The bench holds the codes that the trim chose in `signoff sim signoff/kosvel.toml trim --samples 0` on commit c0ed9c8, because benches share no results. Nothing checks them against the trim yet. A corner with no held codes fails the bench.

| Corner | Bank | Tail code |
|---|---|---|
| typical | 11 | 1 |
| slow_cold | 7 | 1 |
| fast_hot | 15 | 2 |

## Resistor noise

The kit's rppd and rhigh are r3_cmc devices loaded through OSDI. At every corner the bench first drives one of each as a one-port (rppd 1 um by 4 um with 10 uA, rhigh 0.5 um by 40 um with 1 uA) and compares the output noise of .noise with 4kT Re(Z) at 2.2, 2.4 and 2.6 GHz. It stops if they differ by more than 5%. Both gave a ratio between 1.000001 and 1.000004 at all three corners, so both make their thermal noise in .noise. A first check at 27 C also read 1 MHz, where the flicker terms add 0.02% (rppd) and 0.18% (rhigh).

## Results

Runs of 2026-12-23, `signoff sim signoff/kosvel.toml noise --corner typical,slow_cold,fast_hot --samples 0` on commit 3824e24, on transistors with the core as the merged extraction of the drawn layout (tail of seven fixed units), the other blocks as schematics and the lumped coils. CPU is the bench's own count of its ngspice runs, on a machine shared with other runs.

| Figure | typical | slow_cold | fast_hot |
|---|---|---|---|
| Phase noise at 1 MHz, dBc/Hz (Leeson, model) | -115.2 | -116.0 | -113.5 |
| f0 from the transient, GHz | 2.4365 | 2.4487 | 2.4428 |
| Amplitude, Vpp | 0.710 | 0.720 | 0.767 |
| Tank loss G, mS | 4.40 | 4.05 | 5.19 |
| Loaded Q | 7.48 | 8.18 | 6.25 |
| Noise factor F | 3.81 | 3.88 | 4.53 |
| Power in the tank loss Ps, mW | 0.277 | 0.262 | 0.382 |
| Copy B resonance, GHz | 2.436 | 2.446 | 2.456 |
| Q from copy A, for comparison | 10.7 | 11.7 | 9.9 |
| CPU, s | 47.6 | 44.0 | 49.4 |

Every corner meets the stretch row's -110 dBc/Hz. fast_hot is the worst, with the lowest coil Q and the highest F. The earlier core (four fixed tail units, CI run of 1a91a3e) gave -114.8, -115.9 and -112.3 dBc/Hz.

## Limits of the estimate

- The pair's noise is that of its balanced operating point. In oscillation the pair switches and its noise is cyclostationary, which this estimate does not see.
- At the operating point the tail's noise reaches the tank as common mode only, so F leaves out the tail noise near 2 f0 that the switching pair converts into phase noise.
- Flicker noise and its up-conversion, and the 1/f^3 region, are not estimated.
- F varies across the carrier's neighbourhood, from 4.7 at copy A's small-signal resonance to 5.4 at f0 at typical. It is read at f0.
