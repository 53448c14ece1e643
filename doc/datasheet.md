# Gain block datasheet

The gain block is a DC-coupled differential amplifier for IHP SG13G2 that sits between the transimpedance amplifier and the equalizer of a 10 Gb/s optical receiver. It amplifies a 100 ohm differential signal at 1.4 V common mode by 12.6 dB (high range) or 6.4 dB (low range) into a 100 ohm differential load, with both ports matched to 50 ohm per side and no offset trim. A static pin selects the range and another powers the block down. It draws 16.8 mA from 2.5 V and its drawn core takes 12316 um2.

Every figure on this page says where it comes from. "Extracted core" means the whole circuit with the drawn core (gs_core) simulated from signoff's capacitance-only extraction of layout/gs_core.py, and gs_tail and gs_cmfb as schematics with the wire-load estimates of cells/gainstage.spice. "Model" means the real-number model of model/gainstage.sv with the parameters that its bench fitted on the extracted core at the same corner.

## Block diagram

```
   vcc ──┬──────────────── header XMHEAD (off in power-down) ───── vrc
         │                                            Rc ┌┴┐ Rc
   steering PMOS ────────────────────────► outp ◄────────┤ ├──────► outn ◄── steering PMOS
   (gs_cmfb: output CM against input CM + 50 mV)     Rf ┌─┤ ├─┐ Rf
                                   inp ─────────────────┴ Q1 Q2 ┴────────────── inn
                                 300 ohm per side between inp and inn (termination)
                                          Cn: outp to inn, outn to inp (81 fF each)
                                                          e1─Re─e2     Re switch (high range)
                                                          tail1 tail2  80 units per side, from iref
```

Each side is a common-emitter npn13G2 stage of 40 unit devices with shunt-series feedback: Re between the two emitters, Rf from each collector to its own base, and the collector load Rc. The gain and both port impedances are set by the resistor ratios, so they hold over the corners to within 1.4 dB. A cross-coupled MIM from each collector to the opposite base cancels the pair's collector-base Miller charge. The 3.3 V MOS switches of gs_range change Re and Rf together, and a common-mode loop (gs_cmfb) steers current into both collectors so that the output sits 50 mV above the input's common mode.

## Pins

| Pin | Direction | Level | Notes |
|---|---|---|---|
| inp, inn | input | 1.37 V to 1.43 V common mode, DC-coupled | matched to a 50 ohm per side differential source |
| outp, outn | output | 1.44 V to 1.46 V common mode at a 1.4 V input | drives 100 ohm differential with 50 fF per side |
| iref | input | 100 uA sunk by the block | the pin sits at 1.75 V to 1.97 V over the corners, so a source from vcc must work with 0.4 V across it at the low supply |
| range | input | static CMOS level, 0 V or vcc | high selects the high range |
| pd | input | static CMOS level, 0 V or vcc | high powers the block down |
| vcc | supply | 2.375 V to 2.625 V | |
| gnd | supply | 0 V | also the substrate |

## Absolute limits

Every npn13G2 of the block must stay at or below 1.5 V collector to emitter, in use and in power-down, and the modes bench holds the greatest of them all (pair, tails, reference and loop bias) to that bound. The closest approach at the five sign-off corners is 1.316 V at ss_cold, on the pd edge (signoff run, extracted core). Over the crossings of the specification's ranges it is 1.373 V at ss_cold_hv, MOS and HBT slow at -20 C and 2.625 V, also on the pd edge (make crossings, doc/crossings.md). The MOS devices are the kit's 3.3 V devices. No supply above 2.625 V, no input outside the common-mode range below, and no temperature outside -20 C to 85 C has been simulated.

## Operating conditions

| Condition | Range |
|---|---|
| supply | 2.375 V to 2.625 V |
| temperature | -20 C to 85 C |
| source | 50 ohm per side |
| input common mode | 1.37 V to 1.43 V |
| load | 100 ohm differential, 50 fF per side |
| iref | 100 uA |

The output common mode follows the input's about 50 mV above it, so the input common mode sets the output's. Every row of the sp and modes benches holds from 1.37 V to 1.43 V at ss_cold and at ff_hot (`signoff sim signoff/gainstage.toml modes sp --corner ss_cold,ff_hot --at vicm=1.37,1.43`, extracted core): the output common mode is 1.423 V to 1.490 V and the least tail collector-emitter voltage 0.405 V. At 1.45 V the output reaches 1.510 V at ff_hot, over the 1.50 V limit, and at 1.35 V the tails fall to 0.385 V at ss_cold, under the 0.4 V from which the kit's HBT model is fitted (make crossings). The offset and noise benches were run at 1.4 V only.

## Performance

Each row of the specification at tt (2.5 V, 27 C, typical devices) and at its worst corner over the five sign-off corners, from `signoff run signoff/gainstage.toml`, extracted core.

| Row | Limit | tt | Worst corner |
|---|---|---|---|
| Sdd21 at 1 GHz, high range | 11 dB to 14 dB | 12.64 dB | 11.75 dB (ss_hot) |
| Sdd21 at 1 GHz, low range | 5 dB to 8 dB | 6.43 dB | 6.04 dB (ff_hot) |
| -3 dB bandwidth, high range | at least 8 GHz | 10.68 GHz | 8.77 GHz (ss_hot) |
| worst Sdd11, 100 MHz to 5 GHz | at most -10 dB | -15.86 dB (high), -16.55 dB (low) | -11.41 dB (ss_hot, high) |
| worst Sdd22, 100 MHz to 5 GHz | at most -10 dB | -12.21 dB (high), -12.33 dB (low) | -10.12 dB (ss_hot, high) |
| least Rollett k, 100 MHz to 30 GHz | at least 1 | 1.244 (high), 1.189 (low) | 1.093 (ss_cold, low) |
| greatest abs(Delta), 100 MHz to 30 GHz | at most 1 | 0.863 (high), 0.873 (low) | 0.911 (ss_cold, low) |
| noise figure at 1 GHz, high range | at most 7 dB | 2.73 dB | 3.34 dB (ss_hot) |
| offset sigma at the pins, 60 samples, tt | at most 1.5 mV | 0.74 mV (high, 27 C) to 0.99 mV (low, 85 C) | |
| common-mode loop phase margin | at least 60 deg | 79.9 deg (high), 83.2 deg (low) | 79.5 deg (ff_cold, high) |
| supply current, enabled | at most 24 mA | 16.6 mA (high), 16.8 mA (low) | set at tt only |
| output common mode | 1.40 V to 1.50 V | 1.454 V (high), 1.459 V (low) | 1.443 V (ss_hot) to 1.460 V (ff_hot) |
| greatest npn13G2 collector-emitter voltage | at most 1.5 V | 1.259 V | 1.316 V (ss_cold) |
| output common mode after start-up | 1.40 V to 1.50 V | 1.454 V to 1.459 V | 1.443 V (ss_hot) to 1.460 V (ff_hot) |
| transient gain, 1 GHz tone, high range | 11 dB to 14 dB | 12.64 dB | 11.75 dB (ss_hot) |
| model against transistors, S21 at 1 GHz | at most 0.5 dB | 0.006 dB (high), 0.001 dB (low) | 0.007 dB (ss_hot, high) |
| noise figure, stretch | at most 5 dB | 2.73 dB | 3.34 dB (ss_hot) |
| bandwidth, stretch | at least 12 GHz | 10.68 GHz | 8.77 GHz (ss_hot), missed |

**Offset.** The offset row measures the differential voltage across the input pins that nulls the output. A designer who sees the block from its source will want the source's differential voltage instead, which is larger by the Rf and termination currents that the pins send into the 50 ohm source (1 + 50/Rf + 50/300, 1.43 in the low range). From the same signoff run, 60 samples at tt:

| Range, temperature | At the pins | Referred to the source |
|---|---|---|
| low, 27 C | 0.85 mV | 1.21 mV |
| low, 85 C | 0.99 mV | 1.40 mV |
| high, 27 C | 0.74 mV | 0.98 mV |
| high, 85 C | 0.87 mV | 1.15 mV |

Referred to the source, another draw of 60 samples (seed 7) gives 1.51 mV in the low range at 85 C, so that figure is not held with margin (see the design notes).

**Power-down.** With pd high the block draws 0.100 mA at every corner, the 100 uA of iref returned to ground by an NMOS and the emitter bleed (modes bench, signoff run). Both outputs sit at about 1.395 V, pulled to the input's common mode through Rf.

**Area.** The drawn core is 114.5 um by 107.6 um, 12316 um2 (gs_core.area_um2 from `signoff run signoff/core.toml`). gs_tail and gs_cmfb are not drawn yet.

## Frequency response and noise

![Differential S-parameters at tt and ss_hot](sparameters.png)

Sdd21, Sdd11 and Sdd22 in both ranges at tt and at ss_hot, the corner where the gain, the bandwidth and both matches are worst (`make plots`, sp bench, extracted core). The gain is flat to a few GHz and falls 3 dB at 10.7 GHz in the high range at tt and at 8.8 GHz at ss_hot. The match is set by the resistive feedback and the termination at low frequency and degrades above a few GHz with the pair's capacitance. The output match at ss_hot is the tightest row: about 390 fF sits on each output at 5 GHz, of which the neutralization, the steering drains and the specified load take more than half.

![Noise figure against frequency](noise_figure.png)

The noise figure from a 100 ohm source in the high range (`make plots`, noise bench, extracted core). It comes from .noise, with the source and load resistors noiseless so that the figure is the block's own.

## Large signal

The long runs use the model, fitted on the extracted core at each corner, and check it on the transistors at tt.

![Compression at 1 GHz](compression.png)

**Compression** (`make compression`, doc/compression.md, model). The 1 dB compression point of a 1 GHz tone lies at 282 mV peak differential at the source in the high range at tt, with 539 mV peak at the output, and at 539 mV in the low range. Past it the block limits hard at about 0.55 V (high range) and 0.48 V (low range) differential. On the transistors at tt, with the tran bench's peak-to-peak measure on both, the model's gain is within 0.12 dB of theirs at 50 mV and 250 mV. At 800 mV, about three times the compression point, it reads 1.4 dB low in the high range and 0.8 dB low in the low range, so the model holds to about the 1 dB point and understates the swing deep in compression.

![PRBS7 eye](eye.png)

**Eye** (`make eye`, doc/eye.md, model). A PRBS7 pattern at 10 Gb/s with 20 ps edges from the TIA, at the ends of the amplitude range that each gain range serves (20 mV and 200 mV peak differential in the high range, 200 mV and 500 mV in the low range), leaves the eye open to within 0.1 ps of its full width at tt and at ss_hot. Its height at 200 mV in the high range is 807 mV at tt and 723 mV at ss_hot. One pattern of 127 bits on the transistors at tt gives 764 mV in the same case, 5.6 % below the model, within the 10 % tolerance that the check sets. The model holds no noise, so its jitter is deterministic only.

## Start-up and modes

![Start-up, ranges, power-down and enable at tt](modes_tt.png)

The modes bench ramps the supply and the reference current from 10 ns to 210 ns with the range pin high, switches to the low range at 1.5 us, powers the block down from 2.5 us to 3.5 us and changes the range back to high while it is down, so it is released in the high range. At 4.6 us the supply ramps down and at 5 us up again with the range pin low, so the block also starts up in the low range (`make plots`, extracted core). The output common mode settles 50 mV above the input's well within the 300 ns after each ramp at which the start-up figure is taken. The load header turns off with the tails and comes on about 100 ns after them, the emitters are held a Vbe below the input in power-down, and the range buffer turns the Re switch on over about 200 ns. On the pd edge the outputs still rise for a few ns to about 2.05 V at tt while the header opens, which is where the greatest collector-emitter voltage falls, and on release they dip to about 0.2 V for some 100 ns while the header comes on after the tails.

## Operating point

From the modes runs of `signoff run signoff/gainstage.toml`, extracted core, high range (low range in brackets).

| Corner | Steering current per side | Least tail collector-emitter | Supply current |
|---|---|---|---|
| tt | 3.52 mA (3.64 mA) | 0.495 V | 16.6 mA (16.8 mA) |
| ss_cold | 4.38 mA (4.48 mA) | 0.435 V | 16.5 mA (16.7 mA) |
| ss_hot | 4.39 mA (4.46 mA) | 0.525 V | 16.5 mA (16.6 mA) |
| ff_cold | 2.38 mA (2.52 mA) | 0.472 V | 16.6 mA (16.8 mA) |
| ff_hot | 2.50 mA (2.63 mA) | 0.568 V | 16.6 mA (16.8 mA) |

Each tail sinks 80 times iref, 8.0 mA per side, at every corner, because the reference is one more tail unit at the same current density. The steering current makes up the difference between the tail current and the current that Rc brings from vrc, so it is highest at the slow corners at low supply.

## Real-number model

model/gainstage.sv holds `gainstage_model`, a real-number SystemVerilog model for receiver simulations. It runs in Icarus Verilog (`iverilog -g2012`) and Verilator (`--timing`) with no warning, and model/gainstage_tb.sv is its testbench.

| Port | Direction | Type | Meaning |
|---|---|---|---|
| inp, inn | input | real | open-circuit voltages of the 50 ohm-per-side driver, so the input match is part of the gain |
| outp, outn | output | real | pin voltages into the specified load |
| range | input | logic | 1 high range |
| pd | input | logic | 1 powered down |

For each range (HIGH_ and LOW_ parameters) the differential input u = inp - inn + VOS goes through GAIN / (1 + s/(Q w0) + (s/w0)^2) with w0 = 2 pi F0, discretized by the bilinear transform at STEP_PS (1 ps by default). The result y is limited to vd = VLIM tanh(abs(y/VLIM)^n)^(1/n) with n = SHARPNESS, and the outputs are VOCM + CM_SLOPE ((inp + inn)/2 - 1.4 V) plus and minus vd/2. With pd high both outputs sit at VPD. GAIN is negative because the block inverts. VOS is zero by default, and its spread is the offset above referred to the source. The defaults are the fit at tt:

| Parameter | High range | Low range |
|---|---|---|
| GAIN | -2.152 | -1.048 |
| F0 | 16.66 GHz | 23.05 GHz |
| Q | 0.496 | 0.598 |
| VLIM | 0.548 V | 0.482 V |
| SHARPNESS | 2.18 | 2.78 |
| VOCM | 1.454 V | 1.459 V |
| CM_SLOPE | 0.985 | 0.984 |
| VPD | 1.395 V | 1.395 V |

The parameters at any corner come from its bench: `signoff sim signoff/gainstage.toml model --corner ss_hot` writes model_parameters.json into each run folder, and doc/compression.md lists them for the five corners. The model leaves out noise, the droop of the output past its limit, the port impedances beyond the specified source and load, the 200 ns that a range change takes in the circuit and the settling of the common-mode loop.

## Layout

![Drawn core](gs_core.png)

The drawn core (`make layout`, layout/gs_core.py) interleaves the two sides' 40 pair units in eight rows around one centroid inside a ring of dummy units, with Rc on the right, Re and the Re switch below, and the Rf, termination and neutralization column on the left. Each row's collector line takes Rc's current from the right and the steering current from the left, and is tapered for both at 1 mA/um. The extraction that the rows use is capacitance only. On an RC extraction S22 at ss_hot reads -9.68 dB in the high range, and that extraction leaves out the array's row lines (design notes). Every port is labelled on metal in the top cell. It passes DRC and LVS in `signoff run signoff/core.toml`, and the own checks of LU.b and the wide-metal spacing in `make rules`.

## Using the block

Include `cells/gainstage.spice` and instantiate `gainstage inp inn outp outn iref range pd vcc gnd`. The block needs the kit's MOS (hv), HBT, resistor and MIM models at the same corner. The range and pd pins are static, and changing them while the block runs is allowed and is part of the modes bench. The block has no clocked logic.
