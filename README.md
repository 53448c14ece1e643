# howmatch_gainstage

A DC-coupled differential gain block for IHP SG13G2, matched to 50 ohm per side at both ports, with two switched gain ranges (12.5 dB and 6.5 dB at 1 GHz). It sits between the transimpedance front end and the equalizer of a 10 Gb/s optical receiver. The core is an npn13G2 pair with shunt-series feedback: Re between the emitters, Rf from each collector to its own base, resistor loads, and a cross-coupled capacitor from each collector to the opposite base that cancels the pair's Miller charge. A per-side HBT mirror sets each emitter current, a common-mode loop steers current into the collectors to hold the output 50 mV above the input common mode, and 3.3 V MOS switches change Re and Rf together for the two ranges.

The circuit is hand-written SPICE on the kit's devices, one block a file under `cells/`. It is schematic only so far: the drawn core and the real-number model are not built yet (see `signoff/pending`).

## Block diagram

```
   vcc ──┬──────────────── header XMHEAD (off in power-down) ───── vrc
         │                                            Rc ┌┴┐ Rc
   steering PMOS ────────────────────────► outp ◄────────┤ ├──────► outn ◄── steering PMOS
   (gs_cmfb: output CM against input CM + 50 mV)     Rf ┌─┤ ├─┐ Rf
                                   inp ─────────────────┴ Q1 Q2 ┴────────────── inn
                                          Cn: outp to inn, outn to inp (60 fF each)
                                                          e1─Re─e2     Re switch (high range)
                                                          tail1 tail2  80 units per side, from iref
```

| Cell | Holds | Ports |
|---|---|---|
| gs_pair | Q1 and Q2 (32 npn13G2 Nx=1 each), Rc, Re, Rf and its switched segment, neutralization capacitors | inp inn outp outn e1 e2 rfp rfn vrc gnd |
| gs_range | Re switch, Rf switches, gate buffer from the range pin | e1 e2 inp inn rfp rfn range vcc gnd |
| gs_core | gs_pair and gs_range, the part that will be drawn | inp inn outp outn e1 e2 vrc range vcc gnd |
| gs_tail | reference, NMOS beta helper, the two tails (80 units each), bias for the loop, power-down | e1 e2 iref ibias pd vcc gnd |
| gs_cmfb | sense resistors, offset sink, error amplifier, steering sources, load header | inp inn outp outn vrc ctl gate ibias pd vcc gnd |
| gainstage | the top level, which joins ctl to gate | inp inn outp outn iref range pd vcc gnd |

## Ports

| Port | Direction | Description |
|---|---|---|
| inp, inn | input | 100 ohm differential source at 1.4 V common mode, DC-coupled |
| outp, outn | output | into 100 ohm differential with 50 fF per side, common mode 1.45 V |
| iref | input | 100 uA, sunk by the block from a source at vcc (the pin sits at 1.6 V to 2.0 V) |
| range | input | static CMOS level, high selects the high range |
| pd | input | static CMOS level, high powers the block down |
| vcc, gnd | supply | 2.375 V to 2.625 V, -20 C to 85 C |

## Results

Each row of the specification at the typical corner (tt: 2.5 V, 27 C, typical devices) from `make typical`, and its worst case over the five sign-off corners from `signoff run signoff/gainstage.toml`. Every figure comes from the schematic, with estimated wire loads, because the core is not drawn yet. The specification asks for the S-parameter and noise rows on the extracted core, so those rows are not signed off until the layout exists.

| Row | Limit | tt | Worst over corners | Where |
|---|---|---|---|---|
| S21 at 1 GHz, high range | 11 to 14 dB | 12.63 dB | 11.79 dB | ss_hot |
| S21 at 1 GHz, low range | 5 to 8 dB | 6.47 dB | 6.09 dB | ff_hot |
| -3 dB bandwidth, high range | at least 8 GHz | 14.5 GHz | 11.6 GHz | ss_hot |
| worst S11, 100 MHz to 5 GHz, both ranges | at most -10 dB | -12.8 dB | -10.5 dB | ss_hot, low range |
| worst S22, 100 MHz to 5 GHz, both ranges | at most -10 dB | -15.2 dB | -12.6 dB | ff_cold, high range |
| least Rollett k, 100 MHz to 30 GHz | above 1 | 1.17 | 1.15 | ff_cold, high range |
| greatest abs(Delta), 100 MHz to 30 GHz | below 1 | 0.68 | 0.73 | ss_hot, high range |
| noise figure at 1 GHz, high range | at most 7 dB | 2.19 dB | 2.81 dB | ss_hot |
| input offset sigma, no trim, 30 samples | at most 1.5 mV | 1.32 mV (low range, 85 C) | tt only | |
| common-mode loop phase margin | at least 60 deg | 69.0 deg | 68.6 deg | ss_cold, high range |
| supply current | at most 24 mA | 16.8 mA | tt only | |
| output common mode, each range | 1.40 V to 1.50 V | 1.457 V to 1.463 V | 1.451 V to 1.465 V | ss_hot, ff_hot |
| greatest npn13G2 collector-emitter, enabled | at most 1.5 V | 1.25 V | 1.30 V | ss_cold |
| greatest npn13G2 collector-emitter, powered down | at most 1.5 V | 1.25 V | 1.30 V | ss_cold |
| output common mode after start-up | 1.40 V to 1.50 V | 1.457 V | 1.451 V to 1.459 V | ss_hot, ff_hot |
| transient gain, 1 GHz tone, high range | 11 to 14 dB | 12.62 dB | 11.79 dB | ss_hot |
| model against transistors, S21 at 1 GHz | within 0.5 dB | not built | | |
| noise figure, stretch | at most 5 dB | 2.19 dB | 2.81 dB | ss_hot |
| bandwidth, stretch | at least 12 GHz | 14.5 GHz | 11.6 GHz (missed) | ss_hot |

The offset is simulated at tt only, at 27 C and 85 C in both ranges, as the specification sets it. Curves of the S-parameters and of the modes run are in `doc/datasheet.md`.

## Commands

The main job simulates the whole circuit at tt, every bench, and prints its table of results:

    make typical

The tests run pytest, then `signoff run` on each configuration in `signoff/`, then print the open items:

    make check

`make bench BENCH=sp CORNER=ss_hot` runs one bench at one corner while designing, `make design` prints the design calculator's sizing and its corner sweep, and `make plots` redraws the datasheet's plots.

## Sign-off

The project needs the `signoff` command, which is installed on the design machines and is not a package of this repository. It runs the benches under `benches/` at the corners and with the mismatch samples of the specification's locked limits, and holds each figure to them. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. Today it ends in `SIGNOFF OPEN`, because the items in `signoff/pending` are not built yet. Besides signoff the flow uses ngspice and the IHP SG13G2 kit under `$PDK_ROOT`, and Python 3 with NumPy and pytest (matplotlib for the plots only).

## Repository

| Path | Contents |
|---|---|
| cells/ | the SPICE cells, and `arrays.py`, which types out the unit arrays (`make arrays`) |
| benches/ | the sign-off benches, and `blocks/` with each block's own bring-up benches |
| tools/design.py | the design calculator, which sizes Re, Rf and the neutralization from a kit operating point of the pair |
| tools/sparam.py | turns the S-parameter bench's four single-ended ports into the differential figures |
| tools/vce_probes.py | writes the modes bench's list of every npn13G2 (`make probes`) |
| signoff/ | the sign-off configuration, the locked limits and the open items |
| tests/ | pytest tests, their inputs in `tests/cases/`, and the planted faults in `tests/faults/` |
| doc/ | the datasheet, the design review table and the design notes |
