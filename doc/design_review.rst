Design review
=============

The plan was read by reviewers who had no part in it, with only the
specification and the plan in hand. Each finding below is a case that fails,
worked through with the plan's own numbers. The table gives our fix and the
test or run that covers it, and whether that test or run has been made.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 22 8

   * - #
     - Failing case
     - Severity
     - Fix
     - Covering test or run
     - Status
   * - 1
     - Start-up margin at slow_cold process and supply at 85 C, all caps on,
       near 2.1 GHz, coil Q about 7. The first budget gave 1.9 to 2.1.
     - serious
     - Tail mirror reworked so that ss keeps its current (switches under the
       mirror devices), gate coils raised to 17 nH for more gate gain.
     - gneg at all nine corner and temperature cases
     - run
   * - 2
     - A two-flop synchroniser with a decision every 2 clocks decides on the
       previous code's flag and ends one code late.
     - serious
     - Decide every 3 clocks. Both synchronisers sample on the falling edge,
       so a new code's flag has 1.5 clocks to arrive.
     - tests/logic (Icarus): first flag at codes 0, 3 and 7 and never, flag
       delayed by 0, 0.5, 1 and 1.4 clocks. The trim bench prints
       tail_code and first_flag_code.
     - run
   * - 3
     - At fast_hot the old tail range gave too little amplitude at code 7 to
       reach a hot threshold, so the search failed.
     - serious
     - I = Iu (7 + code) with Iu = 0.21 mA.
     - trim done and fail at every corner. In the CI run every corner and
       sample ended done, at tail code 0, or 1 at fast_hot.
     - run
   * - 4
     - The bank is picked at tail code 4, and the searched code moves the
       frequency by 3 to 10 MHz through the pair's capacitance.
     - serious
     - After the search the bank is measured at the searched code and moved
       by one code where that lands nearer.
     - trim prints f_tail4_ghz and f_searched_ghz at every corner and sample
     - run
   * - 5
     - One pair capacitance in the model cannot follow the gate path's
       dispersion, and the coil's resistance moves f by 0.5 to 0.8%.
     - serious
     - The model keeps the gate path as its own series resonator and the coil
       resistance at the corner's temperature.
     - solver tests with known answers in tests/test_model.py (a Q 10 tank
       0.50% below f0, the two-resonator case at 2.617 GHz), run through
       OSDI. The model bench at every corner: largest error 0.072% on the
       merged extracted core.
     - run
   * - 6
     - With the tank coil removed the drains have no DC path and the pair is
       off, so gneg reads about 0.
     - serious
     - gneg keeps the coil and takes the difference between tail code 4 and
       the tail reference off, in two copies of the circuit.
     - gneg prints drain_v, pair_ma and pair_off_ma. The planted fault
       gate_coil_own_drain must fail startup_margin.
     - run
   * - 7
     - Function rows taken from the verify run pass after a failed search.
     - serious
     - lo_vpp is measured in the search run after done, and is 0 when done is
       low or fail is high.
     - trim prints done, fail and lo_vpp. A development run at typical
       with the comparator's flag tied low gave done = 0, fail = 1 and
       lo_vpp = 0, so function_typical missed. It is not kept as a test.
     - run once
   * - 8
     - The 1 mV seed decays while the bias settles, so start-up becomes
       numerical.
     - serious
     - The tail reference and gate line stay biased while en is low, and en
       switches only the legs (switches under the mirror devices).
     - trim prints min_envelope_mv, the smallest envelope in the verify run's
       first 20 ns
     - run
   * - 9
     - No row showed single-mode operation; the tank has a second root near
       3.7 GHz that may be regenerative in common mode.
     - serious
     - Locked row single_mode on the differential and common-mode spectra.
     - trim prints spur_dbc and spur_in_common at every corner and sample
     - run
   * - 10
     - Both hold nodes near 0.58 V at slow_cold leave no room for an NMOS
       comparator pair.
     - minor
     - PMOS input pair in kosvel_comparator.
     - The trim at slow_cold flags and ends done. benches/detector.sp
       prints the comparator's headroom. It is not run by CI, because no
       row reads it. At typical it gave a trip at 0.70 Vpp, 0.35 V across
       the comparator's tail source and 0.52 V from its tail to its output
       node. It was not run here at slow_cold.
     - run in the trim
   * - 11
     - A valley detector whose hold node starts at 0 V flags at once, so the
       search stops at code 0.
     - serious
     - The hold node is pulled to vdd while en is low.
     - trim prints flag_while_disabled, the flag while en is low after
       the search. tests/logic has a case with the flag high at the start.
     - run
   * - 12
     - A trim run at 2 ps throughout would take 50 to 150 CPU-minutes.
     - minor
     - The search run uses trap at reltol 1e-3 with a 10 ps step. The
       frequency and verify windows use trap, reltol 1e-4 and 2 ps.
     - trim prints cpu_s
     - run
   * - 13
     - With the gate path's dispersion the typical span ends move inwards and
       the corner margins shrink.
     - minor
     - The fixed capacitance was set with the gate path simulated as a
       resonator.
     - span at every corner
     - run

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 22 8

   * - #
     - Failing case
     - Severity
     - Fix
     - Covering test or run
     - Status
   * - R1
     - Every enable restarted the search from code 0, so the macro in use
       would take over 200 ns to reach its amplitude.
     - serious
     - kosvel_ctrl has a search reset (rst_n) apart from en. en low holds
       the code, done and fail.
     - Project row restart_time: the search run drops en after the search,
       raises it again with a 1 mV seed and the controller driving tail.
       tests/logic cases for en toggled after done and mid-search.
     - run
   * - R2
     - The drawn core had no enable, so its tail legs could not be switched
       while the gate line stays biased.
     - serious
     - kosvel_core has an en port. Every leg, the fixed units included, has
       an enable switch under its mirror device. itail and the diode stay on.
     - Project row disabled_current: the verify run's supply current with
       en low, at most 1 mA, where the seven fixed units alone would add
       1.47 mA. The CI run gave 252 to 620 uA, bias and divider-input model
       included.
     - run
   * - R3
     - Undefined coupling between the tank coil's halves could let
       single_mode pass while a real coil oscillates in common mode.
     - serious
     - The tank coil model has k = 0.6 between its halves.
     - single_mode at k = 0.6 in every trim run. make mode-sweep ran k =
       0.4, 0.6 and 0.8 at the three corners (doc/mode_sweep.md): no
       common-mode mode, so no damping was added.
     - run
   * - R4
     - The start-up margin read at the switched-off pair's resonance
       overstates it by about 10%.
     - serious
     - gneg reads both conductances where the tail-on susceptance crosses
       zero, and adds the gate-coil loss with the pair biased.
     - gneg prints gc_on and gc_off beside the margin
     - run

Review of the first transistor cut
----------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 22 8

   * - #
     - Failing case
     - Severity
     - Fix
     - Covering test or run
     - Status
   * - 14
     - Magic extracts each of the core's 485 fingers as a device, so the
       trim deck grows about fourfold and CI would take 265 to 360
       CPU-minutes.
     - serious
     - CPU seconds per simulated ns measured on the extracted deck first.
       The project's own extracted netlist (layout/merge.py) merges each
       device's fingers back and keeps Magic's capacitance.
     - trim prints cpu_s and cpu_s_per_ns; the README records CI's wall
       time and CPU-minutes with the extracted core
     - run: Magic's netlist took 4.6 times the CPU of the schematic on a
       36 ns frequency run. The trim at typical took 740 CPU-seconds on the
       merged netlist against 682 on the schematic. CI figures in the README
   * - 15
     - The bank moves by at most one code after the search, but the pull
       from tail code 4 to the searched code can pass one bank step.
     - serious
     - The bank steps code by code while the next code lands nearer
       2.44 GHz, at the searched tail code.
     - trim prints the errors of both neighbours of the final bank code;
       the crossing ff, 1.32 V, 0 C
     - run: at ff, 1.32 V, 0 C the walk moved two codes (doc/crossings.md)
   * - 16
     - The search ends at code 0 with the flag high in the wait, so code
       0's amplitude is the top of the trimmed range, near 0.85 Vpp at
       the cold crossings.
     - serious
     - Five fixed tail units with a unit of 0.257 mA: code 0 is 1.28 mA,
       code 4 stays at 2.31 mA and code 7 is 3.08 mA.
     - trim prints amp_code0_vpp and first_flag_code; the crossings run
       at every point (doc/crossings.md)
     - run: code-0 amplitude at most 0.822 Vpp over the crossings on the
       extracted core (0.793 on the schematic); the lowest code-4 margin
       is 2.24 on the extracted core (CI run)
   * - 17
     - The held code drifts with temperature after a search at the other
       end, up to about 0.95 Vpp.
     - serious
     - Recorded drift after a search at 27 C and at each end, and the
       span that one search holds, in the datasheet.
     - make drift (doc/drift.md) and the datasheet's drift table. A search
       at 27 C holds both limits from 0 to 85 C. A search at 85 C read at
       0 C gives 0.990 Vpp and one at 0 C read at 85 C 0.545 Vpp, both
       recorded as misses. No fix in this mode.
     - run
   * - 18
     - The model's frequency has no amplitude term, so it misses 0.5%
       between tail codes.
     - serious
     - The pair's capacitances are fitted at two amplitudes and taken at
       each code's own amplitude.
     - the model bench's error at each code and corner, at tail code 4.
       The core's admittance is fitted at 0.8 and 1.2 Vpp and at tail
       codes 0 and 4, and the frequency and amplitude are solved together.
       Errors -0.072 to +0.012%.
     - run
   * - 19
     - kosvel_core was no listed cell, held ideal wire capacitors that LVS
       refuses, and the trim named pair, tail and bank.
     - minor
     - kosvel_core is the drawn leaf in every cell list. Its wire loads
       moved to kosvel_oscillator, between the core and the coils.
     - signoff's lvs on kosvel_core (signoff/kosvel_core.toml)
     - run
   * - 20
     - Extraction is capacitance only, so series resistance in the drain
       and source feeds would lower the margin unseen.
     - minor
     - Drain and source feeds on the top metals, under 0.1 ohm per side.
     - hand check in doc/layout.md
     - run: 0.073 and 0.049 ohm on the top metals, about 0.2 ohm per
       side with the via stacks; gneg with that resistance gave 2.10
   * - 21
     - An instantaneous flag in the logic's bench lets a search that
       decides every two clocks pass.
     - minor
     - The model's amplitude follows the tail code with a lag of 10 to
       20 ns.
     - the planted logic fault decision_every_two_clocks, caught by the
       logic bench's late-flag case with the model's 15 ns lag (the other
       seven cases still pass under it)
     - run
   * - 22
     - disabled_current includes the divider-input model, which is not
       part of the macro.
     - minor
     - The divider-input model, the kit drivers and iref sit on a bench
       supply of their own, and power_mw is the macro's own supply.
     - trim prints the macro's own supply current with en low
     - run
   * - 23
     - No bench printed the gate gain, the technique's own figure.
     - minor
     - gneg prints gate_gain at f_on and f_gate_ghz, the peak of the gate
       gain, from the biased copy.
     - gneg at every corner and temperature
     - run
   * - 24
     - No row read the detector bench, so CI never ran it.
     - minor
     - Project rows detector_trip and detector_trip_mismatch (0.62 to
       0.80 Vpp). The committed detector (vthr 0.127 V) was kept against a
       variant with 12 um followers, whose spread was no smaller.
     - detector_trip at every corner, detector_trip_mismatch over five
       samples
     - run
   * - 25
     - gneg wired the bias, buffer, detector, comparator and load twice
       beside circuits/kosvel.spice.
     - minor
     - kosvel_inner in circuits/kosvel.spice has itail as a port. The top
       level and both copies in gneg use it, and gneg's measurement is
       shared with the core's own bench (benches/margin.control).
     - duplicates on the change
     - run

Review of the complete design
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 22 8

   * - #
     - Failing case
     - Severity
     - Fix
     - Covering test or run
     - Status
   * - 26
     - The merged core wrote each device as ng fingers with pre_layout = 0.
       The kit divides its fringe term by ng, so the pair's gate had about
       a third less capacitance than in Magic's finger-by-finger netlist,
       and on Magic's netlist span_high failed and the gate resonance sat
       near 1.16 times the carrier.
     - serious
     - layout/merge.py writes N fingers as one finger with m = N. The gate
       coils, fixed capacitor, bank unit and tail were re-sized on that
       netlist and the core re-drawn.
     - tests/test_merge_capacitance.py (merged pair side within 1% of the
       finger-by-finger one); span at slow_cold on Magic's netlist and on
       the merged one (doc/layout.md); every row in CI on the new merge
     - run
   * - 27
     - At slow_cold the buffer's followers put the LO at 0.37 V, and the
       divider-input pair barely conducts.
     - serious
     - The followers are AC-coupled into lo_p and lo_n through 0.25 pF, and
       lo is biased through 8.9 kohm from a replica of the divider pair over
       a copy of its tail resistor, so the level follows the NMOS threshold
       and the rppd corner (0.48 to 0.61 V). The pair now carries 114 to
       167 uA. Project rows divider_swing and divider_swing_mismatch hold
       the pair's own output at 0.30 Vpp or more.
     - benches/buffer.sp at three corners and five samples; divider_swing
       in the trim's search run, every corner and sample
     - run
   * - 28
     - An en-low pulse shorter than a clock resets the detector but slips
       past the controller's synchroniser, and the search ends one code
       high.
     - serious
     - en low clears the controller's en synchroniser at once, so any
       en-low pulse restarts the 7-clock wait from the held code. The macro
       and the controller keep one shared en pin.
     - logic-bench case "en-low pulse shorter than a clock mid-search" (it
       ends one code high on the earlier RTL); Icarus cases of 5 and 20 ns
       pulses; make en-pulse, a transistor search at typical
       (doc/en_pulse.md)
     - run
   * - 29
     - The bank step was 14.8 MHz at typical and up to 20 MHz near the top
       of the band, so a 27 C trim half a step off plus the drift to 85 C
       could pass 15 MHz.
     - serious
     - Bank unit 5.75 um instead of 6 um. span prints the largest step of
       the 32 codes at every corner: 15.1 to 17.7 MHz, between codes 1 and
       2. The bits are not exactly binary, because the small bits carry more
       bottom-plate wiring per unit, and that routing is not mended yet.
       make drift measures the largest step at 27 C and states the held
       error of parts trimmed half that step above and below 2.44 GHz.
     - span (step_max_mhz at every corner); make drift (doc/drift.md)
     - run
   * - 30
     - The production trim sets tail code 4, but kosvel_ctrl has no way to
       force a code.
     - serious
     - kosvel_ctrl gains test_en and test_tail. The forced code reaches tail
       without a clock and holds the search cleared, and its release starts
       a new search from code 0. Every trim deck sets the tail code through
       the controller.
     - logic-bench case "forced code, then released into a search"; Icarus
       cases; the reset test drives the new inputs; the flow routes and
       times them
     - run
   * - 31
     - The 1 mV seed is an .ic with the tank coil's DC path connected, so
       the coil starts with current and start-up reads short.
     - minor
     - The seed is 1.68 fC put on the tank in 10 ps (1 mV on the tank's
       capacitance at 2.44 GHz), at each enable edge.
     - startup_time and restart_time on the new seed; the verify run
       prints seed_mv
     - run
   * - 32
     - d_cosim lowercases its path, so from a path with capitals the
       controller never loads and the bench goes on.
     - minor
     - The trim and the logic bench fail when the log shows that d_cosim
       could not open its file.
     - tests/test_trim.py and tests/test_logic_search.py with a missing
       controller
     - run
   * - 33
     - The crossings left out slow process at 1.08 V and 85 C for the trim
       and the detector. single_mode ignores the band near DC, and the
       voltages across the pair and switches at 1.32 V were not shown.
     - minor
     - crossings/kosvel_crossings.toml adds ss_1v08_85c, and make crossings
       runs every bench there. The verify run prints the envelope's ripple
       over its window and the largest gate-source, gate-drain and
       drain-source voltage of the pair and of the off bank switches.
     - make crossings (doc/crossings.md, on the earlier buffer); the verify
       run's figures at every corner, in the datasheet beside the kit's
       rating
     - run
   * - 34
     - The gate coil model had 8 fF across and no substrate, so a real
       17 nH spiral beside the core would resonate the gate near the
       carrier. The leads were not modelled.
     - serious
     - models/coils.spice gives every coil a stated TopMetal2 geometry, its
       oxide and substrate branches at both ends, the capacitance between
       turns and its leads, with the series resistance set for the
       specification's Q at 2.44 GHz. The gate coils are 10.8 nH.
     - tests/test_coils.py (Q 10 and 8 at 2.44 GHz); gneg prints the gate
       resonance over the carrier and the gate gain at every corner
     - run
   * - 41
     - The model's amplitude is fitted at tail codes 0 and 4 and reads 3.5%
       high at tail code 6.
     - minor
     - Fit the amplitude over the drives that codes 0 to 7 reach, in a
       settled window.
     - the model bench's amplitude beside the transistors
     - open: a fit over drives of 0.5 to 1.5 Vpp with tail codes 0, 2, 4 and 7
       read 1.2 to 4.2% low against the transistors in settled windows on
       the redrawn tail and was not taken; the model bench still compares
       the frequency only (see 56)
   * - 42
     - At slow_cold the verify and disabled decks failed their operating
       point and ngspice fell back to a transient op, so the 1 mV seed was
       lost.
     - minor
     - The detector's bias diode idet had no DC path while en was low (the
       bias turns its sink off). XMoff now holds idet at vdd in standby. A
       trim deck whose operating point fails now fails the trim unless it
       says why it starts from a transient op, and the verify run prints
       its differential at t = 0 and just after the seed.
     - the trim's operating-point check on every deck; seed_mv in the
       verify run (1.35 mV at slow_cold)
     - run
   * - 43
     - Held codes left the amplitude window over temperature and supply
       (0.5955 to 0.900 Vpp for a typical part).
     - serious
     - The tail reference is iref times a silicided resistor held across
       an rppd and rhigh resistor by an amplifier, so the tail rises about
       3.5e-3/K and no longer moves with the supply (-1.4 to +0.7% from 1.08
       to 1.32 V, 13.6% before). Seven fixed units of 0.2 mA make one code
       step at most 8/7. The trim reads the held codes at the four
       combinations of temperature and supply after every search.
     - held_amplitude_low and held_amplitude_high (project rows, corners
       and mismatch samples); held_frequency (stretch)
     - run
   * - 44
     - detector_trip's window (0.62 to 0.80 Vpp) did not protect the
       amplitude window.
     - minor
     - The window is 0.65 to 0.72 Vpp, from 0.6 x 1.08 and 0.9 / (1.15 x
       1.08), and the row's about says so.
     - detector_trip and detector_trip_mismatch
     - run
   * - 45
     - vthr had no stated tolerance, and the trip follows it one for one.
     - minor
     - The datasheet gives vthr as 0.128 V within 1% from at most 10 kohm.
     - the datasheet's pin table
     - run
   * - 46
     - The drawn core's gate nodes carry unequal wiring capacitance.
     - minor
     - Belongs to the drawing of the support blocks and the next redraw of
       the pair; the tail redraw left the gate routing as it was.
     - the merged netlist's capacitance per side in doc/layout.md
     - not yet run
   * - 47
     - A cascoded tail leg does not fit at ss, 1.08 V and 85 C.
     - serious
     - No cascode. Legs of W/L 16 at L = 1.5 um, and the supply
       dependence taken out by the diode's switch copies. gneg prints the
       pair's source, a leg's drain-source and saturation voltage at codes
       4 and 7: at slow_cold and 85 C the legs keep 85 and 65 mV above
       saturation (78 and 58 mV on the resistance extraction).
     - gneg (leg_headroom_code4, leg_headroom_code7); make rc-gneg
     - run
   * - 48
     - With a tracking tail the worst held points move to 0 C at 1.08 V and
       85 C at 1.32 V.
     - serious
     - The trim reads all four combinations after every search.
     - the trim's held reads
     - run
   * - 49
     - The trip window left no room for mismatch at the hold nodes.
     - serious
     - vthr 0.128 V (trip 0.686 Vpp at typical), main followers 20 um and
       replica followers three times that, comparator pair 64 um: 1.17 to
       1.22 mV sigma at the hold nodes over 30 samples at each corner.
     - detector_offset (project row, at most 1.3 mV sigma); detector_trip
       with mismatch
     - run
   * - 50
     - Held reads and a finer step would push CI over its CPU budget.
     - serious
     - The trim prints its CPU by part. The bank is bracketed in two to
       four runs instead of five to eight, the search stops 60 ns after
       the re-enable, verify is 120 ns, and the held reads run at reltol
       1e-3 and 4 ps. A looser search step gave no saving (the step is set
       by the truncation error), and xtrtol made d_cosim reverse time at
       slow_cold. CI's CPU time is in the README.
     - the README's CPU table
     - open: over the 120 CPU-minute aim, see the README
   * - 51
     - A switched cascode bias line, the code-4 margin with a smaller unit,
       and the real coil's slower resistance rise.
     - minor
     - No cascode line. The bias and the tail's gate line stay up while en
       is low. gneg shows the margin at every corner with the new unit. The
       datasheet states the coil slope that the tail assumes.
     - gneg (startup_margin); the datasheet's coil section
     - run
   * - 52
     - Bank bottom plates reached their switches over single vias and 0.3
       to 0.4 um tracks, 12.8 to 52.5 ohm a side, so a bit's branch Q fell
       far below its switch's, and the small bits carried more wiring per
       unit than the large ones.
     - serious
     - Each bank switch sits between its two capacitors, both plates on
       Metal2 bars lifted to Metal5 with full via arrays, every unit with
       the same wiring. Bit 4 is 0.092 ohm a side and bit 0 1.3 to 1.6 ohm
       at 85 C.
     - kosvel/wiring.py in make test (bank bottom plates per bit and side);
       make rc-gneg (doc/layout.md)
     - run
   * - 53
     - Tail legs on single Via2 cuts and 0.3 um Metal2, the diode not, so
       the mirror ratio collapsed on the resistance extraction, and the
       whole tail left through one Via2 at up to 9.8 times its limit.
     - serious
     - Each tail unit has its own code and enable switch straight above it,
       on Via1 and Via2 arrays, into a 3 um vss bus lifted to TopMetal1.
       The diode's straps take one cut where a unit's take eight, so the
       source drops agree within 0.7 mV at 5 mA.
     - kosvel/wiring.py in make test (source drop of every unit and the
       diode, current density of every tail net at 5 mA); make rc-gneg
     - run
   * - 54
     - vdd and vss were labels on Metal3 spines inside the core, and the
       10 pF decoupling was one 81 um cap_cmim, above the largest MIM that
       the rules allow.
     - serious (integration)
     - vdd and vss run on 2.6 um TopMetal1 rails to the left edge, with
       pin labels there. The decoupling is two 57.3 um devices in
       circuits/kosvel.spice. The datasheet gives each supply pin's layer,
       width, current and IR budget.
     - kosvel/wiring.py (vss drop 1.94 mV at 5.1 mA against 10 mV); the
       datasheet's pin table
     - run
   * - 55
     - The digital inputs are bare gates with no abstract declaring their
       area, the dummy capacitors put Metal5 plates on outp and outn, gp and
       gn pass the antenna rule by hand, and the datasheet did not say that
       the coils are on-chip and unpadded.
     - minor
     - The datasheet says that the coils are on-chip and need no ESD path.
       The bank now has 16 dummy capacitors (58 before), at the row ends.
       No LEF is written yet, so the gate areas are not declared; that
       stays open until the macro is abstracted.
     - the datasheet's pin table; the LEF, not yet written
     - open (LEF)
   * - 56
     - The model's amplitude was compared at tail code 4 only and read high
       at the codes where searches end.
     - serious (model)
     - Not yet fixed. A fit over drives of 0.5 to 1.5 Vpp at tail codes 0,
       2, 4 and 7 was tried. On the redrawn tail it reads 1.2 to 4.2% low
       at codes 0 to 4 against settled transistor windows, beyond the 3%
       that a model-based search needs to stop on the transistors' code
       (steps of 7.3 to 7.7%). The tail's gate line keeps rising for about
       20 ns after the oscillation starts, which the driven runs behind
       the fit do not reproduce. The model bench still compares the
       frequency only.
     - the model bench
     - open
   * - 57
     - Stale Verilog-A defaults, hard-coded noise codes, and the search's
       low frequency reading.
     - minor
     - The search deck says that it reads the carrier about 3.4 MHz low at
       its tolerance. The noise bench's codes were set by hand from the
       trim at each corner; a check inside the noise bench and the
       generated defaults wait for the model of 56.
     - the noise bench's codes against the trim's
     - open
   * - 58
     - Power-up: rst_n released 340 ns after a 20 ns supply ramp decides on
       the tail reference's overshoot and ends on code 0, 0.628 Vpp, below
       the trip.
     - serious
     - Datasheet wait of 1 us from vdd at 1.08 V to rst_n and en.
     - make power-up
     - run
   * - 59
     - The pair's TopMetal2 drain bars, 7.55 and 7 um wide, 2 um apart
       over 80.8 um, where TM2.bR asks 5 um beside a line over 5 um wide
       on a run over 50 um.
     - minor
     - Pair row 3 um higher; the bars keep their widths and stand 5 um
       apart (TM2_WIDE_SPACE in layout/core.py).
     - None in CI: signoff's DRC and the kit's deck through run_drc.py,
       recommended rules on, mark neither drawing. A KLayout space check
       of the merged TopMetal2 (under 5 um on a projection over 50 um),
       not kept in the project, marks this pair on the earlier drawing
       and nothing on this one.
     - run once
