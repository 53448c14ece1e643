# Gain block datasheet

The gain block is a DC-coupled differential amplifier for IHP SG13G2 that sits between the transimpedance amplifier and the equalizer of a 10 Gb/s optical receiver. It amplifies a 100 ohm differential signal at 1.4 V common mode by 12.6 dB (high range) or 6.4 dB (low range) into a 100 ohm differential load, with both ports matched to 50 ohm per side and no offset trim. A static pin selects the range and another powers the block down. It draws 18.8 mA from 2.5 V, and its two drawn blocks take 11984 um2 (core) and 11880 um2 (common-mode loop).

Every figure on this page says where it comes from. "Extracted" means the whole circuit with the drawn core (gs_core) and the drawn common-mode loop (gs_cmfb) simulated from signoff's capacitance-only extractions of layout/gs_core.py and layout/gs_cmfb.py, and gs_tail as a schematic with the wire-load estimates between the blocks of cells/gainstage.spice. A figure marked "extracted core" comes from an earlier run in which only the core was drawn. "Model" means the real-number model of model/gainstage.sv with the parameters that its bench fitted on the extracted core at the same corner.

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

Every npn13G2 of the block must stay at or below 1.5 V collector to emitter, in use and in power-down, and the modes bench holds the greatest of them all (pair, tails, reference and loop bias) to that bound. The closest approach at the five sign-off corners, each at 2.375 V and 2.625 V, is 1.240 V enabled (ff_cold at 2.625 V, a supply ramp) and 1.166 V powered down (ss_cold at 2.375 V) (signoff run, extracted). Over the crossings of the specification's ranges it is 1.291 V enabled at fast_slowpass (MOS and HBT fast, passives slow, -20 C, 2.625 V) and 1.166 V powered down at ss_cold_hv (MOS and HBT slow at -20 C and 2.625 V) (make crossings, doc/crossings.md). The MOS devices are the kit's 3.3 V devices. No supply above 2.625 V, no input outside the common-mode range below, and no temperature outside -20 C to 85 C has been simulated.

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

Each row of the specification at tt (2.5 V, 27 C, typical devices) and at its worst corner over the five sign-off corners, from `signoff run signoff/gainstage.toml`, extracted. The rows that sweep the supply run every corner at 2.375 V and at 2.625 V.

| Row | Limit | tt | Worst corner |
|---|---|---|---|
| Sdd21 at 1 GHz, high range | 11 dB to 14 dB | 12.63 dB | 11.74 dB (ss_hot) |
| Sdd21 at 1 GHz, low range | 5 dB to 8 dB | 6.43 dB | 6.04 dB (ff_hot) |
| -3 dB bandwidth, high range | at least 8 GHz | 11.05 GHz | 9.11 GHz (ss_hot) |
| worst Sdd11, 100 MHz to 5 GHz | at most -10 dB | -15.91 dB (high), -16.55 dB (low) | -11.49 dB (ss_hot, high) |
| worst Sdd22, 100 MHz to 5 GHz | at most -10 dB | -12.74 dB (high), -12.88 dB (low) | -10.62 dB (ss_hot, high) |
| least Rollett k, 100 MHz to 30 GHz | at least 1 | 1.217 (high), 1.166 (low) | 1.073 (ss_cold, low) |
| greatest abs(Delta), 100 MHz to 30 GHz | at most 1 | 0.863 (high), 0.873 (low) | 0.913 (ss_cold, low) |
| noise figure at 1 GHz, high range | at most 7 dB | 2.73 dB | 3.35 dB (ss_hot) |
| offset sigma at the pins, 60 samples, tt | at most 1.5 mV | 0.72 mV (high, 27 C) to 0.94 mV (low, 85 C) | |
| common-mode loop phase margin | at least 60 deg | 74.6 deg (high), 79.0 deg (low) | 73.8 deg (ff_cold, high) |
| supply current, enabled | at most 24 mA | 18.6 mA (high), 18.8 mA (low) | set at tt only |
| output common mode | 1.40 V to 1.50 V | 1.452 V (2.375 V), 1.457 V (2.625 V) | 1.444 V (ss_hot, 2.375 V) to 1.464 V (ss_cold, 2.625 V) |
| greatest npn13G2 collector-emitter voltage, enabled | at most 1.5 V | 1.185 V | 1.240 V (ff_cold, 2.625 V) |
| greatest npn13G2 collector-emitter voltage, powered down | at most 1.5 V | 1.058 V | 1.166 V (ss_cold, 2.375 V) |
| output common mode after start-up | 1.40 V to 1.50 V | 1.452 V to 1.458 V | 1.442 V to 1.465 V (ss_cold) |
| transient gain, 1 GHz tone, high range | 11 dB to 14 dB | 12.63 dB | 11.74 dB (ss_hot) |
| model against transistors, S21 at 1 GHz | at most 0.5 dB | 0.006 dB (high), 0.001 dB (low) | 0.007 dB (ss_hot, high) |
| noise figure, stretch | at most 5 dB | 2.73 dB | 3.35 dB (ss_hot) |
| bandwidth, stretch | at least 12 GHz | 11.05 GHz | 9.11 GHz (ss_hot), missed |

**Offset.** The offset row measures the differential voltage across the input pins that nulls the output. A designer who sees the block from its source will want the source's differential voltage instead, which is larger by the Rf and termination currents that the pins send into the 50 ohm source (1 + 50/Rf + 50/300, 1.43 in the low range). 60 samples at tt at the seeds of signoff run, extracted (`signoff sim signoff/gainstage.toml offset --corner tt --at high_range=0,1 --at temp=27,85 --samples 60`):

| Range, temperature | At the pins | Referred to the source |
|---|---|---|
| low, 27 C | 0.81 mV | 1.16 mV |
| low, 85 C | 0.94 mV | 1.34 mV |
| high, 27 C | 0.72 mV | 0.96 mV |
| high, 85 C | 0.85 mV | 1.12 mV |

Referred to the source, another draw of 60 samples (seed 7) gives 1.51 mV in the low range at 85 C, so that figure is not held with margin (see the design notes).

**Power-down.** With pd high the supply gives 0.102 mA to 0.103 mA at every corner, the 100 uA of iref returned to ground by an NMOS and about 2.5 uA of leakage, and the inputs give 20 uA to 39 uA, the bleed that holds the emitters a Vbe below the bases (modes bench, signoff run, extracted). Both outputs sit at about 1.395 V, pulled to the input's common mode through Rf.

**Release and start-up.** On release the tails come up over about 100 ns from a soft start of their reference, a tracking header fed from a replica of the tail current supplies the collectors, so they neither saturate nor rise far above the bases, and the main header comes on over several hundred ns. Over every release and every start-up in both ranges, at every corner at both supplies (modes bench, signoff run, extracted), the pair keeps at least 0.38 V collector to emitter once the tails carry a tenth of their current, the input common mode stays within 77 mV of its settled value, and the output common mode is back at 1.437 V to 1.465 V 300 ns after release. The current between the source and either input stays within 1 mA on release except at ff_cold with 2.625 V (1.03 mA), and reaches 1.81 mA on a start-up that follows a 200 ns supply gap, while the first start-up from a supply that was off stays within 0.94 mA (design notes, power-down and release).

**Area.** The drawn core is 111.4 um by 107.6 um, 11984 um2 (gs_core.area_um2 from `signoff run signoff/core.toml`), and the drawn common-mode loop 87.3 um by 136.1 um, 11880 um2 (gs_cmfb.area_um2 from `signoff run signoff/cmfb.toml`). gs_tail is not drawn yet.

## Frequency response and noise

![Differential S-parameters at tt and ss_hot](sparameters.png)

Sdd21, Sdd11 and Sdd22 in both ranges at tt and at ss_hot, the corner where the gain, the bandwidth and both matches are worst (`make plots`, sp bench, extracted). The gain is flat to a few GHz and falls 3 dB at 11.05 GHz in the high range at tt and at 9.11 GHz at ss_hot. The match is set by the resistive feedback and the termination at low frequency and degrades above a few GHz with the pair's capacitance. The output match at ss_hot is the tightest row: about 316 fF of the block (and the 50 fF of the specified load) sits on each output at 5 GHz, of which the neutralization, the core's wiring, the Rf branch and the steering drains take most (make output-capacitance, doc/notes.md).

![Noise figure against frequency](noise_figure.png)

The noise figure from a 100 ohm source in the high range (`make plots`, noise bench, extracted). It comes from .noise, with the source and load resistors noiseless so that the figure is the block's own.

## Large signal

The long runs use the model, fitted on the extracted core at each corner, and check it on the transistors at tt.

![Compression at 1 GHz](compression.png)

**Compression** (`make compression`, doc/compression.md, model). The 1 dB compression point of a 1 GHz tone lies at 282 mV peak differential at the source in the high range at tt, with 539 mV peak at the output, and at 539 mV in the low range. Past it the block limits hard at about 0.55 V (high range) and 0.48 V (low range) differential. On the transistors at tt, with the tran bench's peak-to-peak measure on both, the model's gain is within 0.12 dB of theirs at 50 mV and 250 mV. At 800 mV, about three times the compression point, it reads 1.4 dB low in the high range and 0.8 dB low in the low range, so the model holds to about the 1 dB point and understates the swing deep in compression.

![PRBS7 eye](eye.png)

**Eye** (`make eye`, doc/eye.md, model). A PRBS7 pattern at 10 Gb/s with 20 ps edges from the TIA, at the ends of the amplitude range that each gain range serves (20 mV and 200 mV peak differential in the high range, 200 mV and 500 mV in the low range), leaves the eye open to within 0.1 ps of its full width at tt and at ss_hot. Its height at 200 mV in the high range is 807 mV at tt and 723 mV at ss_hot. One pattern of 127 bits on the transistors at tt gives 764 mV in the same case, 5.6 % below the model, within the 10 % tolerance that the check sets. The model holds no noise, so its jitter is deterministic only.

## Start-up and modes

![Start-up, ranges, power-down and enable at tt](modes_tt.png)

The modes bench (`make plots`, extracted, tt) ramps the supply and the reference current up with the range pin high, powers the block down and releases it in the high range, changes to the low range, powers down and releases there, changes to the high range, powers down again and changes the range three times while it is down before releasing it in the low range, then ramps the supply down and up in the low range and down and up in the high range. The output common mode settles 50 mV above the input's well within 300 ns of each ramp and each release. Going down, the steering and both load headers turn off before the tails. Coming up, the tails take about 100 ns from their soft start, the tracking header follows them, and the main header comes on over several hundred ns, so the output common mode dips to about 1.2 V at tt for some 100 ns without the pair leaving its active region. The range buffer turns the Re switch on over about 200 ns.

## Operating point

From the modes runs of `signoff run signoff/gainstage.toml`, extracted, high range (low range in brackets), at each corner's own supply. The steering current is read across the 40 ohm degeneration at its nominal value, so it reads up to 10 % high at the wcs resistor corner.

| Corner | Steering current per side | Least tail collector-emitter | Supply current |
|---|---|---|---|
| tt | 3.49 mA (3.62 mA) | 0.496 V | 18.6 mA (18.8 mA) |
| ss_cold | 4.73 mA (4.85 mA) | 0.435 V | 18.5 mA (18.7 mA) |
| ss_hot | 4.78 mA (4.86 mA) | 0.525 V | 18.5 mA (18.6 mA) |
| ff_cold | 2.14 mA (2.27 mA) | 0.472 V | 18.6 mA (18.8 mA) |
| ff_hot | 2.26 mA (2.38 mA) | 0.569 V | 18.6 mA (18.9 mA) |

Each tail sinks 80 times iref, 8.0 mA per side, at every corner, because the reference is one more tail unit at the same current density. The steering current makes up the difference between the tail current and the current that Rc brings from vrc, so it is highest at the slow corners at low supply.

## Real-number model

model/gainstage.sv holds `gainstage_model`, a real-number SystemVerilog model for receiver simulations. It runs in Icarus Verilog (`iverilog -g2012`) and Verilator (`--timing`) with no warning, and model/gainstage_tb.sv is its testbench.

| Port | Direction | Type | Meaning |
|---|---|---|---|
| inp, inn | input | real | open-circuit voltages of the 50 ohm-per-side driver, so the input match is part of the gain |
| outp, outn | output | real | pin voltages into the specified load |
| range | input | logic | 1 high range |
| pd | input | logic | 1 powered down |

For each range (HIGH_ and LOW_ parameters) the differential input u = inp - inn + VOS goes through GAIN / (1 + s/(Q w0) + (s/w0)^2) with w0 = 2 pi F0, discretized by the bilinear transform at STEP_PS (1 ps by default). The result y is limited to vd = VLIM tanh(abs(y/VLIM)^n)^(1/n) with n = SHARPNESS, and the outputs are VOCM + CM_SLOPE ((inp + inn)/2 - 1.4 V) plus and minus vd/2. With pd high both outputs sit at VPD. GAIN is negative because the block inverts. VOS is zero by default, and its spread is the offset above referred to the source. The defaults are the fit at tt with the drawn core alone. With the loop drawn as well the tt fit moves F0 to 17.23 GHz (high) and 23.56 GHz (low) and Q to 0.619 (low), and the rest by less than 0.005 (model bench, signoff run):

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

![Drawn common-mode loop](gs_cmfb.png)

The drawn loop (`make layout`, layout/gs_cmfb.py, 87.3 um by 136.1 um) has its output pins on the lower edge, which faces the core. The two sides' steering units form a cross-coupled quad with a dummy at each end, each drain rising straight to a TopMetal1 bus over its block, so each output carries 14.6 fF of wiring and 0.86 fF to the other. Above them sit the interleaved degeneration units, the power-down logic, bias and ABBA amplifier rows, and the headers in long fingers, with the tracking header's replica in the same well on the same pitch. The sense resistors and the compensation MIM sit at the lower left. The loop passes DRC and LVS in `signoff run signoff/cmfb.toml`.

## Using the block

Include `cells/gainstage.spice` and instantiate `gainstage inp inn outp outn iref range pd vcc gnd`. The block needs the kit's MOS (hv), HBT, resistor and MIM models at the same corner. The range and pd pins are static, and changing them while the block runs is allowed and is part of the modes bench. The block has no clocked logic.
