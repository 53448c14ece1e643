# Design notes

Failures met while bringing the gain block up, each with its cause and the fix. Figures are from the schematic unless a note says otherwise, and each names the run that gave it.

## Pair and range switches

**Rollett k fell to 0.63 near 28 GHz.** The first cut of the core, with ideal tails and steering in a scratch testbench at tt, had k below 1 from 6 GHz up and S11 and S22 near -12 dB at 5 GHz. The cause is the Miller charge of the pair. The 32 Nx=1 units of one side hold about 60 fF of collector-base capacitance (inner junction, the extrinsic junction and the overlap), and with a gain of about 4 it puts some 320 fF on each input, so the port match and k collapse above a few GHz. Series base and collector resistors of 10 ohm reached k = 1.09 in the same testbench, but the bandwidth fell below 8 GHz. We added cross-coupled neutralization instead: a 60 fF MIM from each collector to the opposite base (XCN1, XCN2), sized by the design calculator from the pair's own Ccb at tt. The same testbench then gave k_min 1.17 (at 100 MHz, set by the resistive feedback), 15.8 GHz of bandwidth and S11 and S22 better than -15 dB to 5 GHz. Over-neutralization (90 fF) brings k below 1 near 28 GHz again, so the capacitor tracks the pair's Ccb, and both move with the kit's wcs and bcs corners.

**gm taken as VT/Ic was 12 % off.** At 0.25 mA per Nx=1 unit the kit's model gives 1/gm = 3.63 ohm for one side against VT/Ic = 3.24 ohm (emission coefficient, self-heating and base charge). The design calculator therefore reads gm, rpi, RE and rb from an ngspice operating point of the pair as built, and its test compares the result with an AC run of one unit.

**The gain spread over the corners was 2.4 dB (high range) and 2.3 dB (low range).** `signoff sim signoff/gainstage.toml sp tran` over all corners gave 10.85 dB at ss_hot in the high range, below the 11 dB limit, and S11 of -9.6 dB at ss_hot in the low range. The cause is Re in rsil, whose +3100 ppm/K and wcs sheet add about 34 % at ss_hot, on top of the pair's 1/gm rising with temperature. Re is now rppd (170 ppm/K). The same run then gave 11.25 dB to 13.13 dB in the high range and 6.09 dB to 6.67 dB in the low range, and S11 of -10.1 dB at ss_hot.

**The Re switch alone set the high-range spread.** An rsil segment in the switch branch would have been below the end resistance of any practical width, so the branch was the NMOS alone (w = 174 um, 14 ohm at tt). Its on-resistance runs from about 9 ohm to 22 ohm over the corners, and at the resistor-transistor crossings the review's model put the high-range S21 at 10.7 dB and 14.1 dB. The branch is now two NMOS and rppd pairs in parallel, each half resistor, which halves the switch's share of the spread. The calculator also aims the high range 0.25 dB above 12.5 dB, because the spread sits lower than the nominal. Signoff run then gave 11.79 dB to 13.11 dB over the corners, and a scratch configuration with the two crossings as extra corners gave 11.16 dB (ss, passives bcs, 85 C) and 13.84 dB (ff, passives wcs, -20 C), inside the limits by 0.16 dB. The crossing runs as a whole are still to be made.

**32 units per side could not hold the offset margin.** With mismatch left on in the pair alone, 60 samples at 85 C in the low range gave 1.06 mV of the 1.2 mV that the offset row aims at (scratch copy, `signoff sim signoff/gainstage.toml offset --corner tt --at high_range=0 --at temp=85 --samples 60`). The kit draws its 10 % area spread once per npn13G2 instance, so only more instances lower it. Going to 48 units put S11 at -10.5 dB at ss_hot and the bandwidth at 9.8 GHz in the same scratch copy, so the pair now has 40 units per side (0.90 mV alone, see the offset budget), and the port match was won back in the three steps below.

**The Rf switch's channel sat on the input pin.** XMF1 and XMF2 (100 um, drain on the input) gave about 60 fF of each input's 260 fF in the low range at ss_hot, where S11 was -10.46 dB. With the switch at the output end of its branch S11 improved by 1.2 dB but S22 in the low range fell to -11.3 dB, because the channel then loaded the output. Each switch now sits between the two halves of its Rf branch, 60 um wide, so its channel and its well sit behind about 148 ohm on each side.

**The input resistance spread over the corners with the resistors.** At ss_hot the input resistance per side was 73 ohm to 80 ohm against 50 ohm at ff_cold, because Rin follows the rppd sheet and 1/gm while the 50 ohm load does not, and with Rc at 180 ohm the two ports could not both be centred on 50 ohm. A termination of 300 ohm per side between the inputs (XRT1, XRT2) and Rc raised to 220 ohm give the calculator one more degree of freedom, and it now centres both ports at tt (S11 and S22 below -30 dB at DC). The cost is the source-referred offset, which grows by the termination's share (1 + 50/Rf + 50/300, 1.43 in the low range), and about 0.4 dB of noise figure.

## Drawn core

The core (gs_core) is drawn by layout/gs_core.py from the kit's PCells and simulated from signoff's capacitance-only extraction in every row of the whole circuit. The figures below come from that extraction unless a note says otherwise.

**The first drawing cost 4.5 GHz of bandwidth.** Its extraction carried 78 fF on each input and 100 fF on each output (13 fF between the outputs, 25 fF from each output and input to its emitter, and perimeter loops of the input and output nets around the array), and e1 and e2 shared 72 fF under a 30 um TopMetal2 trunk. The high-range bandwidth fell from 13.3 GHz (schematic) to 8.8 GHz at tt and 7.4 GHz at ss_hot, below the 8 GHz limit, and S22 to -9.4 dB at ss_hot (`signoff sim signoff/gainstage.toml sp` at every corner). Removing every extracted capacitor gave back 12.3 GHz, so the wiring was the cause. The second drawing puts the base and collector lines of each row on Metal1 with an emitter-tied strip between them, the four spines on Metal4 beside the array with each output next to the other side's input, Rc to the right of the array, and Re and the Re switch directly below it with the emitter strips running straight down. The Rf switch's source and drain meet only on its own Metal1, which took 14.6 fF to 4.0 fF between its two nodes. Its extraction carries 44 fF on each input and 55 fF to 57 fF on each output, with the couplings below (`make couplings`). The area went from 15623 um2 to 12316 um2.

| Coupling | First drawing | Second drawing | Fourth drawing | Sixth drawing (now) |
|---|---|---|---|---|
| outp to inn (adds to XCN1) | 7.15 fF | 2.72 fF | 4.69 fF | 4.70 fF |
| outp to inp (adds to the pair's Ccb) | 4.20 fF | 0.89 fF | 1.72 fF | 0.88 fF |
| outn to inp | 5.73 fF | 2.92 fF | 4.65 fF | 4.61 fF |
| outp to outn | 13.1 fF | 3.89 fF | 4.83 fF | 3.36 fF |
| inp to inn | 9.1 fF | 3.25 fF | 3.49 fF | 3.49 fF |

The third and fourth drawings (below, under the wiring resistance and the current density) have 47.8 fF and 46.5 fF on the inputs and 66.8 fF and 70.4 fF on the outputs in the fourth.

**The neutralization was rebalanced on the extraction.** With the extracted couplings the capacitors stood 1.05 times the pair's Ccb plus 1.8 fF. More capacitance lowered both the input and the output capacitance: from 73 fF to 84 fF per capacitor, S22 at ss_hot in the high range went from -10.05 dB to -10.45 dB and the bandwidth from 8.6 GHz to 9.0 GHz, while the Rollett k at ss_cold fell from 1.27 to 1.06 (low range). At 7.8 um it fell to 0.97. The capacitors are now 7.35 um (81 fF, 1.09 times Ccb).

**The Rollett k falls below 1 where the MIM and HBT corners part.** At the crossing fast_slowpass (MOS ff, HBT bcs, passives wcs, -20 C, 2.625 V) the MIM sits at its high corner and the pair's Ccb at its low one, so the neutralization is too large by both. k falls to 0.89 in the high range there with 7.35 um (0.87 on the third and fourth drawings, whose feeds add 1.8 fF from outp to inn), and to 0.99 with 7.21 um. At 6.9 um it is 1.09, but S22 at ss_hot then misses its limit (-9.97 dB). No capacitor size holds both, so the crossing stays open in signoff/pending. A resistor in series with each capacitor (rppd, w = 20 um, l = 1 um to 5 um) was tried on the schematic as damping, and it did the opposite: k at fast_slowpass fell from 0.90 to 0.51 with the shortest one and below zero with the others, because the resistor turns the capacitor's current away from the phase that cancels the Miller charge (`signoff sim build/crossings/gainstage.toml sp --corner fast_slowpass --schematic` on a scratch copy). Capacitors that track the pair's own junctions (collector-base junctions of dummy npn13G2 units) would follow the HBT corner, but their collector-substrate capacitance would land on the outputs or the inputs, which S22 and S11 at ss_hot can't take.

**S11 and S22 keep less than a fifth of their window.** The aim of -11.5 dB at every corner is met on the schematic (-12.35 dB and -12.05 dB at ss_hot with the wiring estimates of gainstage.spice) and missed on the extraction (-11.41 dB and -10.12 dB at ss_hot, high range, in signoff run on the fourth drawing, whose row feeds cost 0.08 dB and 0.13 dB and whose wider collector lines a further 0.07 dB of S22). At ss_hot the output holds about 390 fF at 5 GHz: 95 fF of neutralization, 76 fF of steering drains, 50 fF of the specified load, 33 fF of pair collectors, 30 fF behind the Rf branch and 55 fF of wiring. Three recorded attempts: the Rf switch moved and the termination added (schematic, -12.05 dB), the wiring capacitance cut to about half in the second drawing (-10.1 dB), and the neutralization rebalanced with the steering devices on shared drains (-10.3 dB). A smaller Rf switch (40 um) was tried on the schematic and made S22 0.2 dB worse, because the shorter Rf halves isolate its junctions less.

**The collector lines exceeded the kit's current density.** In the second drawing each row's 1 um collector line on Metal1 took all of its 2 mA at the Rc end, against the 1 mA/um of the kit's tech LEF, and the third drawing made the left ends worse: with every row tapped on the left, the steering current arrives there through the output port, up to 1.12 mA a row at ss_cold, on segments tapered for none (0.24 um). In the fourth drawing each segment is as wide as the larger of the two currents that can pass it at 1 mA/um: Rc's share from the right (a quarter of the 8 mA tail less the steering current, 0.88 mA at ss_cold to 1.4 mA at ff_cold) and the steering share from the left (0.6 mA to 1.12 mA). The line is 0.32 um where the two meet and 1.4 um at Rc, and each left tap is 1.2 um. This added about 2.5 fF to each output and took S22 at ss_hot from -10.19 dB to -10.12 dB and the bandwidth from 8.81 GHz to 8.77 GHz (`signoff sim signoff/gainstage.toml sp --corner ss_hot`). A Metal2 strap over the lines, the other way to the same density, cost 28 fF per output. The collector line now has 9.9 ohm end to end instead of 14.7 ohm. Electromigration is not checked by signoff, so this rests on the layout script's widths and the hand estimate of the current split.

**The fifth and sixth drawings.** The review found the 1 um Metal4 collector spines carrying the whole steering current from the pins at their top (up to 4.5 mA against the tech LEF's 2 mA/um), and the two emitter paths unequal (188 mohm from the e1 units to the port against 133 mohm for e2, a fixed 0.44 mV at the pins). The fifth drawing places each output port where the steering current divides, widens the spines to 1.4 um about the port, widens the Rc feeds and heads, and sizes every collector line from the script's own resistor solve of the output wiring at both steering extremes (2.1 mA and 4.9 mA a side). The script prints a table of every wire that carries tail, Rc or steering current with its layer, width, worst current and the tech LEF's density, and tests/test_layout_density.py fails if any wire is over its density or the two emitter paths differ by more than 5 mohm. e1's port is now the turned image of e2's, 133 mohm on both sides. The sixth drawing moves the output spines to Metal5, puts a grounded line between same-side rows and shortens the output stubs, which took the outputs from 66.6 fF and 69.6 fF to 66.2 fF and 68.5 fF and outp to outn from 4.72 fF to 3.36 fF, and S22 at ss_hot in the high range from -10.546 dB to -10.623 dB (`signoff sim signoff/gainstage.toml sp --corner ss_hot`, with the drawn loop). The four collector lines of each output hold 38.7 fF of its 66 fF, and their length and width are set by the PCell pitch and the 1 mA/um density, so the core can't shed much more. The area went from 12316 um2 to 11984 um2.

**The wiring resistance cost 2 dB of S11.** signoff extracts the core with capacitance only, and the rows are judged on that. An RC extraction of the same layout (`make rc-compare`, tools/rc_compare.py, which adds parasitics = "rc" to a copy of the configuration) gave S11 about 2 dB worse at tt, and at ss_hot S11 of -10.29 dB and S22 of -9.85 dB in the high range and a Rollett k of 0.954 in the low range (`signoff sim build/rc_compare/gainstage_rc.toml sp --corner ss_hot --at high_range=0,1`), so the capacitance-only rows read optimistic by more than their margins.

**The RC extraction does not see the row lines.** Magic puts every npn13G2 terminal of the array straight on its port node, so the 15.9 ohm base lines and 14.7 ohm collector lines of each row are missing from the RC netlist, and the 2 dB came from elsewhere: about 24 ohm in the single Via1 and two Via2 cuts of each 1 um Rf, Rt and Rs head on the inputs, 11 ohm to each neutralization top plate, and 31 ohm to 91 ohm on the outputs, which reached the load and the feedback on the left through one or two rows only. A ladder of the row lines and feeds added by hand to the capacitance-only netlist (sheet and cut values of the kit, an estimate only) put the second drawing at 6.6 GHz of bandwidth and S11 of -9.5 dB at ss_hot, which would miss both limits. Straps over the row lines were tried first and cost too much capacitance, because the strap metal sits 0.245 um from the emitter pads (capacitance-only, ss_hot, high range):

| Strap | Added per side | Result |
|---|---|---|
| Metal2 over the base lines | 26 fF | S11 -11.05 dB |
| Metal2 over the collector lines | 28 fF | S22 -9.88 dB |
| Metal2 and Metal3 over both | 46 fF | S22 -9.55 dB, bandwidth 8.09 GHz |

The third drawing keeps the rows on Metal1 and cuts the resistance where they join the spines instead. Each row's via stack reaches 1 um past its spine and runs 3 um along the line (6 to 12 cuts a level instead of 2), every collector row is tapped on the left as well as at Rc on the right, each resistor head has 4 Via1 and 4 Via2 cuts, and each neutralization tab lands on 2.4 um of Metal3 with 3 TopVia1 cuts. The script prints 5.2 ohm to 5.9 ohm from each row's left end to its spine (14 ohm before) and 2.2 ohm to 2.7 ohm from each spine to its 40 bases or collectors together. The area is unchanged. The hand ladder then gives 8.3 GHz and -11.2 dB at ss_hot. On the two extractions:

| Run | Range | Figure | Second drawing | Fourth drawing |
|---|---|---|---|---|
| RC, tt | high | S21, worst S11, worst S22 | 13.03 dB, -13.97 dB, -12.12 dB | 12.72 dB, -14.48 dB, -11.73 dB |
| RC, tt | low | S21, worst S11, least k | 7.15 dB, -14.62 dB, 1.394 | 6.59 dB, -15.66 dB, 1.547 |
| RC, ss_hot | high | worst S11, worst S22, bandwidth | -10.29 dB, -9.85 dB, 8.93 GHz | -10.61 dB, -9.68 dB, 8.66 GHz |
| RC, ss_hot | low | worst S11, least k | -11.29 dB, 0.954 | -12.01 dB, 1.611 |
| C only, ss_hot | high | worst S11, worst S22, bandwidth | -11.50 dB, -10.33 dB, 8.90 GHz | -11.41 dB, -10.12 dB, 8.77 GHz |

The RC runs are `make rc-compare` and the ss_hot command above, and the capacitance-only ones `signoff sim signoff/gainstage.toml sp --corner ss_hot --at high_range=0,1`. The fourth drawing is the third with wider collector lines (below, under the current density). S22 on the RC extraction at ss_hot still misses -10 dB. With every wiring resistance removed from the RC netlist of the third drawing it read -10.34 dB, so it needs less capacitance on the outputs, not less resistance, and it stays open in signoff/pending with the extraction gap. The emitter path is unchanged at 0.24 ohm to 0.26 ohm from the unit emitters to Re.

**Input capacitance by device group.** `make input-capacitance` (tools/cin_groups.py) puts a probe in series with each group's inp terminal in a copy of the schematic and reads the imaginary part of its current over v(inp) in an .ac run at ss_hot, so the groups add up to the pin's own capacitance. The pair's row includes its Miller charge, which the neutralization takes back, and the Rf rows are negative because the output lags the input. The extraction of the second drawing added the in-core wiring: 44 fF per input in all (47 fF in the third), of which 23 fF go to ground, 13 fF to the input's own emitter (which follows the base) and 3 fF to each other pin.

| Group (schematic, ss_hot) | High range, 1 GHz | High range, 5 GHz | Low range, 1 GHz | Low range, 5 GHz |
|---|---|---|---|---|
| pair units (40 bases) | 463 fF | 412 fF | 294 fF | 279 fF |
| neutralization XCN2 | -219 fF | -164 fF | -76 fF | -60 fF |
| Rf, fixed part XRF1 | -147 fF | -104 fF | -49 fF | -41 fF |
| Rf branch with its switch | 63 fF | 38 fF | -40 fF | -29 fF |
| termination XRT1 | 0 fF | 0 fF | 0 fF | 0 fF |
| input sense resistor | 3 fF | 3 fF | 3 fF | 3 fF |
| wiring estimate between the blocks (XCI1) | 11 fF | 11 fF | 11 fF | 11 fF |
| total at the pin | 175 fF | 196 fF | 143 fF | 164 fF |

The wiring estimates that stay in cells/gainstage.spice are for the nets between the blocks: 10 fF on each input and 15 fF on each output for about 40 um of Metal3 from the pins to the core and to the steering sources beside it, and 40 fF on each emitter for its run along the 80 tail units.

**Output capacitance by device group.** `make output-capacitance` (tools/cout_groups.py) puts a 0 V probe between outp and each group's terminals, at every level of the hierarchy, drives the outputs apart through 50 ohm in an .ac run at ss_hot, and reads each group's share of the pin's capacitance, so the groups add up to the pin's own. On the extraction it finds the devices by type and by the nets they join. Before the loop was drawn (fifth drawing of the core, the loop as a schematic with the old 15 fF estimate) and now (sixth drawing, the loop drawn, the estimates revised to the floor plan), extracted, high range and low range at 1 GHz and 5 GHz:

| Group | Before | Now |
|---|---|---|
| pair collectors, Miller charge included | 18.0 / 14.4 / 6.6 / 13.0 fF | 16.2 / 12.6 / 5.7 / 11.9 fF |
| neutralization XCN1 | 99.7 / 99.1 / 105.1 / 102.5 fF | 99.7 / 99.1 / 105.1 / 102.5 fF |
| Rc | 6.2 fF | 6.2 fF |
| Rf, fixed part | 3.7 / 3.7 / 8.0 / 7.0 fF | 3.7 / 3.7 / 8.0 / 7.1 fF |
| Rf branch with its switch | 69.9 / 59.4 / 35.5 / 32.9 fF | 69.8 / 59.4 / 35.5 / 33.0 fF |
| wiring in the core | 70.4 / 70.5 / 69.8 / 70.0 fF | 68.8 / 68.9 / 68.2 / 68.5 fF |
| steering drains | 69.4 / 69.8 / 70.3 / 70.7 fF (schematic) | 42.7 / 43.0 / 43.3 / 43.7 fF (drawn) |
| output sense resistor | 1.4 fF | 1.3 fF |
| wiring estimate between the blocks | 16.5 fF | 6.6 fF |
| wiring in the drawn loop | none drawn | 15.3 fF |
| total at the pin | 355.0 / 340.9 / 319.4 / 320.4 fF | 330.2 / 316.1 / 295.2 / 296.0 fF |

On the schematic the steering drains hold 69 fF, because the kit's model takes junction areas from w and ng when as and ad are not given. The drawn drains, with four contacts each under a via stack, hold 43 fF.

**Capacitance off the outputs.** The aim was a worst S22 of -10.5 dB at every corner on the capacitance-only extraction, from -10.12 dB at ss_hot, with S11 at most -11 dB, the bandwidth at least 8.5 GHz and the Rollett k at least 1 at every crossing. The attempts, each on `signoff sim signoff/gainstage.toml sp --corner ss_hot`, high range:

| Attempt | S22 | Note |
|---|---|---|
| 1 | -10.33 dB | nine steering units a side instead of eleven (fourth drawing of the core); the steering current with the gates at ground falls to 4.8 mA at ss_hot, under the 4.9 mA that the loop needs there, so it was dropped |
| 2 | -10.17 dB | fifth drawing of the core (current density and emitter symmetry), 0.02 dB better than the fourth |
| 3 | -10.55 dB | the loop drawn with its outputs on TopMetal buses (15 fF of wiring), and the estimates between the blocks revised to the floor plan |
| 4 | -10.62 dB | sixth drawing of the core, output spines on Metal5 |

S11 is -11.49 dB and the bandwidth 9.11 GHz at ss_hot in the high range. On an RC extraction of the sixth drawing, with the loop drawn and extracted with capacitance only (`signoff sim build/rc_compare/gainstage_rc.toml sp --corner ss_hot,tt --at high_range=0,1`, the configuration that `make rc-compare` writes), S22 at ss_hot is -10.04 dB in the high range and -10.84 dB in the low range, against -9.68 dB on the fourth drawing, S11 -10.50 dB and -11.97 dB, and the bandwidth 8.96 GHz. At tt the high range gives 12.73 dB, -14.24 dB and -12.14 dB. The offset bench on the same RC extraction with no mismatch (`signoff sim build/rc_compare/gainstage_rc.toml offset --corner tt --at high_range=0,1 --samples 0`) gives -0.070 mV at the pins in the low range and -0.034 mV in the high range, the wiring resistance that the mirrored emitter paths leave, and 0.18 mV and 0.27 mV referred to the source, where the input wiring adds its own share. The capacitance-only extraction gives zero in both ranges. The figures of every corner, the RC extraction and the crossings follow in the README's results, doc/crossings.md and the RC runs below.

## Crossings and the common mode

**The crossings of the specification's ranges.** `make crossings` (tools/crossings.py) runs every bench once at twelve crossings that the five locked corners leave out, from a scratch configuration under build/ with the specification's rows unchanged, and writes doc/crossings.md, misses included. The run on the fourth drawing took 17.5 minutes on two cores and missed four figures. The Rollett k at fast_slowpass (0.872 in the high range, 0.984 in the low range) is described under the drawn core above. The output common mode at ff_hot with the input at 1.45 V is 1.510 V, because the loop holds the output 50 mV above the input, and at ss_cold with the input at 1.35 V the tails sit at 0.385 V, under the 0.4 V from which the kit's HBT model is fitted. The datasheet therefore states the input common-mode range, and both misses stay in signoff/pending. The greatest collector-emitter voltage over all crossings is 1.373 V (ss_cold_hv, on the pd edge), against 1.358 V before the power-down order was changed. The high-range S21 spans 11.09 dB to 13.90 dB over the crossings, inside 11 dB to 14 dB by 0.09 dB at slow_fastpass and 0.10 dB at fast_slowpass.

**The crossings after the power-down and release work.** `make crossings` on the sixth drawing of the core with the loop drawn (CROSSINGS_JOBS=3, 68.7 minutes) missed six figures: the Rollett k at fast_slowpass (0.855 high, 0.970 low) and the output common mode with the input at 1.45 V at ss_cold and ff_hot (1.514 V and 1.511 V). The greatest collector-emitter voltage over all crossings is 1.291 V enabled (fast_slowpass) and 1.166 V powered down (ss_cold_hv), where it was 1.373 V before the power-down was ordered, and the power-down in both ranges at ss_cold_hv is part of it. Over the releases and start-ups of the crossings the pair keeps at least 0.49 V, the input common mode stays within 82 mV, and the source current reaches 1.90 mA (ff_hot_cm135). The tran bench at mosff_hbtwcs_hot in the low range did not finish in 30 minutes, and the crossing tool found no row values from the tran group, both recorded as failed runs in doc/crossings.md.

**The common mode does not ring.** `make cmkick` (tools/cmkick.py and benches/cmkick.sp) kicks both outputs with a 0.5 mA, 20 ps current pulse in the specified terminations (50 ohm per side at the source, 100 ohm and 50 fF per side at the load) with 1 nH in series in each output lead, and prints the peak of the output common mode in the second half of a 10 ns window after the kick over the peak in the first. A current into the outputs reaches the common mode directly up to about 40 GHz, where a step on the source would reach it only through the pair. The bench integrates with the trapezoidal rule at 1 ps and reltol of 1e-6, because Gear at 1 ps damped a 30 GHz ring numerically to 0.23 over half the window. On the third drawing of the core (the fourth differs only in the width of the collector lines):

| Corner | High range: peak, ring-down | Low range: peak, ring-down |
|---|---|---|
| tt | 15.4 mV, 0.014 | 15.1 mV, 0.012 |
| ss_cold | 14.7 mV, 0.014 | 14.5 mV, 0.011 |
| ss_hot | 15.2 mV, 0.010 | 15.1 mV, 0.008 |
| ff_cold | 15.1 mV, 0.016 | 14.6 mV, 0.014 |
| ff_hot | 15.9 mV, 0.013 | 15.5 mV, 0.010 |

The second half's peak is the loop's slow tail at its start, not a ring.

## Drawn common-mode loop

gs_cmfb is drawn by layout/gs_cmfb.py from the kit's PCells, 87.30 um by 136.08 um (11880 um2), and every whole-circuit row simulates its capacitance-only extraction as well as the core's. Its own configuration (signoff/cmfb.toml) holds DRC, LVS, a row on the block bench (the steering current with the gates at ground, at least 4.9 mA at every corner) and a layout fault. The steering units of the two sides form a cross-coupled quad of four blocks with a dummy at each end, the degeneration and the sense resistors are interleaved units, and the amplifier's pair and mirror are drawn ABBA. XMHEAD is one row of 40 fingers of 40 um, and XMTRACK two rows of 20 um fingers that share a gate bar, the replica being the first three fingers of the lower row, so it sits in the same well on the same pitch. The output pins sit on the lower edge, which faces the core.

**The first drawing put 53 fF of wiring on each output.** The two rows of steering units faced each other across 4 um Metal3 output buses 2 um apart, with TopMetal1 straps down to the pins, so each output carried 17 fF to the source buses and wells, 12 fF to ground, 8 fF to the gate net and 10.9 fF to the other output (`signoff run signoff/cmfb.toml`, extracted). In the second drawing each unit's drain goes straight up through a via stack to a TopMetal1 bus over its own block, the buses of a side meet on a TopMetal1 column in the gap between the blocks, and nothing runs beside the outputs but perpendicular gate and sense lines. The output wiring is sized for 6 mA a side, above the 4.9 mA that the loop delivers once settled, and the source side for 8 mA. That leaves 14.6 fF on outp, 14.8 fF on outn and 0.86 fF between them.

**Short fingers made every whole-circuit run five times slower.** Magic extracts each finger of a multi-finger MOS as its own device, and the headers, first drawn as 320 fingers of 5 um and 390 of 2 um, gave 740 PSP instances of the extraction's 884. The offset bench's 240 draws took 33 s each (median) instead of 6 s. With 40 um and 20 um fingers the extraction holds 226 devices and the block bench runs in 18 s instead of 95 s. The long fingers need three more tie columns for LU.a.

**A circuit fault stopped biting once the loop was drawn.** tests/faults/cm_amplifier_inputs.patch exchanges the error amplifier's inputs in cells/gs_cmfb.spice, but the whole circuit now simulates the loop's extraction, which the patch does not change, so the output common mode stayed at 1.452 V at tt and no row caught it (signoff run on a clean clone). It stays in tests/faults as a listed miss in signoff/pending. The loop is faulted instead through its bias in gs_tail, which is still a schematic: tests/faults/loop_bias_cascode.patch puts the drain of the bias cascode on vcc, the loop loses its bias, and the output common mode falls to 0.78 V to 0.88 V at tt (modes bench), which the output_cm row catches. The drawn loop's own slip is the layout fault of signoff/cmfb.toml.

**A floating dummy sent the operating point to ngspice's transient fallback.** The sense resistors' dummies were left floating in the first drawing, and the block bench found its operating point only through the transient fallback, once failing at tt. They are tied to cmout now.

## Tails

**20 tail units missed the offset budget.** With 20 units at 0.4 mA and 100 mV of degeneration, the difference of the two tails over their mean spread by 1.06 % sigma (30 samples at tt, in the tail's own testbench), about twice what the plan budgeted. The kit's 10 % area draw scales each unit's internal emitter resistance (11 mV at 0.4 mA) as well as its saturation current. With those tails the whole block's offset was 1.5 mV to 1.6 mV sigma in the low range at 27 C (30 samples, with the other blocks as they stood then), against 1.5 mV. The tails are now 80 units per side at 0.1 mA with 1 kohm each, which gives 0.26 %, and signoff run gives 1.21 mV in the low range at 85 C, the worst case. The cost is about 262 fF on each emitter node instead of 69 fF, which the k and bandwidth runs include.

**The mirror ratio moved with temperature.** A reference at a quarter of the tail density moved the ratio by about 5 % over -20 C to 85 C, and an rsil section that cancelled the drift left 4 % at the resistor corners. The reference is now one more tail unit at the same density, so the ratio of 80 holds within 0.1 % at every corner.

**The reference broke down at zero supply.** The bench's iref source forces its current even with vcc at 0 V, while the beta helper holds the base line at vcc, so the reference collector rose to 25 V in the ramp testbench. A PMOS clamp (XMclamp) returns iref to vcc once the node is about 0.9 V above it, and it is off in use.

**The reference saw more than 1.5 V in transients.** Fed through a resistor from the iref node, its collector reached 1.75 V on the pd edge and 1.62 V on the supply ramp. It is now fed through an NMOS diode (XMref), which holds it near the tap node less a threshold.

**The reference loop rang.** With no capacitor it overshot by 50 % on a current step, and with 80 units on the base line 0.9 pF still left 4.5 % at ff_cold. A 1.5 pF MIM on the iref node brings it to 0.2 %.

## Common-mode loop

**The smallest steering device could not be driven.** A 100 um steering PMOS with 50 ohm to 75 ohm of degeneration reached the ss need only with its gate at 0.2 V to 0.4 V, where the NMOS error amplifier has no gain left. The steering devices are 150 um with 40 ohm, sized for the ss need with the gate at about 0.72 V, so their ground-gate current is 6 mA to 7 mA rather than a little above the need. The modes runs show no npn13G2 above 1.31 V at any corner, start-up and pin changes included.

**The loop gain fell to 15 dB at ss_hot.** Both the amplifier output and the steering devices were near the edge of saturation with their wells on vcc. Tying each steering well to its source and using 40 ohm of degeneration raised it to 19.6 dB, and the phase margin stays above 68 degrees at every corner.

**The output sat 55 mV above the input.** The error amplifier's mirror load at 4 um needed about 1.5 V, so its drain sat far from ctl and the amplifier had a systematic offset. At 10 um the output common mode is 50 mV above the input's as intended.

**The phase margin fell to 62 degrees at ff_cold.** Rc at 220 ohm raised the loop gain by about 4 dB at the fast corners (signoff sim cmloop at every corner). A 0.5 pF MIM from ctl to vcc (XCCOMP) lowers the unity-gain frequency from 86 MHz to 46 MHz there, and the margin is now at least 79 degrees at every corner.

## Power-down and range pins

**Release in the high range took the tails to 1.60 V.** The modes bench now also starts up in the low range, changes the range while powered down and releases in the high range. On that release at tt the header came on within 5 ns while the tail base line took 25 ns, so the outputs rose to 2.09 V with the pair still off, and the first tail current pulled the emitters down under them. The header's pull-down is now a weak long NMOS (w = 1 um, l = 5 um, about 100 ns) and its pull-up and the steering pull-up are stronger, so the header goes off with the tails and comes on after them.

**The emitters floated to 1.49 V in power-down.** With the tails off nothing held e1 and e2, so the tails sat at 1.49 V, 10 mV from the 1.5 V bound. A long NMOS on each emitter (XMbleed1, XMbleed2) sinks about 20 uA in power-down, and the pair holds the emitters a Vbe below the input.

**A range change in power-down lifted the tails to 1.52 V.** Turning the Re switch on draws about 1 pC of channel charge from the emitters, and in power-down only the bleed holds them, so a fast edge on sel pushed e1 to 1.515 V at ff_hot. The sel buffer's pull-up is now a weak PMOS (w = 1 um, l = 5 um), so sel rises over about 200 ns. The modes bench then gave at most 1.26 V enabled and in power-down at the five corners.

**Powering down in the high range took the pair to 1.555 V.** The modes bench powered down only in the low range, where the switched Rf branch holds the outputs lower. It now powers down, releases, ramps the supply down and up in each range, and changes the range while powered down both ways, at both ends of the supply range (benches/modes.sp). On the old circuit the high-range power-down at ss_cold with 2.625 V gave 1.555 V (1.455 V at tt), because the tails took pd directly and went off about 1 ns before the header and the steering sources, which passed through two inverters, so the outputs rose towards 2.14 V over emitters that the bleed held low. The power-down is now ordered in gs_cmfb. The inverted pin (enable) turns the steering sources and both headers off at once, and the tails' own power-down (pdlate, a port from gs_cmfb into gs_tail) rises only once the gates of both headers are high, by a NOR of enable and two high-threshold inverters that sense those gates. The same signal clamps the loop's bias. The greatest collector-emitter voltage in power-down is now 0.93 V to 1.06 V over the five corners and both supplies (table below).

**Every release saturated the pair.** On each release the tails came on about 100 ns before the header, so the pair saturated (0.02 V), the output common mode fell to 0.17 V, the input common mode to 1.10 V, and each side of the source gave 5.9 mA (tt, 2.625 V, extracted core; 4.9 mA at ss_cold). Bringing the header up first is no cure either, because with the tails off the outputs sit at 1.4 V plus Rf's share of vrc (2.14 V at 2.625 V) over emitters a Vbe below the bases, which is the 1.55 V of the power-down case. The header has to follow the tails. We tried, in this order (`signoff sim signoff/gainstage.toml modes --corner tt,ss_cold --at vdd=2.625`, extracted core):

| Attempt | Change | Release, tt, 2.625 V: least pair Vce, greatest source current |
|---|---|---|
| 1 | order above, and a tracking header XMTRACK whose gate comes from a PMOS replica sunk by a copy of the loop's bias | 0.016 V, 6.7 mA |
| 2 | replica sunk by ten more tail units on the tail base line (track), through a cascode | 0.14 V, 2.0 mA |
| 3 | soft start that takes iref away at the iref node while a slow node (soft) falls | 0.39 V, 0.90 mA (1.17 mA at ss_cold) |
| 4 | the same soft start taking the current at the reference's collector instead | 0.39 V, 0.73 mA |
| 5 | the soft capacitor to vcc, so the soft start also runs after a supply ramp, and the replica ratio from 22 to 26 | 0.53 V, 1.42 mA (the second start-up) |
| 6 | a power-on node holding soft up after a supply ramp | dropped, see below |
| 7 | the steering gates held a threshold below vcc in power-down, so the loop reaches its current sooner on release | dropped, 1.35 V in power-down at ss_cold with 2.625 V |
| 8 | the soft node's pull-down gated by a power-on node, so it stays up through a supply ramp | no change on the later start-ups (0.250 V at ss_hot with 2.375 V) |
| 9 | replica 40 um and XMTRACK 1040 um, so the replica carries its 1 mA without saturating | 0.22 V and 2.1 mA on release at ff_cold with 2.625 V, the larger gate being slower |
| 10 | a clamp that feeds the tail units from vcc once the replica runs out (gate on iref, then on tap) | 0.04 V on the later start-ups at ss_hot, the clamp taking the units' current from the replica |
| 11 | twenty tail units (2 mA), replica 60 um, XMTRACK 780 um, cascode 160 um | 0.66 V, 1.52 mA (the later start-ups); every release and start-up at least 0.38 V at every corner |

The first two failed on speed. The tails came up in about 3 ns, 25 ns after the pd edge, and the copy of the bias lagged them by about 8 ns, while the tracking header's 1 pF gate needed a few ns more even when the tail units sank its replica directly. With a soft start the tails take about 100 ns, which both the tracking header and the common-mode loop (46 MHz) follow. Taking iref away at the iref node left the reference loop waiting for Cref, so the handover came as a step to 45 % to 65 % of the tail current. Taking it at refc keeps the loop running, and the tails rise without a step. A run of attempt 4 with the soft start twice as slow held the output common mode at 1.38 V 300 ns after release at ss_cold, and the first runs at the hot corners showed a deadlock (7.9 mA in power-down at ss_hot): the tail units kept the tracking gate low, so its sense inverter never let pdlate rise. XMTRACKEN now lets go of the units as soon as enable falls. Attempt 6 held the output common mode at 1.377 V 300 ns after the supply ramp at ss_hot, below the startup row, so it was dropped. In attempt 7 the steering sources leaked enough at a threshold below vcc to lift the collectors in power-down (1.35 V) and drew 0.14 mA to 0.18 mA, so it was dropped as well.

Attempt 5 left the ten tail units of the replica in saturation once the tails were fully on, because a 10 um replica could not carry 1 mA below about 2.1 V of gate drive. Functionally that only meant the tracking header was fully on, but the saturated HBTs and the soft node, which only a 7 uA pull-down holds, took 20 of the offset bench's 240 mismatch draws out of reach of every homotopy of ngspice (signoff run). The circuit as built is attempt 11: the tails come up over about 100 ns from the soft start, XMTRACK (13 replicas of the 60 um replica) can source at most about 1.6 times the tail current at any moment, so the collectors neither saturate nor rise far above the bases, the loop steers as soon as its bias follows the tails, and the main header XMHEAD comes on over several hundred ns because its gate is pulled down by a tenth of the loop's bias. The twenty replica units cost 2 mA of supply current (18.85 mA at most, tt). The offset bench also got a 1 Gohm shunt on every node (`.option rshunt=1e9`), with which all 240 draws converge in 6 s each (median). The figures of every corner at both supplies (`signoff sim signoff/gainstage.toml modes --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --at vdd=2.375,2.625`, extracted core) are below, each as the worst of the three releases, then the worst of the three start-ups:

| Corner, supply | Least pair Vce once the tails carry a tenth | Least output common mode | Input common mode from its settled value | Greatest current from the source, one side | Output common mode 300 ns after release | After start-up | Greatest Vce, enabled | Greatest Vce, powered down |
|---|---|---|---|---|---|---|---|---|
| tt 2.375 V | 0.64 / 0.50 V | 1.22 / 1.22 V | 43 / 29 mV | 0.65 / 0.54 mA | 1.451 V | 1.451 V | 1.066 V | 1.066 V |
| tt 2.625 V | 0.66 / 0.57 V | 1.24 / 1.24 V | 41 / 64 mV | 0.83 / 1.52 mA | 1.457 V | 1.456 V | 1.174 V | 1.074 V |
| ss_cold 2.375 V | 0.60 / 0.44 V | 1.15 / 1.16 V | 52 / 35 mV | 0.85 / 0.59 mA | 1.451 V | 1.451 V | 1.164 V | 1.164 V |
| ss_cold 2.625 V | 0.56 / 0.54 V | 1.12 / 1.14 V | 51 / 56 mV | 0.78 / 1.34 mA | 1.459 V | 1.459 V | 1.217 V | 1.180 V |
| ss_hot 2.375 V | 0.62 / 0.38 V | 1.26 / 1.26 V | 31 / 23 mV | 0.60 / 0.54 mA | 1.434 V | 1.440 V | 1.029 V | 1.029 V |
| ss_hot 2.625 V | 0.63 / 0.48 V | 1.26 / 1.26 V | 33 / 39 mV | 0.80 / 0.99 mA | 1.449 V | 1.457 V | 1.052 V | 1.052 V |
| ff_cold 2.375 V | 0.55 / 0.57 V | 1.10 / 1.13 V | 58 / 46 mV | 0.92 / 0.77 mA | 1.451 V | 1.451 V | 1.096 V | 1.096 V |
| ff_cold 2.625 V | 0.52 / 0.55 V | 1.07 / 1.10 V | 65 / 73 mV | 1.03 / 1.73 mA | 1.455 V | 1.454 V | 1.238 V | 1.110 V |
| ff_hot 2.375 V | 0.63 / 0.52 V | 1.28 / 1.28 V | 34 / 30 mV | 0.70 / 0.72 mA | 1.450 V | 1.450 V | 1.010 V | 0.960 V |
| ff_hot 2.625 V | 0.66 / 0.59 V | 1.30 / 1.30 V | 34 / 73 mV | 0.94 / 1.72 mA | 1.456 V | 1.455 V | 1.114 V | 0.965 V |

These runs had the core drawn and the loop as a schematic. With the loop drawn as well, signoff run gives at least 0.383 V on the pair, at most 77 mV on the input common mode, 1.437 V to 1.465 V 300 ns after release and at most 1.81 mA from the source (ff_cold, 2.625 V, a start-up after the supply gap).

One aim is still missed and stays in signoff/pending as a row of the project's own. The source current reaches 1.03 mA on release at ff_cold with 2.625 V, where the output common mode still dips to about 1.07 V while the loop catches up, and 1.34 mA to 1.73 mA on the second and third start-ups at 2.625 V. Those start-ups come from the 200 ns supply gap of the bench: the soft capacitor sits between vcc and soft, so on the ramp-down soft is pushed below ground (to about -0.5 V at ff_cold) and the next ramp brings it up short of vcc, and the soft start is partly lost. The main header's gate, the tracking gate and ctl are pushed below ground the same way (-0.3 V to -0.55 V at ss_hot), which attempt 8 showed is what spoils those start-ups, not the soft node's pull-down. The first start-up, from a supply that has been off, stays within 0.94 mA at every corner.

## Offset budget

**The offset sat close to its limit.** After the switch branches were split, the signoff run gave 1.43 mV sigma in the low range at 85 C, against 1.5 mV, and another seed gave 1.45 mV. A change of netlist also reshuffles the kit's random draws among the devices, and the sigma of 60 samples is only known to about 9 %, so we aim at 1.2 mV. The budget below was made on the final netlist by `make offset-groups` (tools/offset_groups.py), which runs the offset bench on the schematic once per group of devices with the kit's mismatch switched off (mm_ok=0) in every other group, 60 samples at the seeds of signoff run, low range, 85 C:

| Group | Offset sigma |
|---|---|
| pair, 40 units per side | 0.90 mV |
| tails and reference | 0.43 mV |
| steering sources, 11 instances per side | 0.29 mV |
| Rc | 0.14 mV |
| Re, Rf, termination, neutralization and switches | 0.03 mV |
| rest of the common-mode loop | below 0.01 mV |
| root sum of squares | 1.05 mV |

The pair went from 32 to 40 units per side (1.06 mV alone before), the steering sources from one instance to eleven (0.56 mV before) and Rc to four times its first area. The tails stay at 80 units, because more units would add their collector capacitance to the emitters, which the high range's bandwidth pays for.

The whole block with the extracted core, 60 samples at tt, offset at the pins and referred to the source's voltage. The first pair of columns is `signoff run signoff/gainstage.toml`, the second `signoff sim signoff/gainstage.toml offset --corner tt --at high_range=0,1 --at temp=27,85 --samples 60 --seed 7`, both on the third drawing of the core (the second drawing gave the same figures to 0.01 mV):

| Range, temperature | Seeds of signoff run, pins | Referred to the source | Seed 7, pins | Referred to the source |
|---|---|---|---|---|
| low, 27 C | 0.85 mV | 1.21 mV | 0.91 mV | 1.31 mV |
| low, 85 C | 0.99 mV | 1.40 mV | 1.06 mV | 1.51 mV |
| high, 27 C | 0.74 mV | 0.98 mV | 0.80 mV | 1.06 mV |
| high, 85 C | 0.87 mV | 1.15 mV | 0.94 mV | 1.24 mV |

The pins hold 1.2 mV at both seeds. A third run at seed 41 (made for the convergence fix below, all 240 samples complete) gives 1.19 mV at the pins and 1.69 mV referred to the source in the low range at 85 C, so the pin figure sits at the edge of its aim at some seeds too. Referred to the source, the low range at 85 C misses 1.5 mV at seed 7 by 1 %, because the source sees the pin offset times 1 + 50/Rf + 50/300 (1.43 in the low range), the termination's share included. It stays open in signoff/pending after three recorded attempts. The first, 32 pair units with the termination, gave 1.56 mV at the seeds of signoff run on the schematic. The second is the circuit above, which gave 1.37 mV and 1.55 mV at the two seeds on the schematic before the core was drawn. The third, 48 pair units, was dropped on the schematic before the offset run, because S11 rose to -10.5 dB and the bandwidth fell to 9.8 GHz at ss_hot. The pair alone contributes 0.90 mV times 1.43, so at 40 units no choice in the other groups brings seed 7 well inside 1.5 mV.

**One steering device drew one length error.** The kit draws its 3 nm length mismatch once per instance, whatever ng is, so one 150 um device of l = 0.4 um carried a 0.75 % current error on its own. The steering source of each side is now 11 instances of 15 um, and the steering group alone gives 0.29 mV (see the budget table).

**A mismatch draw found no operating point.** At seed 41, sample 410017, the offset bench's sweep started at -20 mV and no homotopy of ngspice converged, and at seed 7, sample 70017, the high range at 85 C failed the same way from zero input. Each sweep now starts at zero and folds there and back (0 to 20 mV, then to -20 mV), from a .nodeset near the typical operating point. Both samples then converge in a few seconds, and the seed 41 and seed 7 runs of 60 samples complete.

**One long Rc segment slowed the transients.** With each Rc as a single rppd of w = 12 um and l = 8.04 um, the tran bench with the planted Rf-switch fault applied took 14.5 minutes at tt instead of 25 s, which made the faults check of signoff run take 887 s. The log showed no error, and we have not found the cause inside the kit's r3_cmc model. Two segments of half the length in series, with the same area, brought the faulted run back to 24 s and the faults check to 20 s.

**The modes bench at ss_hot took 25 minutes.** In the clean-clone CI run after the power-down and release work, signoff's spec check on signoff/gainstage.toml took 1906 s, and 1475 s of it was the modes bench at ss_hot (both supplies), where every other corner took about 100 s. Copies of signoff's decks from that run (the extracted core and loop, the tail as schematic), run by hand with ngspice, showed the cause; a 0.3 us cut of the ss_hot deck: ngspice's default sparse solver ordered the matrix with 113,375 fill-in non-zeroes at ss_hot against 3,583 at tt, so each factorization took 42 ms instead of 1.1 ms, with the same number of steps. With `klu` on the bench's option line the ss_hot run took about 100 s, and its 64 measured figures matched the sparse solver's to 0.4 % (the largest change, the input common mode's release deviation, 10.50 mV against 10.46 mV), as did all 64 at tt and at ff_cold with 2.625 V. The cmkick bench had met the same ordering at ss_hot and already ran on KLU. The next clean-clone CI run met the same slowness in the tran bench at ss_hot, where the same bench had taken about 85 s in the run before; what differed between the two runs was not found: it was stopped after 17 minutes, and the tran bench with `klu` took about 100 s there, with 11.73 dB, and gave 12.6284 dB at tt, as the sparse solver did. The prbs bench, which no row runs, keeps the sparse solver and was not run here. Whether the tran bench that did not finish in the crossings at mosff_hbtwcs_hot has the same cause was not run.

## Model

The real-number model (model/gainstage.sv) is fitted at each corner by the model bench (tools/model_bench.py, a command bench of signoff/gainstage.toml), which runs the sp bench itself and a DC transfer deck (benches/model_transfer.sp) on the same netlists as every other row, the extracted core included. Each range is a pole pair after a gain taken at 100 MHz, then a limiter on the differential output, with the output common mode from an operating point. The fit leaves out 0.7 GHz to 1.4 GHz, so the comparison at 1 GHz tests the model rather than the fit. In signoff run the model's S21 at 1 GHz is within 0.007 dB of the transistors' at every corner in both ranges, and the pole pair follows Sdd21 within 0.12 dB and 0.60 degrees from 100 MHz to 10 GHz:

| Corner | High range: GAIN, F0, Q, fit error | Low range: GAIN, F0, Q, fit error | Model against transistors at 1 GHz |
|---|---|---|---|
| tt | -2.152, 16.66 GHz, 0.496, 0.11 dB | -1.048, 23.05 GHz, 0.598, 0.02 dB | 0.006 dB, 0.001 dB |
| ss_cold | -2.285, 15.38 GHz, 0.504, 0.10 dB | -1.073, 22.14 GHz, 0.589, 0.01 dB | 0.006 dB, 0.001 dB |
| ss_hot | -1.947, 14.31 GHz, 0.484, 0.09 dB | -1.016, 19.58 GHz, 0.574, 0.01 dB | 0.007 dB, 0.001 dB |
| ff_cold | -2.275, 19.93 GHz, 0.497, 0.12 dB | -1.056, 27.21 GHz, 0.619, 0.02 dB | 0.006 dB, 0.002 dB |
| ff_hot | -1.966, 18.21 GHz, 0.480, 0.11 dB | -1.003, 24.07 GHz, 0.597, 0.02 dB | 0.007 dB, 0.002 dB |

**A plain tanh did not fit the block's limit.** The DC transfer of the block is linear to about 0.2 V at the source and then bends sharply into a limit of about 0.55 V differential (high range, schematic, tt). A fit of VLIM tanh(G0 vin / VLIM) over the whole sweep came out with G0 of -2.76 against the -2.15 of the small-signal gain and left 4.8 % of rms error. Past its peak the output also droops slowly (0.54 V at 0.4 V in, 0.48 V at 1.2 V), because the input termination and Rf keep taking current from the source while the pair is switched. The limiter is now a tanh whose knee is sharpened by an exponent, VLIM tanh(abs(y / VLIM)^n)^(1/n), fitted only up to the output's peak. The exponent comes out at 2.0 to 3.1 over the corners and the rms error at 0.3 %. The droop is not modelled. At 50 mV and 250 mV the model's gain is within 0.12 dB of the transistors' at tt, and at 800 mV in it is 1.4 dB (high range) and 0.8 dB (low range) below them in the tran bench's peak-to-peak measure (make compression, doc/compression.md). There the transistors' output reaches 0.644 V peak at the tone's peaks (the tran bench at tt, high range, rerun by hand with its waveform written out), against 0.513 V at the same input in the DC sweep. The common-mode loop, whose unity-gain frequency is about 46 MHz, takes part in the DC sweep and not at 1 GHz, which we take to be the cause without having checked it. A limit fitted to a 1 GHz tone instead of the DC sweep would be the next step.

**The output common mode follows the input's.** The crossings showed the output common mode 50 mV above the input's, one for one (F6), so a model with a fixed VOCM would be wrong by the input's own shift. The transfer deck runs a second operating point with the source's common mode 30 mV up, and the model takes the slope. It is 0.98 to 0.99 at tt and the fast corners and 0.77 to 0.93 at the slow ones, where the steering sources run near the end of their range (signoff run, model bench).

**The second circuit fault moves the model.** tests/faults/tail_reference_doubled.patch draws the tail reference with a second unit in parallel, so each tail runs at half its current. signoff run catches it on the high-range S21 row. The model bench at tt with and without the patch (`signoff sim signoff/gainstage.toml model --corner tt` on a patched copy, and the model bench of signoff run):

| Parameter, tt | High range, as built | High range, fault | Low range, as built | Low range, fault |
|---|---|---|---|---|
| GAIN | -2.152 | -1.688 | -1.048 | -0.894 |
| F0 | 16.66 GHz | 14.78 GHz | 23.05 GHz | 19.84 GHz |
| Q | 0.496 | 0.492 | 0.598 | 0.581 |
| VLIM | 0.548 V | 0.269 V | 0.482 V | 0.232 V |
| VOCM | 1.454 V | 1.521 V | 1.459 V | 1.500 V |
| common-mode slope | 0.985 | 0.365 | 0.984 | 0.474 |
| model S21 at 1 GHz | 12.64 dB | 10.53 dB | 6.42 dB | 5.04 dB |
| transistors' S21 at 1 GHz | 12.64 dB | 10.52 dB | 6.42 dB | 5.04 dB |
