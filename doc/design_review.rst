Design review
=============

The plan was reviewed before any design work by reviewers who had no part in it and who worked concrete cases through it by reading and hand calculation. Their findings D1 to D10 are below, each with the fix that went into the plan and the test or run that covers it now. Three changes made while the first circuit was brought up (the neutralization capacitors, 80 tail units per side, Re in rppd without a segment in its switch branch) went through the same kind of review afterwards. Its findings are R1 to R3.

The state column names the run that shows it. "signoff run" is ``signoff run signoff/gainstage.toml`` on the schematic at the five sign-off corners, the run that ``make check`` makes.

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
     - Pair and tails built from repeated unit instances, never m=. The pair has 32 Nx=1 units per side. The tails have 80 units per side at 0.1 mA with 100 mV of degeneration, because 20 units mismatched by 1.06 % sigma (difference over mean) in the tail's own testbench.
     - offset row, both ranges, 27 C and 85 C, 30 samples
     - Met on the schematic: 1.32 mV worst (low range, 85 C) in signoff run, with little margin. The per-group runs (mismatch off in the other groups) are recorded in the design notes: pair 1.09 mV, steering 0.56 mV, Rc 0.47 mV before it was enlarged, tails 0.37 mV.
   * - D2
     - A bipolar beta helper, the reference HBT and an npn feeding a PMOS diode see 1.55 V to 1.8 V, and the whole supply in power-down.
     - breaks a limit that holds throughout
     - NMOS source-follower helper, the reference fed through an NMOS diode, an NMOS that sinks iref in power-down, no npn13G2 with its collector near vcc, and a PMOS clamp of the iref pin for a supply at 0 V.
     - modes bench vce_on_v and vce_pd_v over every npn13G2 (the list is written from the netlists by tools/vce_probes.py, and a test fails if the bench is stale)
     - Met on the schematic: 1.30 V worst (ss_cold, on the pd edge) in signoff run. The .op listing of each device is not made. The modes bench covers all 226 devices instead.
   * - D3
     - A steering range of 2 mA to 4 mA with Rc = 250 ohm leaves the output CM at 1.18 V to 1.34 V at the ss corners.
     - breaks a binding row
     - Rc of 180 ohm, steering devices that reach the ss need with margin, header drop at most 50 mV and counted in the range.
     - modes bench at every corner, with the steering current per side printed
     - Met on the schematic: output CM 1.451 V to 1.465 V, steering 1.2 mA to 3.8 mA per side, in signoff run. The header drop is 45 mV at ss_hot in the cmfb block testbench.
   * - D4
     - 1/gm taken as VT/Ic ignores the kit's emission coefficient, base charge and self-heating, and the first cut misses the gain.
     - takes a binding row to its limit
     - The design calculator reads gm, rpi, RE and rb from an ngspice operating point of the pair as built. At 0.25 mA per unit 1/gm is 3.63 ohm against VT/Ic = 3.24 ohm.
     - tests/test_design.py (the calculator's transconductance within 2 % of an AC run of one unit, and VT/Ic outside it), sp s21_high at every corner
     - Met: the test passes, and s21_high is 11.79 dB to 13.11 dB over the corners in signoff run.
   * - D5
     - rsil's +3100 ppm/K was left out, and S11 reaches -10.0 dB at ss_hot.
     - takes a binding row to its limit
     - Rf, Rc and now Re too in rppd. The calculator sweeps the corners with the kit's sheet resistances and temperature coefficients.
     - sp s11 and s22 at every corner, both ranges
     - Met on the schematic: S11 -10.5 dB worst (ss_hot, low range) in signoff run, still close to its limit. The crossing runs are not made (see R1).
   * - D6
     - The unit counts that fix the offset add collector and substrate capacitance, and the bandwidth and S22 suffer.
     - risk to binding rows
     - Unit counts, Rc and steering size chosen together, with the smallest steering device that the error amplifier can drive.
     - sp bench and offset row on the same netlist at every corner
     - Met on the schematic: bandwidth 11.6 GHz and S22 -12.6 dB worst in signoff run. The single recorded sweep of offset, S11, S22 and bandwidth is not made.
   * - D7
     - Estimated wire loads inside the drawn core are ideal elements to LVS, so the drawn core can never match.
     - a check fails
     - The core's cells hold kit devices only once drawn. The estimates (kit cparasitic) are deleted when the extraction replaces them.
     - the core configuration's lvs check, and a test that a drawn core cell holds no capacitor or ideal element
     - Open: the core is not drawn yet, so neither exists.
   * - D8
     - Extraction here is capacitance only, so emitter-path wiring resistance is lost and the extracted rows read optimistic.
     - a bench measures the wrong circuit
     - Emitter and Re wiring drawn wide and short, with the layout script printing its estimate.
     - one RC extraction of the core outside CI, sp at tt on both extractions
     - Open: the core is not drawn yet.
   * - D9
     - The specification's shunt-series equations belong to a transformer-fed stage and give about 5.5 dB for the resistor-loaded pair.
     - breaks a binding row
     - The calculator keeps those equations with their test and adds the exact half circuit that the netlist takes its values from.
     - tests/test_design.py, sp s21_high and s21_low at tt
     - Met: 12.63 dB and 6.47 dB at tt (make typical).
   * - D10
     - About 0.8 pF on each emitter puts the Rollett k below 1 near 30 GHz.
     - risk to a binding row
     - The smallest Re switch that meets the gain. In the first circuit the Miller charge of the pair, not the emitters, took k down to 0.63, and cross-coupled neutralization capacitors fixed it.
     - sp k_min and delta_max, both ranges, every corner
     - Met on the schematic: k_min 1.15 (ff_cold, high range) and abs(Delta) 0.73 worst in signoff run.
   * - R1
     - With the NMOS alone as the Re switch branch, its on-resistance (9.4 ohm to 21.8 ohm over the corners) carried 60 % of the high-range Re conductance. In the review's reduced model the high-range S21 came out at 10.7 dB at one resistor-transistor crossing (ss, passives bcs, 85 C) and 14.1 dB at the other (ff, passives wcs, -20 C).
     - breaks a binding row at a required crossing
     - Two switch branches in parallel, each an NMOS and a 12.7 ohm rppd segment in opposite order, and the high range aimed 0.25 dB above 12.5 dB at tt.
     - sp at the five corners, and by hand at the two crossings
     - Met at the corners in signoff run (11.79 dB to 13.11 dB). The two crossings give 11.16 dB and 13.84 dB in a scratch configuration. The crossing runs as a whole are listed in signoff/pending.
   * - R2
     - The differential k stays above 1 only while the neutralization capacitors lie within about 15 fF of the pair's collector-base capacitance (60 fF), and the drawn array's own couplings add to one side of that balance.
     - risk to a binding row on the extracted core
     - Draw each neutralization capacitor as unit MIM segments, have the layout script print the extracted outp-inp and outp-inn couplings, and rebalance after the first extraction.
     - rollett_k on the extracted core
     - Open: comes with the drawn core.
   * - R3
     - The 80 tail units put about 262 fF on each emitter, and in the review's reduced model the common-mode Rollett k falls below 1 from 5 GHz to 80 GHz, so the common mode is only conditionally stable.
     - risk, no row measures it
     - None yet. Transient kicks with 1 ohm to 50 ohm and 0.2 nH to 3 nH per input side did not oscillate at tt and ss_cold in the review's model.
     - none in CI
     - Open: to be looked at with the drawn core and its real tail wiring.

Other cases that the second review worked through held: the neutralization at the corners (MIM and HBT corners move together), the MIM's own mismatch (about 0.1 fF) and bottom-plate capacitance (about 2 fF), the tail headroom at ss_cold (0.43 V), the reference loop's phase margin (56 degrees at ff_cold, more elsewhere) and the noise of the NMOS switch in .noise (about 4kTR, no negative noise).
