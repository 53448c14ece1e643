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

## Offset budget

**The offset sat close to its limit.** After the switch branches were split, the signoff run gave 1.43 mV sigma in the low range at 85 C, against 1.5 mV. A change of netlist also reshuffles the kit's random draws among the devices, and the sigma of 30 samples is only known to about 13 %, so the margin was too thin. We ran the offset bench once per group of devices, with the kit's mismatch switched off (mm_ok=0) in every other group, in scratch copies of the project (`signoff sim signoff/gainstage.toml offset --at high_range=0 --at temp=85`, 30 samples each):

| Group | Offset sigma, low range, 85 C |
|---|---|
| pair, 32 units per side | 1.09 mV |
| steering sources and their degeneration | 0.56 mV |
| Rc | 0.47 mV |
| tails and reference | 0.37 mV |
| Rf, Re and the range switches | 0.04 mV |
| rest of the common-mode loop | below 0.01 mV |

Rc and the steering sources were well above the plan's budget of 0.2 mV and 0.4 mV. Rc is now four times the area (two segments of w = 12 um and l = 3.885 um in series), and signoff run gives 1.32 mV for the whole block in the same place. The steering sources are left as they are for now, because a larger area costs drain capacitance on the outputs, which S22 and the bandwidth pay for. Closing this margin belongs with the mismatch work.

**One steering device drew one length error.** The kit draws its 3 nm length mismatch once per instance, whatever ng is, so one 150 um device of l = 0.4 um carried a 0.75 % current error on its own. The steering source of each side is now 11 instances of 15 um, and the steering group alone gives 0.29 mV (see the budget table).

**A mismatch draw found no operating point.** At seed 41, sample 410017, the offset bench's sweep started at -20 mV and no homotopy of ngspice converged, and at seed 7, sample 70017, the high range at 85 C failed the same way from zero input. Each sweep now starts at zero and folds there and back (0 to 20 mV, then to -20 mV), from a .nodeset near the typical operating point. Both samples then converge in a few seconds, and the seed 41 and seed 7 runs of 60 samples complete.

**One long Rc segment slowed the transients.** With each Rc as a single rppd of w = 12 um and l = 8.04 um, the tran bench with the planted Rf-switch fault applied took 14.5 minutes at tt instead of 25 s, which made the faults check of signoff run take 887 s. The log showed no error, and we have not found the cause inside the kit's r3_cmc model. Two segments of half the length in series, with the same area, brought the faulted run back to 24 s and the faults check to 20 s.
