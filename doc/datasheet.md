# Gain block datasheet

The gain block amplifies a 100 ohm differential signal at 1.4 V common mode by 12.5 dB or 6.5 dB, selected by the range pin, into a 100 ohm differential load at 1.45 V common mode. Both ports are matched to 50 ohm per side, and the input is DC-coupled, so the front end sets the input common mode and the block follows it. The summary of every specified figure, at tt and at its worst corner, is in the README. This page gives the curves and the operating point behind them.

All figures here come from `signoff run signoff/gainstage.toml` and `make plots`, with the drawn core simulated from its capacitance-only extraction and the other blocks as schematics. The offset is given in the README both at the pins and referred to the source's voltage.

## Frequency response

![Differential S-parameters at tt](sparameters_tt.png)

Sdd21, Sdd11 and Sdd22 at tt in both ranges, from the sp bench on the extracted core (`make plots`). The gain is flat to a few GHz and falls 3 dB at 10.8 GHz in the high range (8.9 GHz at ss_hot). The match is set by the resistive feedback at low frequency and degrades above a few GHz with the pair's capacitance. The cross-coupled neutralization capacitors cancel the collector-base Miller charge of the pair, which would otherwise put about 320 fF on each input. Without them, the Rollett k fell below 1 from 6 GHz up (see the design notes).

## Start-up and modes

![Start-up, ranges, power-down and enable at tt](modes_tt.png)

The modes bench ramps the supply and the reference current from 10 ns to 210 ns with the range pin high, switches to the low range at 1.5 us, powers the block down from 2.5 us to 3.5 us and changes the range back to high while it is down, so it is released in the high range. At 4.6 us the supply ramps down and at 5 us up again with the range pin low, so the block also starts up in the low range (`make plots`). The output common mode settles 50 mV above the input's well within the 300 ns after each ramp at which the start-up figure is taken. The largest collector-emitter voltage of any npn13G2 stays at 1.26 V or below at tt (1.32 V at ss_cold). The load header turns off with the tails and comes on about 100 ns after them, the emitters are held a Vbe below the input in power-down, and the range buffer turns the Re switch on slowly. On the pd edge the outputs still rise for a few ns to about 2.05 V at tt while the header opens, which is where the greatest collector-emitter voltage falls, and on release they dip to about 0.2 V for some 100 ns while the header comes on after the tails. In power-down the block draws the 100 uA of iref, which an NMOS returns to ground, and about 40 uA of emitter bleed at most.

## Operating point

From the modes runs of `signoff run signoff/gainstage.toml`, high range (low range in brackets).

| Corner | Steering current per side | Least tail collector-emitter | Supply current |
|---|---|---|---|
| tt | 3.52 mA (3.64 mA) | 0.495 V | 16.6 mA (16.8 mA) |
| ss_cold | 4.38 mA (4.48 mA) | 0.435 V | 16.5 mA (16.7 mA) |
| ss_hot | 4.39 mA (4.46 mA) | 0.525 V | 16.5 mA (16.6 mA) |
| ff_cold | 2.38 mA (2.52 mA) | 0.472 V | 16.6 mA (16.8 mA) |
| ff_hot | 2.50 mA (2.63 mA) | 0.568 V | 16.6 mA (16.8 mA) |

Each tail sinks 80 times iref, 8.0 mA per side, at every corner, because the reference is one more tail unit at the same current density. The steering current makes up the difference between the tail current and the current that Rc brings from vrc, so it is highest at the slow corners at low supply. The least tail collector-emitter voltage is at ss_cold, where the pair's emitters sit lowest. The kit's model is fitted from 0.4 V there.

## Using the block

Include `cells/gainstage.spice` and instantiate `gainstage inp inn outp outn iref range pd vcc gnd`. The block needs the kit's MOS (hv), HBT, resistor and MIM models at the same corner. The iref pin needs a current source with at least 0.4 V of headroom below vcc at ss_cold, where the pin sits near 2.0 V. The input common mode must stay within 1.40 V plus or minus a few tens of mV: the output follows it 50 mV above, so an input at 1.45 V puts the output above 1.50 V at ff_hot, and below about 1.37 V the tails fall under the 0.4 V from which the kit's HBT model is fitted (doc/crossings.md). The range and pd pins are static. Changing them while the block runs is allowed and is part of the modes bench.
