Design review
=============

The plan was reviewed before any design work by reviewers who had no part in it and who worked concrete cases through it by reading and hand calculation. Their findings D1 to D10 are below, each with the fix that went into the plan and the test or run that covers it now. Three changes made while the first circuit was brought up (the neutralization capacitors, 80 tail units per side, Re in rppd without a segment in its switch branch) went through the same kind of review afterwards. Its findings are R1 to R3. A third review tried the first circuit as a new user would, outside CI, before the core was drawn. Its findings are F1 to F9. F10 and F11 are our own from the drawn core, and F12 from the model. A fourth review read the drawn core, the model and the datasheet and found F13 to F18.

The state column names the run that shows it. "signoff run" is ``signoff run signoff/gainstage.toml`` at the five sign-off corners, the run that ``make check`` makes, in which the core is simulated from its capacitance-only extraction. The other blocks are schematics.

.. list-table::
   :header-rows: 1
   :widths: 5 26 12 22 17 18

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
     - State now
   * - D1
     - One Nx=8 device per side gives about 9 mV sigma of pair offset, because the kit gives every npn13G2 instance a 10 % area spread whatever its Nx. Tails with 50 mV of degeneration add 5.4 mV through the low range's Re.
     - breaks a binding row
     - Pair and tails built from repeated unit instances, never m=. The pair has 40 Nx=1 units per side, the tails 80 units per side at 0.1 mA with 100 mV of degeneration, and each steering source 11 instances.
     - offset row, both ranges, 27 C and 85 C, 60 samples
     - Met: 0.99 mV worst (low range, 85 C) in signoff run. The per-group budget is in the design notes: pair 0.90 mV, tails 0.43 mV, steering 0.29 mV, Rc 0.14 mV.
   * - D2
     - A bipolar beta helper, the reference HBT and an npn feeding a PMOS diode see 1.55 V to 1.8 V, and the whole supply in power-down.
     - breaks a limit that holds throughout
     - NMOS source-follower helper, the reference fed through an NMOS diode, an NMOS that sinks iref in power-down, no npn13G2 with its collector near vcc, and a PMOS clamp of the iref pin for a supply at 0 V.
     - modes bench vce_on_v and vce_pd_v over every npn13G2 (the list is written from the netlists by tools/vce_probes.py, and a test fails if the bench is stale)
     - Met: 1.32 V enabled and 1.32 V in power-down at worst in signoff run, over both start-ups, the range changes and the release in the high range.
   * - D3
     - A steering range of 2 mA to 4 mA with Rc = 250 ohm leaves the output CM at 1.18 V to 1.34 V at the ss corners.
     - breaks a binding row
     - Rc and steering devices sized together, the steering devices reaching the ss need with margin, header drop at most 50 mV and counted in the range.
     - modes bench at every corner, with the steering current per side printed
     - Met: output CM 1.443 V to 1.460 V in signoff run, with Rc at 220 ohm and 165 um of steering PMOS per side.
   * - D4
     - 1/gm taken as VT/Ic ignores the kit's emission coefficient, base charge and self-heating, and the first cut misses the gain.
     - takes a binding row to its limit
     - The design calculator reads gm, rpi, RE and rb from an ngspice operating point of the pair as built.
     - tests/test_design.py, sp s21_high at every corner
     - Met: the test passes, and s21_high is 11.75 dB to 13.16 dB over the corners in signoff run.
   * - D5
     - rsil's +3100 ppm/K was left out, and S11 reaches -10.0 dB at ss_hot.
     - takes a binding row to its limit
     - Rf, Rc and Re in rppd. The calculator sweeps the corners with the kit's sheet resistances and temperature coefficients.
     - sp s11 and s22 at every corner, both ranges
     - Met, with less than the aimed margin: S11 -11.41 dB and S22 -10.12 dB worst in signoff run (see F3).
   * - D6
     - The unit counts that fix the offset add collector and substrate capacitance, and the bandwidth and S22 suffer.
     - risk to binding rows
     - Unit counts, Rc, termination and steering size chosen together.
     - sp bench and offset row on the same netlist at every corner
     - Met, with the trade-off recorded in the design notes: bandwidth 8.77 GHz and S22 -10.12 dB worst in signoff run against 40 pair units.
   * - D7
     - Estimated wire loads inside the drawn core are ideal elements to LVS, so the drawn core can never match.
     - a check fails
     - The core's cells hold kit devices only. The estimates for the wiring between the blocks are in cells/gainstage.spice.
     - lvs of signoff/core.toml, and tests/test_cells.py (no primitive or wire load in a core cell)
     - Met: LVS matches in ``signoff run signoff/core.toml`` and the test passes.
   * - D8
     - Extraction here is capacitance only, so emitter-path wiring resistance is lost and the extracted rows read optimistic.
     - a bench measures the wrong circuit
     - Emitter and Re wiring drawn wide and short, with the layout script printing its estimate.
     - one RC extraction of the core outside CI, sp at tt on both extractions (make rc-compare)
     - Measured on the fourth drawing, whose row feeds, resistor heads and capacitor landings carry more cuts: on the RC extraction at ss_hot S11 is -10.61 dB, S22 -9.68 dB and k 1.61 (design notes). S22 still misses -10 dB there, and the RC extraction does not see the row lines themselves (F11). Open, listed in signoff/pending. The layout script estimates 0.24 ohm to 0.26 ohm from the unit emitters to Re, above the 0.1 ohm aimed at.
   * - D9
     - The specification's shunt-series equations belong to a transformer-fed stage and give about 5.5 dB for the resistor-loaded pair.
     - breaks a binding row
     - The calculator keeps those equations with their test and adds the exact half circuit that the netlist takes its values from.
     - tests/test_design.py, sp s21_high and s21_low at tt
     - Met: 12.64 dB and 6.43 dB at tt (make typical).
   * - D10
     - About 0.8 pF on each emitter puts the Rollett k below 1 near 30 GHz.
     - risk to a binding row
     - The smallest Re switch that meets the gain, and cross-coupled neutralization capacitors.
     - sp k_min and delta_max, both ranges, every corner
     - Met: k_min 1.093 and abs(Delta) 0.911 worst in signoff run. See R2 for the crossing where it is not.
   * - R1
     - With the NMOS alone as the Re switch branch, its on-resistance carried 60 % of the high-range Re conductance, and the high-range S21 came out at 10.7 dB and 14.1 dB at the two resistor-transistor crossings.
     - breaks a binding row at a required crossing
     - Two switch branches in parallel, each an NMOS and an rppd segment in opposite order, and the high range aimed 0.25 dB above 12.5 dB at tt.
     - sp at the five corners and at the crossings (make crossings, doc/crossings.md)
     - Met: 11.75 dB to 13.16 dB at the corners in signoff run, and 11.09 dB to 13.90 dB at the crossings.
   * - R2
     - The differential k stays above 1 only while the neutralization capacitors track the pair's collector-base capacitance, and the drawn array's own couplings add to one side of that balance.
     - risk to a binding row on the extracted core
     - The extracted outp-inn and outp-inp couplings printed by make couplings, and the capacitors rebalanced on the extraction (7.35 um, 1.09 times Ccb).
     - rollett_k on the extracted core, and at the crossings
     - Met at the five corners (k_min 1.073 with the sixth drawing and the loop drawn, signoff run). Open at the crossing fast_slowpass, where the MIM and HBT corners part and k is 0.855 (high range) and 0.970 (low range) on the sixth drawing, against 0.872 and 0.984 on the fourth, because the output spines on Metal5 took some same-side coupling away and left relatively more neutralization. Listed in signoff/pending.
   * - R3
     - The 80 tail units put about 262 fF on each emitter, and in the review's reduced model the common-mode Rollett k falls below 1 from 5 GHz to 80 GHz, so the common mode is only conditionally stable.
     - risk, no row measures it
     - None needed: the common mode is damped in the specified terminations.
     - make cmkick: a 20 ps common-mode current kick into both outputs, 50 ohm per side at the source, 100 ohm and 50 fF at the load, 1 nH in each output lead, every corner, both ranges
     - Met: ring-down ratio 0.008 to 0.015 (design notes).
   * - F1
     - Offset margin: 1.45 mV with seed 7 and 60 samples, 3 % inside the limit.
     - takes a binding row to its limit
     - 40 pair units, steering sources split into 11 instances, Rc of four times its first area.
     - offset row in signoff run, and seed 7 outside CI
     - Met at the pins: 0.99 mV in signoff run and 1.06 mV at seed 7, below 1.2 mV, with 1.19 mV at seed 41 on the edge of that aim.
   * - F2
     - The row measures the pins. Referred to the source's voltage the same figure is 17 % to 28 % larger.
     - a figure users read differently
     - The offset bench prints offset_source_mv beside offset_mv, and the datasheet states both.
     - offset bench, both seeds
     - Open: 1.40 mV at the seeds of signoff run, 1.51 mV at seed 7, against 1.5 mV. The termination raises the ratio to 1.43 in the low range. Three attempts are recorded, and it is listed in signoff/pending.
   * - F3
     - S11 margin against extraction: 0.46 dB at ss_hot, about 24 fF per side, with XMF1's drain on the input pin.
     - takes a binding row to its limit
     - Rf switch in the middle of its branch, input termination and Rc of 220 ohm, the layout reworked for less wiring capacitance, the neutralization rebalanced.
     - s11 and s22 rows on the extraction
     - Met, not closed: S11 -11.41 dB and S22 -10.12 dB worst in signoff run, against the aim of -11.5 dB. Three attempts are recorded, and both margins are listed in signoff/pending.
   * - F4
     - Common-mode conditional stability (R3) is not measured.
     - risk, no row measures it
     - The common-mode kick bench.
     - make cmkick
     - Met: see R3.
   * - F5
     - The estimated wire loads, the emitter run to the tails among them, sit inside the cell that is to be drawn.
     - a check fails
     - Moved to cells/gainstage.spice, which joins the blocks.
     - LVS of the core, tests/test_cells.py
     - Met: see D7.
   * - F6
     - The output common mode follows the input's one for one, 49 mV above it, so an input at 1.45 V puts the output above 1.50 V, and at 1.35 V the tails fall below 0.4 V.
     - limits the input common-mode range
     - The datasheet states the input common-mode range over which every row holds.
     - make crossings at ss_cold and ff_hot with the input common mode at 1.35 V and 1.45 V, and the sp and modes benches at 1.37 V and 1.43 V at the same corners
     - Measured: with the input at 1.45 V the output common mode is 1.510 V at ff_hot, and at 1.35 V the tails sit at 0.385 V at ss_cold. Both crossing misses are listed in signoff/pending. From 1.37 V to 1.43 V every sp and modes row holds (output 1.423 V to 1.490 V, tails at least 0.405 V), and the datasheet states that range.
   * - F7
     - The startup row averaged the same window as output_cm, and start-up in the low range, a range change in power-down and release in the high range were never run.
     - a row measures nothing of its own
     - The modes bench starts up twice (high range, then low range after the supply is ramped down), measures each start-up 300 ns after its ramp, changes the range in power-down and releases in the high range. It found three failures, mended in the circuit (design notes, power-down and range pins).
     - modes bench at every corner
     - Met: start-up 1.443 V to 1.460 V in signoff run.
   * - F8
     - On the power-down edge at ss, -20 C and 2.625 V, the greatest Vce reached 1.358 V because the tails switched off before the steering sources.
     - takes a limit to its edge
     - The header and steering sources now turn off with the tails, and the header turns on after them.
     - modes bench at the crossing ss_cold_hv, vce rows
     - Met: 1.373 V at ss_cold_hv (doc/crossings.md).
   * - F9
     - At seed 41, sample 410017, the offset bench found no operating point, so the row read 'not measured'.
     - a check can't run
     - The sweep starts at zero input and folds there and back, from a .nodeset near the typical operating point.
     - offset bench at seed 41 and at the seeds of signoff run, 60 samples
     - Met: both complete (all 240 samples at seed 41 and at the seeds of signoff run, 1.19 mV worst at seed 41).
   * - F10
     - The collector lines of the drawn array carry up to 2 mA per um of Metal1, against the 1 mA/um of the kit's tech LEF.
     - a reliability limit that no check measures
     - Fourth drawing: each row takes Rc's share from the right and the steering current from the left, and each segment of the line is as wide as the larger of the two at 1 mA/um (0.32 um to 1.4 um), for about 2.5 fF per output and 0.07 dB of S22 at ss_hot.
     - the layout script's table of every current-carrying wire with its greatest current over the corners, held by tests/test_layout_density.py; signoff does not check electromigration
     - Met: every wire of the core within the tech LEF's density, worst at 100 % (layout script's table, its test in make check). The currents come from the script's own resistor solve at both steering extremes, not from an extraction.
   * - F11
     - Magic's RC extraction puts every npn13G2 terminal of the array on its port node, so the 15.9 ohm base lines and 14.7 ohm collector lines of each row are in neither extraction. A hand ladder of those lines put the second drawing at 6.6 GHz of bandwidth and S11 of -9.5 dB at ss_hot.
     - a bench measures the wrong circuit
     - Third drawing: wider via stacks from each row to its spine, every collector row tapped on the left, four cuts a level at each resistor head. Straps over the rows cost 26 fF to 46 fF per side and were dropped.
     - make rc-compare, the RC extraction at ss_hot, and the hand ladder (design notes)
     - Open: the hand ladder gives 8.3 GHz and -11.2 dB at ss_hot, an estimate only. Listed in signoff/pending with the RC figures.
   * - F12
     - A plain tanh limit fits the block's DC transfer with a gain 28 % off its small-signal value and 4.8 % rms error, because the block is linear to about 0.2 V in and then limits sharply.
     - the model's records would be wrong
     - A tanh whose knee is sharpened by a fitted exponent, fitted up to the output's peak, and the output common mode made to follow the input's with a fitted slope.
     - model bench at every corner (fit residual), make compression (model against transistors at three amplitudes)
     - Met to the 1 dB point: 0.3 % rms fit error, and the model within 0.12 dB of the transistors at tt at 50 mV and 250 mV. At 800 mV it reads 0.8 dB to 1.4 dB low (doc/compression.md), which the datasheet states.
   * - F13
     - Powering down in the high range took the pair's collector-emitter voltage to 1.555 V at ss_cold with 2.625 V, because the tails took pd directly and went off about 1 ns before the header and the steering sources. The modes bench powered down only in the low range.
     - breaks a limit that holds throughout
     - gs_cmfb orders the power-down: the inverted pin turns the steering and both headers off, and the tails' own power-down (pdlate) rises only once both header gates are high. The modes bench powers down, releases and ramps the supply in each range and changes the range while powered down both ways.
     - vce_enabled and vce_powerdown at every corner at 2.375 V and 2.625 V (signoff run)
     - Met: at most 1.240 V enabled and 1.166 V powered down (signoff run, extracted).
   * - F14
     - On each release the tails came on about 100 ns before the header, so the pair saturated, the output common mode fell to about 0.15 V, the input common mode to about 1.1 V, and each side of the source gave 5 mA to 6 mA.
     - a transition that harms the parts around the block
     - A soft start of the tail reference (about 100 ns), a tracking header whose gate comes from a replica sunk by twenty more tail units, so it sources at most about 1.6 times the tail current, and the main header pulled on by a tenth of the loop's bias. Eleven attempts are recorded in the design notes.
     - the modes bench's release rows of the project's own (pair Vce, input common mode, source current, output common mode 300 ns after release) at every corner at both supplies
     - Met but one: pair at least 0.38 V, input common mode within 73 mV, output common mode 1.434 V or more 300 ns after release. The source current reaches 1.03 mA on release at ff_cold and 1.81 mA on start-ups after the bench's 200 ns supply gap, against 1 mA, and stays in signoff/pending.
   * - F15
     - The core's 1 um Metal4 collector spines carried the whole steering current from the pins at their top, up to 4.5 mA against 2 mA/um.
     - a reliability limit that no check measures
     - Output ports placed where the steering current divides, spines 1.4 um about the port, Rc feeds and heads widened, every wire sized from the script's own current solve.
     - the layout script's current table and tests/test_layout_density.py
     - Met: every wire within its layer's density, worst 100 % (collector lines by design).
   * - F16
     - The two emitter paths differed, 188 mohm from the e1 units to the port against 133 mohm for e2, a fixed 0.44 mV at the pins that no row sees.
     - a systematic offset that no row sees
     - e1's port drawn as the turned image of e2's, on a TopMetal1 bus above the array.
     - the script's estimates, held within 5 mohm by tests/test_layout_density.py; the offset bench at tt on an RC extraction of the core with zero mismatch
     - Met: 133 mohm on both sides. On the RC extraction of the sixth drawing the whole circuit's offset with no mismatch is -0.070 mV at the pins in the low range and -0.034 mV in the high range (0.18 mV and 0.27 mV referred to the source), against 0.1 mV.
   * - F17
     - S22 at ss_hot was -10.12 dB on the capacitance-only extraction and -9.68 dB on the RC extraction, and the Rollett k 0.872 at the crossing fast_slowpass. About 390 fF sat on each output at 5 GHz, 76 fF of it steering drains.
     - a binding row at its limit, and a stability miss at a crossing
     - The loop drawn with its steering drains on TopMetal buses (43 fF of drains and 15 fF of wiring per output, where the schematic's junction areas gave 69 fF), the estimates between the blocks revised to the floor plan, and the core's output spines on Metal5 (sixth drawing). Four attempts are recorded in the design notes, with the output capacitance by group before and after (make output-capacitance).
     - sp at every corner (signoff run), the RC extraction at ss_hot, make crossings
     - Met but one: S22 -10.62 dB worst on the capacitance-only extraction (ss_hot, high), -10.04 dB on the RC extraction at ss_hot, S11 -11.49 dB and 9.11 GHz at ss_hot (signoff run). The Rollett k at fast_slowpass is still 0.855 (high range) and 0.970 (low), listed in signoff/pending (make crossings, doc/crossings.md).
   * - F18
     - doc/compression.md called the fundamental's amplitude an output peak, and the power-down current counted the emitter bleed, which the inputs give, as supply current.
     - a figure users read differently
     - The column names the fundamental, and the modes bench prints the power-down current from the supply and from the inputs apart.
     - the records and the datasheet
     - Met.

Other cases that the second review worked through held: the neutralization at the locked corners (MIM and HBT corners move together there), the MIM's own mismatch (about 0.1 fF) and bottom-plate capacitance (about 2 fF), the tail headroom at ss_cold, the reference loop's phase margin (56 degrees at ff_cold, more elsewhere) and the noise of the NMOS switch in .noise (about 4kTR, no negative noise).
