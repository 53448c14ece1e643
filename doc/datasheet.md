# Gain block datasheet

The gain block amplifies a 100 ohm differential signal at 1.4 V common mode by 12.5 dB or 6.5 dB, selected by the range pin, into a 100 ohm differential load at 1.45 V common mode. Both ports are matched to 50 ohm per side, and the input is DC-coupled, so the front end sets the input common mode and the block follows it. The summary of every specified figure, at tt and at its worst corner, is in the README. This page gives the curves and the operating point behind them.

All figures here come from the schematic with estimated wire loads. The core is not drawn yet.

## Frequency response

![Differential S-parameters at tt](sparameters_tt.png)

Sdd21, Sdd11 and Sdd22 at tt in both ranges, from the sp bench (`make plots`). The gain is flat to a few GHz and falls 3 dB at 14.5 GHz in the high range. The match is set by the resistive feedback at low frequency and degrades above a few GHz with the pair's capacitance. The cross-coupled neutralization capacitors cancel the collector-base Miller charge of the pair, which would otherwise put about 320 fF on each input. Without them, the Rollett k fell below 1 from 6 GHz up (see the design notes).

## Start-up and modes

![Start-up, ranges, power-down and enable at tt](modes_tt.png)

The modes bench ramps the supply and the reference current from 10 ns to 210 ns, switches from the high to the low range at 1.5 us, powers the block down from 2.5 us to 3.5 us and enables it again (`make plots`). The output common mode settles 50 mV above the input's by about 250 ns. The largest collector-emitter voltage of any npn13G2 stays at 1.25 V or below at tt (1.30 V at ss_cold). Its peaks fall on the pd edges, where the tails stop within a nanosecond while the load header takes 10 ns to 20 ns to open, so the collectors briefly rise toward vcc before the header and the loop pull them back. In power-down the block draws the 100 uA of iref, which an NMOS returns to ground, and leakage.

## Operating point

From the modes runs of `signoff run signoff/gainstage.toml`, high range (low range in brackets).

| Corner | Steering current per side | Least tail collector-emitter | Supply current |
|---|---|---|---|
| tt | 2.57 mA (2.72 mA) | 0.489 V | 16.6 mA (16.8 mA) |
| ss_cold | 3.63 mA (3.75 mA) | 0.429 V | 16.6 mA (16.8 mA) |
| ss_hot | 3.67 mA (3.78 mA) | 0.518 V | 16.6 mA (16.7 mA) |
| ff_cold | 1.20 mA (1.36 mA) | 0.467 V | 16.6 mA (16.9 mA) |
| ff_hot | 1.34 mA (1.50 mA) | 0.561 V | 16.7 mA (16.9 mA) |

Each tail sinks 80 times iref, 8.0 mA per side, at every corner, because the reference is one more tail unit at the same current density. The steering current makes up the difference between the tail current and the current that Rc brings from vrc, so it is highest at the slow corners at low supply. The least tail collector-emitter voltage is at ss_cold, where the pair's emitters sit lowest. The kit's model is fitted from 0.4 V there.

## Using the block

Include `cells/gainstage.spice` and instantiate `gainstage inp inn outp outn iref range pd vcc gnd`. The block needs the kit's MOS (hv), HBT, resistor and MIM models at the same corner. The iref pin needs a current source with at least 0.4 V of headroom below vcc at ss_cold, where the pin sits near 2.0 V. The range and pd pins are static. Changing them while the block runs is allowed and is part of the modes bench.
