# Design failures

Each entry is a failure met while building the first transistor cut, with its cause and fix. Figures come from schematic runs (PDK corner models, estimated wire loads).

## Tail current 20% low in ss

gneg at slow_cold and 85 C gave a pair current of 1.84 mA at tail code 4, where 2.31 mA was planned, and a start-up margin of 1.94.

- Cause: the leg switches sat between the tail node and the mirror devices. With only 0.7 V of gate drive above a source near 0.35 V they dropped 180 mV, so the legs ran at half the diode's VDS. A longer mirror (L = 2 um) made it worse, because its diode VGS rose to 0.83 V and left the bias PMOS with 0.24 V.
- Fix: the switches moved under the mirror devices, where their gates see the full supply, and the diode got always-on copies of them. The mirror devices are 16 um / 1 um per unit, so VGS is near 0.58 V in ss and close to the legs' VDS. The pair current at slow_cold and 85 C is now 2.11 mA.

## Start-up margin under 2 at slow_cold and 85 C

With the tail fixed the margin was 2.14 there (gneg, schematic).

- Cause: the tank coil alone is 4.4 mS of the 4.9 mS loss at 2.06 GHz and 85 C, and the gate gain was about 1.6.
- Fix: gate coils of 17 nH instead of 15 nH move the gate resonance down and raise the gate gain. The margin is 2.23 (gneg, slow_cold, 85 C, schematic). The gate-coil loss with the pair biased is in the tank loss.

## Bank off-state Q of 0.5

The first bank unit biased each switch node through 5 kohm of rppd to the inverted bit.

- Cause: 5 kohm is far above the 1.2 kohm reactance of a 55 fF plate at 2.4 GHz, so the plate current flowed through the resistor. The unit's off-state Q was 0.5.
- Fix: 109 kohm of rhigh per side, shared by the units of a bit. The off-state Q of one unit is 34 in ss at 85 C (.ac on the unit).

## Span centred too high

The first span run at typical gave 2.94 GHz with every capacitor off and 2.41 GHz with all on.

- Cause: the pair of 112 um has about 0.13 pF of gate capacitance, less than the 0.2 pF of the first budget, so the gate path adds less.
- Fix: 0.92 pF of fixed cap_cmim. Span is now 2.65 and 2.22 GHz at typical (span, schematic).

## Search run too slow

The first tail-search run, gear at reltol 1e-4 with a 10 ps step limit, had used 13 CPU-minutes when it was stopped, well short of its 1.4 us.

- Cause: the truncation-error control held the step near 2.8 ps whatever the limit (35,752 points in 100 ns).
- Fix: the search run needs only the amplitude, so it runs trap at reltol 1e-3 with a 10 ps limit (10,101 points in 100 ns, 16 CPU-seconds). The frequency and verify windows keep reltol 1e-4 and 2 ps.

## Frequency runs read the start-up, not the oscillation

At slow_cold the trim picked bank 8 from frequency runs that gave 2.434 GHz, and the verify run at the same codes gave 2.476 GHz, an error of 35.6 MHz.

- Cause: the frequency runs raised en at t = 0 like a start-up run, so the 0.2 V kick decayed while the tail came up and the oscillation regrew from a few millivolts. The window from 12 to 36 ns then held a growing amplitude of 0.2 to 0.8 Vpp, and the frequency rises by 3.5% from small to full swing.
- Fix: frequency runs keep en high through the operating point, so the kick starts a biased pair and the window sees the settled amplitude. At slow_cold, bank 8 at tail code 0 from the start-up gave 2.476 GHz from 24 ns on and 2.4756 GHz over 120 to 200 ns.

## Frequency window too short at the low end of the span

At slow_cold with every bank capacitor on, a window of 20 ns held 39 cycles and the measurement refused it (40 are needed). The frequency runs now last 36 ns and measure from 12 to 36 ns.

## Frequency moved by more than 0.5 MHz at half the step

With gear at reltol 1e-4 the frequency at typical, bank 15 and tail code 0 was 2436.76 MHz at a 2 ps step and 2437.30 MHz at 1 ps, a move of 0.54 MHz against the 0.5 MHz that a frequency window may move at half its step.

- Cause: gear's truncation error shifts the phase of a lightly damped tank. The runs converge on 2437.47 to 2437.49 MHz (gear and trap at 0.5 ps).
- Fix: the frequency, span and verify runs use trap at reltol 1e-4 and 2 ps. Trap gave 2437.30 MHz at 2 ps and 2437.44 MHz at 1 ps, a move of 0.14 MHz (runs from kosvel.trim's frequency deck at typical, outside CI).

## Span options lost at reset

The span deck set its integration options in the control block and then looped over the bank codes with alterparam and reset. Its frequencies did not move when the method changed, because reset re-reads the netlist and drops options set in control, so the runs used ngspice's default reltol of 1e-3.

- Fix: the options are a netlist line in benches/span.sp. At typical the span moved from 2.6486 and 2.2162 GHz to 2.6439 and 2.2123 GHz (span, schematic).

## Drawn core: overlapping devices

The first layout/core.py placed neighbouring transistors on top of each other, and DRC reported many errors.

- Cause: the device width was computed with a gate pitch of l + 0.21 um, where the kit's PCell draws l + 0.38 um.
- Fix: the width formula uses the PCell's pitch.

## Drawn core: rule errors on vias and top metals

DRC failed on the bit drivers' pin vias (off the 5 nm grid, then Metal2 area and spacing), on TopMetal1 and TopMetal2 spacing between separate via-stack pads, on Via2 to Via4 arrays larger than 3 by 3 (V2.b1), and on TopVia1 and TopVia2 enclosure at the gap between the top metals.

- Fix: pins on the grid with a 0.29 by 0.52 um Metal2 pad, neighbouring pads merged under one bar, 0.29 um cut spacing in large arrays, and the top-metal gap redrawn.

## Drawn core: src shorted to vss

LVS found the pair's common source shorted to vss.

- Cause: the mirror's source via tower crossed the vss and vdd Metal3 spines.
- Fix: the tower stays inside the middle column.

## Drawn core: drain feeds far over 0.1 ohm

The first drain feeds (single vias, 0.16 um Metal1 drain strips and long Metal2 runs) were well over 0.1 ohm per side.

- Fix: outp is taken above the pair and outn below it as mirror images, on 1.3 um Metal1 drain strips with 15 vias each, full via arrays up to the top metals and 7 um TopMetal2 bars to the coil ports. The top-metal part is now 0.073 and 0.049 ohm. The whole path from the drain metal to the port is about 0.2 ohm per side, because of the via stacks (doc/layout.md).

## Stale layout after a failed build

`make layout` kept the old GDS when layout/core.py failed, so a later check ran on the previous layout.

- Fix: the rule deletes the GDS before it runs the script.

## Span too low on the extracted core

With the first drawn core, span on the merged extraction gave 2.535 and 2.168 GHz at typical, against 2.644 and 2.212 GHz on the schematic, which left slow_cold's all-off end near 2.49 GHz, under the 2.50 GHz limit.

- Cause: the drawn core puts about 185 fF of wiring on each drain, where the schematic level carried 20 fF (the capacitor arrays' dummy ring, the drain via towers and the risers over the bank).
- Fix: the fixed capacitor went from 24.7 um to 23.2 um square (0.92 to 0.81 pF). Span on the extracted core is 2.601 and 2.220 GHz at typical, with 2.559 GHz at slow_cold's all-off end and 2.288 GHz at fast_hot's all-on end (span, merged extraction, seven fixed tail units).

## Amplitude over 0.9 Vpp at the cold, high-supply crossings

The first crossing runs gave 0.908 Vpp at ss, 1.32 V and 0 C and 0.903 Vpp at the same point with small capacitors, both at tail code 0 (trim, schematic, seven fixed tail units).

- Cause: the tail current rises about 15% from 1.08 V to 1.32 V, so code 0 alone already overshoots the window and the search has no lower code.
- Fix: five fixed tail units instead of seven, with the bias raising the unit to 0.257 mA so that code 4 keeps 2.31 mA. Code 0 is 1.28 mA, and the two points now give 0.787 and 0.785 Vpp (doc/crossings.md).

## Idle current read from the seeded run

Taking the macro's idle current at t = 0 of the verify run gave 69 uA at typical, where an unseeded run gave 106 uA.

- Cause: the seed's .ic pins outp and outn, and the tank coil then carries current between them and vdd that the supply never delivers.
- Fix: the idle currents come from a separate 5 ns run with en low and no seed.

## One code too far at ff, large capacitors, 1.08 V and 85 C

The search ended at tail code 3 although code 2 already tripped the flag (trim at the crossing ff_wcs_1v08_85c, schematic).

- Cause: the flag rose 55 ns after code 2 took effect, after the sample that fed the next decision.
- Fix: none in the logic, because the amplitude at code 3 is 0.762 Vpp, inside the window. The case is recorded in doc/crossings.md.

## Model bank off by 0.5% with one capacitance per bit

The first model fit gave each bank bit its own capacitance. Against the bank's .ac at all 32 codes it missed by up to 17 fF, about 0.5% of frequency.

- Cause: the bits interact through the shared switch nodes and bottom-plate wiring of the drawn bank, so a code's capacitance is not the sum of its bits.
- Fix: the model has a coupling term for each pair of bits, fitted from the same 32 codes. The misfit is under 0.93 fF at every corner (model bench).

## Model with no solution at fast_hot

With the gate coil's own series resistance in the gate path, the model found no amplitude at fast_hot at 1.2 Vpp.

- Cause: the biased pair's gate gives back part of the coil's loss, so the coil's resistance alone overstates the gate path's loss.
- Fix: the gate path's resistance is fitted from the driven runs, at three drive frequencies instead of two. The model then meets the transistors within 0.07% at every corner.

## Held tail code over 0.9 Vpp after a hot search

make drift read the codes of a search at 85 C at 0 C and gave 0.990 Vpp, and at 27 C 0.906 Vpp. A search at 0 C read at 85 C gave 0.545 Vpp.

- Cause: the tank loss falls by about a quarter from hot to cold with the coil's metal, and the controller holds the tail code while en toggles.
- Fix: none in this mode. The datasheet asks for the search at room temperature, where one search holds both limits from 0 to 85 C. A search at every enable, or a tail current that follows the coil's loss, is a later mode.

## Merged core with a third less gate capacitance

Every row passed on the merged extraction, but the merge wrote each device as `w=112u ng=28 pre_layout=0`. One side of the pair then had 90 fF of gate capacitance where Magic's finger-by-finger netlist had 133 fF (.ac at 0.6 V gate bias, typical, tests/test_merge_capacitance.py). On Magic's own netlist the bank's all-off end fell to 2.382 GHz at slow_cold, under span_high, and the gate resonance to about 2.8 GHz.

- Cause: the kit's MOS model divides its fringe capacitance term by ng, and with pre_layout = 0 it takes the junction areas as given. Written as ng fingers, the merged device lost the fringe term that each of Magic's separate fingers keeps.
- Fix: layout/merge.py writes N fingers as one finger with m = N, with the width and the mean junction areas of one finger. The kit scales mismatch by sqrt(m w l), so the merged device keeps the mismatch of the whole width. The gate coils, the fixed capacitor, the bank unit and the tail were then re-sized on that netlist.

## Start-up margin 2.16 after the coils gained their own capacitance and loss

With the gate coils re-sized for the new merge (10.8 nH, gate resonance 1.41 times the carrier) and the coil models given their substrate capacitance, substrate loss and leads, gneg gave 2.16 at slow_cold and 85 C, under the 2.2 we aim for (limit 2).

- Cause: the tank coil with its leads is about 86% of the 4.8 mS loss at the all-on frequency (2.10 GHz), and the gate gain at that frequency is 1.78. Only more pair current was left to raise the margin, and with five fixed units it would also have raised the code-0 amplitude, which must stay well under 0.9 Vpp at the cold, high-supply crossings.
- Fix: four fixed tail units of 0.33 mA instead of five of 0.257 mA, with the tail reference raised from 64 to 82.5 uA. Code 4 gives 2.64 mA instead of 2.31 mA, while code 0 stays near 1.3 mA. The margin at slow_cold and 85 C is now 2.29 (gneg), and the code-0 amplitude reaches 0.755 Vpp at most at the crossings (doc/crossings.md), lower than before because the coils' own losses lower the tank resistance.

## TopMetal2 notches at 5.75 um bank units

With the bank unit shrunk from 6 um to 5.75 um, DRC reported 40 TM2.b notches along the capacitor rows.

- Cause: each row's TopMetal2 bar was drawn 2 um shorter than the unit, so at 5.75 um it was 3.75 um tall while the TopVia2 landing pads are 3.89 um, and every pad stuck out of the bar by 0.07 um.
- Fix: the bar is at least 4 um tall, centred on the units.

## Coil leads slowed every transient

With the leads drawn as separate 16 pH inductors between the core's ports and the spirals, a 28 ns frequency run took 32.2 CPU-seconds where the same run without the leads' inductance took 28.1.

- Cause: each lead's inductance and the capacitance between the spiral's turns formed a node that rings near 250 GHz with almost no damping, and the integrator cut its steps to follow it.
- Fix: the leads add their inductance and resistance to the spiral's series arms (the tank's halves keep their mutual inductance), and the shunt elements sit at the ports. The run takes 28.1 CPU-seconds and its frequency moves by 0.3 MHz.

## Divider input starved at slow_cold

Every row passed, but at slow_cold the buffer's NMOS followers put lo_p and lo_n at 0.37 V, so the divider-input pair carried 11.5 uA and its own output swung 62 mVpp (benches/buffer.sp on the earlier buffer), against 121 uA and 0.343 Vpp at typical. lo_vpp reads the swing at the divider's gates and passed.

- Cause: the followers' level is vdd minus an NMOS VGS with body effect, which is largest at ss, 1.08 V and 0 C, and the divider's tail resistor leaves it no room below that.
- Fix: the followers are AC-coupled into lo_p and lo_n, and lo is biased from a replica of the divider pair over a copy of its tail resistor, so the level follows the NMOS threshold and the rppd corner instead of the supply. The row divider_swing now holds the pair's own output.

## Replica at the divider's balance current set the level too low

The first replica carried one side's balance current (66.7 uA) and still left the divider 19 to 35% below the current it aims for.

- Cause: the replica's drains sit at its gates, near 0.55 V, while the divider's drains sit near vdd, and at the same gate voltage the short device carries more current at the higher drain voltage. Under the LO's swing the divider's mean tail current is a further 1.2 to 1.35 times its balance current.
- Fix: the replica is fed 87.5 uA, sized for both effects at typical. The divider's current still spreads from 114 to 167 uA over the corners.

## Short en pulse left the search one code high

With a 15 ns en-low pulse between two falling clock edges at typical, the search ended at tail code 2 where it ends at code 1 without the pulse (make en-pulse on the earlier RTL).

- Cause: the detector resets its hold nodes while en is low, so the flag dropped, but the controller samples en on clock edges and never saw the pulse. The next decision read the low flag and stepped once more.
- Fix: en low clears the controller's en synchroniser at once, so every en-low pulse restarts the 7-clock wait from the held code, and the decision waits for the detector to recover.

## Seed pulse of 100 ps left 0.67 mV

The first charge seed put 1.68 fC on the tank over 100 ps, and the differential peaked at 0.67 mV instead of about 1 mV.

- Cause: 100 ps is a quarter of the 2.44 GHz period, so the tank swung back while the charge was still arriving.
- Fix: the same charge arrives in 10 ps, and the differential reads about 1.2 mV right after it, because the gate paths take their share of the charge only once their coils conduct.

## Start-up margin 1.20 on the resistance extraction

The core drawn with the one-enable macro (commit 04808d2) met every row on its capacitance-only extraction, but gneg at slow_cold on signoff's extraction with resistance (`make rc-gneg`) gave a margin of 1.59, 1.46 and 1.20 at 0, 27 and 85 C, with 1.61 mA in the pair and 7.20 mS of tank loss at 85 C, against 2.27 mA and 4.94 mS without the resistance.

- Cause: the bank's bottom plates reached their switches over single vias and 0.3 to 0.4 um tracks, up to 60 ohm a side at 85 C for bit 0 and 15 ohm for bit 4 (kosvel/wiring.py on that core). Every tail leg ran through single Via2 cuts and 0.3 um Metal2 while the diode did not, so the legs were degenerated and the mirror ratio fell, and the whole tail left through one Via2 at 12.8 times its current-density limit.
- Fix: the core was redrawn with each bank switch between its two capacitors on via arrays, each tail unit stacked on its own switches over a TopMetal1 vss bus, and vss and vdd rails to the cell's edge. On that first redraw the margin was 2.73, 2.41 and 1.87, and attributing the rest by shorting one group of Magic's resistors at a time showed the gate nets and the tank feeds as the largest parts.

## Gate port through one via stack

On the first redraw the resistance extraction put 21.8 ohm between each gate port and the pair's gates, with 16 ohm of it in the port's via stack, against about 20 ohm for the gate coil's own series resistance. Shorting the gate nets alone in that netlist raised the margin at slow_cold and 85 C from 1.87 to 2.05.

- Cause: the gate port went from the Metal2 gate track to TopMetal2 through one 2 by 2 via stack, and each unit's gate bar had one contact at its far end.
- Fix: the ports sit on full via arrays (4 um by 4 um from Metal2 to TopMetal2), each gate track is 0.8 um of Metal2 doubled on Metal3, and each unit's bar is contacted at both ends. The gate nets now measure 4.7 to 4.9 ohm in the same extraction.

## Second gate bar pulled the band down

Barring the pair's fingers at both ends as well cut the gate resistance further, but it added 30 fF to each gate node, the gate resonance fell from 3.17 to 2.95 GHz and the span at typical fell from 2.56 to 2.41 GHz, under the 2.5 GHz that span_high needs.

- Cause: the second bar and the Metal1 lines that join the two bars run beside the whole device, against the common source and the substrate.
- Fix: the second bar was taken out again. The fixed capacitor was then cut from 21.9 um to 19.4 um to restore the band after the wider gate tracks and the riser plates.

## Diode path lighter than a unit's

With the tail units on Via1 and Via2 arrays, kosvel/wiring.py still gave every unit's source path 8.7 to 8.9 mV at 5 mA against 5.0 mV for the diode, 4 mV apart against the 2 mV bound, and the pair carried 2.19 mA on the resistance extraction against 2.27 mA without it.

- Cause: the diode's straps had the same eight cuts as a unit's while it carries a quarter of a unit's current, so its source drop was smaller.
- Fix: the diode's straps take one cut a side. The drops agree within 0.7 mV and the pair carries 2.25 mA on the resistance extraction.

## Widlar reference moved 2.6% with the supply

The first tail reference with a temperature slope was a Widlar stage off the iref diode (K = 4, rppd and rhigh in its source), mirrored to the core by a PMOS pair. Its current rose 3.8% from 1.08 to 1.32 V at L = 4 um and still 2.6% at L = 8 um with a low-VSG PMOS load (DC sweeps at tt, 27 C).

- Cause: the stage's current is set by the difference of two gate voltages of about 0.1 V, and the output device's drain follows vdd while the diode's does not, so a millivolt of drain-induced threshold shift moves the current by about 1%.
- Fix: an amplifier holds iref times a resistor across a second resistor (circuits/kosvel_bias.spice). The ratio sets the slope, and the amplifier's output device sees no change of the difference voltage.

## The shared source resistor carried supply-dependent current

With every NMOS mirror device of the bias on one source resistor, the reference voltage rose 6% from 1.08 to 1.32 V and the tail reference 10%.

- Cause: the 50 uA and 10 uA mirror outputs have their drains on nodes that follow vdd, and their current added to iref in the resistor.
- Fix: XN0 alone returns through XR1, so the reference voltage is iref times XR1. The other mirror devices share their own resistor of the same drop (XR1B), and the detector and comparator sinks are steered to vdd while en is low so that its current does not change with en.

## Output mirror diode left the amplifier's output device in triode

The first output mirror (4 um by 4 um PMOS at 10 uA) needed 0.95 V of source-gate voltage at ss and 85 C, so the amplifier's output device had 0.13 V across it at 1.08 V and the reference moved 5% with the supply there.

- Cause: W/L of 1 at 10 uA is deep in strong inversion for the slow PMOS.
- Fix: W/L of 4 at L = 4 um. The reference then moves 1.1 to 1.8% from 1.08 to 1.32 V at every corner, before the tail.

## Longer legs did not hold the tail current

Tail legs at the old W/L and 2, 3 and 4 um length carried 3.5, 3.1 and 2.9% more current with 0.24 V more across them (legs alone, tt, 27 C, gate line held).

- Cause: the legs' output conductance at these lengths is mostly drain-induced barrier lowering, which a longer channel reduces only slowly, and the legs' drain follows the pair's source while the diode's is its own gate.
- Fix: the diode's two switch copies have half the width that half a unit takes. Their larger drop falls as the supply rises, so the tail moves -1.4 to +0.7% from 1.08 to 1.32 V over the corners (DC sweeps of bias, tail and pair, codes 0, 4 and 7).

## Tail row of 16 um fingers shorted gp to vss

The first redraw of the tail with 2 um long units of two 16 um fingers failed LVS with gp and vss shorted.

- Cause: fourteen units and the diode made the mirror row about 107 um wide, and the vss spine beside it ran into the gate port at 52.5 um.
- Fix: units of two 12 um fingers at L = 1.5 um (W/L 16, as before), which fit the cell's width. The cell grew from 23,931 to 24,803 um2.

## Reference loop with 34 degrees of phase margin

With 0.6 pF on the amplifier's output the reference loop crossed unity gain near 3 MHz, close to the pole of the output mirror's gate node (about 4.5 pF of PMOS gate against 1/gm of about 10 kohm), and its phase margin was 34 to 52 degrees (.ac of the loop broken at the amplifier's input, ss 0 C, tt 27 C, ff 85 C, 1.08 V).

- Fix: 2.4 pF on the amplifier's output (40 um cap_cmim). The loop crosses near 1.2 MHz with 56 to 73 degrees.

## Held read at fast_hot did not settle

The first held reads on the redrawn tail opened their window 12 ns after an .ic kick, and at fast_hot, 85 C and 1.08 V the amplitude still rose from 0.739 to 0.748 Vpp across the window, so the trim stopped.

- Cause: the .ic on the tank puts the kick's DC current into the coils (0.19 V across about 1.5 ohm), and the first 2 ns swing 4 Vpp. Beyond that, the tail's gate line rises about 30 mV with a time constant near 6 ns as the oscillation builds (0.510 to 0.539 V in a run with the line saved), and a 2 or 6 pF capacitor on the line only slows it, so the rise is not ripple pumped through the legs. Its cause is not found.
- Fix: the held reads and the noise bench's amplitude run put the landed amplitude on the tank as charge in 10 ps and open their window at 20 ns, where its two halves agree within 0.4%.

## Search released while the tail reference overshot

A power-up search at typical, with the supply and en rising from 0 V in 20 ns and rst_n released 340 ns after the ramp started, ended done on tail code 0 at 630 ns. Once settled, code 0 gave 0.628 Vpp, below the detector's trip, with flag low and done high (make power-up).

- Cause: after a supply ramp the tail reference reaches 90% of its final current 371 to 498 ns after vdd reaches 1.08 V, peaks at 1.28 to 1.51 times it and stays within 2% only from 961 to 1083 ns. The first decision fell on the overshoot, where code 0 swung 0.836 Vpp. Every other bench starts from a settled operating point, and no document gave a wait after power-up.
- Fix: the datasheet asks for at least 1 us from vdd reaching 1.08 V to the release of rst_n and to the en edge. With that wait the search ends on the trim's codes at typical, slow_cold and fast_hot (0.709 to 0.766 Vpp). The circuit is unchanged.

## Drain bars 2 um apart over an 80 um run

The outn TopMetal2 bar under the pair row (7.55 um wide) ran 80.8 um beside the outp bar over it (7 um wide) with 2 um between them, where the kit's TM2.bR asks 5 um beside a TopMetal2 line over 5 um wide on a run over 50 um.

- Cause: the bars were spaced by TM2.b's 2 um. The kit's KLayout deck marks nothing there, as signoff runs it and through run_drc.py with its recommended rules on.
- Fix: the pair row stands 3 um higher, so the outn bar keeps its 7.55 um under the row and ends 5 um below the outp bar (TM2_WIDE_SPACE in layout/core.py). The cell grew from 24,803 to 25,130 um2.
