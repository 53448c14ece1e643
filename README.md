# howmatch_gainstage

A DC-coupled differential gain block for IHP SG13G2, matched to 50 ohm per side at both ports, with two switched gain ranges (12.5 dB and 6.5 dB at 1 GHz). It sits between the transimpedance front end and the equalizer of a 10 Gb/s optical receiver. The core is an npn13G2 pair with shunt-series feedback: Re between the emitters, Rf from each collector to its own base, resistor loads, a 300 ohm termination per side between the inputs, and a cross-coupled capacitor from each collector to the opposite base that cancels the pair's Miller charge. A per-side HBT mirror sets each emitter current, a common-mode loop steers current into the collectors to hold the output 50 mV above the input common mode, and 3.3 V MOS switches change Re and Rf together for the two ranges. Power-down turns the steering and both load headers off before the tails. On release a soft start brings the tails up over about 100 ns, while a tracking header whose gate follows a replica of the tail current feeds the collectors until the main header comes on.

The circuit is hand-written SPICE on the kit's devices, one block a file under `cells/`. The core (gs_core, 111.4 um by 107.6 um, 11984 um2) and the common-mode loop (gs_cmfb, 87.3 um by 136.1 um, 11880 um2) are drawn by `layout/gs_core.py` and `layout/gs_cmfb.py` from the kit's PCells, and every row of the whole circuit simulates their extractions. The tails are not drawn yet. A real-number SystemVerilog model (`model/gainstage.sv`) takes its parameters from the circuit at each corner and runs the long records. The block has no clocked logic, because the range and pd pins are static and buffered by 3.3 V inverters inside the analog cells, so there is no logic bench, reset test or OpenROAD flow.

## Block diagram

```
   vcc ──┬──────────────── header XMHEAD (off in power-down) ───── vrc
         │                                            Rc ┌┴┐ Rc
   steering PMOS ────────────────────────► outp ◄────────┤ ├──────► outn ◄── steering PMOS
   (gs_cmfb: output CM against input CM + 50 mV)     Rf ┌─┤ ├─┐ Rf
                                   inp ─────────────────┴ Q1 Q2 ┴────────────── inn
                                          Cn: outp to inn, outn to inp (81 fF each)
                                                          e1─Re─e2     Re switch (high range)
                                                          tail1 tail2  80 units per side, from iref
```

| Cell | Holds | Ports |
|---|---|---|
| gs_pair | Q1 and Q2 (40 npn13G2 Nx=1 each), Rc, Re, Rf and its switched branch, input termination, neutralization capacitors | inp inn outp outn e1 e2 rfp rfn rfq rfr vrc gnd |
| gs_range | Re switch, Rf switches, gate buffer from the range pin | e1 e2 rfq rfr rfp rfn range vcc gnd |
| gs_core | gs_pair and gs_range, the drawn core | inp inn outp outn e1 e2 vrc range vcc gnd |
| gs_tail | reference with its soft start, NMOS beta helper, the two tails (80 units each), twenty units that load the tracking header's replica, bias for the loop, power-down | e1 e2 iref ibias track pd vcc gnd |
| gs_cmfb | sense resistors, offset sink, error amplifier, steering sources, load headers and the tracking header's replica, the power-down sequence | inp inn outp outn vrc ctl gate ibias track pd pdlate vcc gnd |
| gainstage | the top level, which joins ctl to gate and takes the tails' power-down (pdlate) from gs_cmfb | inp inn outp outn iref range pd vcc gnd |

## Ports

| Port | Direction | Description |
|---|---|---|
| inp, inn | input | 100 ohm differential source at 1.4 V common mode, DC-coupled |
| outp, outn | output | into 100 ohm differential with 50 fF per side, common mode 1.45 V |
| iref | input | 100 uA, sunk by the block from a source at vcc (the pin sits at 1.75 V to 1.97 V) |
| range | input | static CMOS level, high selects the high range |
| pd | input | static CMOS level, high powers the block down |
| vcc, gnd | supply | 2.375 V to 2.625 V, -20 C to 85 C |

## Results

Each row of the specification at the typical corner (tt: 2.5 V, 27 C, typical devices) and its worst case over the five sign-off corners, from `signoff run signoff/gainstage.toml` (the run that `make check` makes, here on a clean clone). Every figure comes from the whole circuit with the drawn core and the drawn common-mode loop simulated from their capacitance-only extractions, and gs_tail as a schematic with the wire-load estimates between the blocks. signoff's own table labels these rows "met on the schematic", while the netlists it simulated (build/signoff/gainstage/netlists) hold gs_core and gs_cmfb as extracted by Magic. The rows that sweep the supply run every corner at 2.375 V and at 2.625 V. The two drawn blocks pass DRC and LVS alone, in `signoff run signoff/core.toml` (the core's high-range S21, 11.74 dB to 13.15 dB) and `signoff run signoff/cmfb.toml` (the loop's steering current with the gates at ground, 5.85 mA to 7.34 mA). The core is 111.4 um by 107.6 um (11984 um2) and the loop 87.3 um by 136.1 um (11880 um2). The model's row compares the model, fitted by its bench on the same netlists at the same corner, with the transistors' Sdd21.

| Row | Limit | tt | Worst over corners | Where |
|---|---|---|---|---|
| S21 at 1 GHz, high range | 11 to 14 dB | 12.63 dB | 11.74 dB | ss_hot |
| S21 at 1 GHz, low range | 5 to 8 dB | 6.43 dB | 6.04 dB | ff_hot |
| -3 dB bandwidth, high range | at least 8 GHz | 11.05 GHz | 9.11 GHz | ss_hot |
| worst S11, 100 MHz to 5 GHz, both ranges | at most -10 dB | -15.91 (high) and -16.55 dB (low) | -11.49 dB | ss_hot, high range |
| worst S22, 100 MHz to 5 GHz, both ranges | at most -10 dB | -12.74 (high) and -12.88 dB (low) | -10.62 dB | ss_hot, high range |
| least Rollett k, 100 MHz to 30 GHz, both ranges | at least 1 | 1.217 (high) and 1.166 (low) | 1.073 | ss_cold, low range |
| greatest abs(Delta), 100 MHz to 30 GHz, both ranges | at most 1 | 0.863 (high) and 0.873 (low) | 0.913 | ss_cold, low range |
| noise figure at 1 GHz, high range | at most 7 dB | 2.73 dB | 3.35 dB | ss_hot |
| input offset sigma at the pins, no trim, 60 samples | at most 1.5 mV | 0.72 to 0.94 mV (both ranges, 27 C and 85 C) | tt only | low range, 85 C |
| common-mode loop phase margin, both ranges | at least 60 deg | 74.6 (high) and 79.0 deg (low) | 73.8 deg | ff_cold, high range |
| supply current, each range | at most 24 mA | 18.58 (high) and 18.78 mA (low) | | set at tt only |
| output common mode, each range, 2.375 V and 2.625 V | 1.40 V to 1.50 V | 1.452 V and 1.457 V | 1.444 V to 1.464 V | ss_hot 2.375 V, ss_cold 2.625 V |
| greatest npn13G2 collector-emitter, enabled, 2.375 V and 2.625 V | at most 1.5 V | 1.055 V and 1.185 V | 1.240 V | ff_cold 2.625 V |
| greatest npn13G2 collector-emitter, powered down, 2.375 V and 2.625 V | at most 1.5 V | 1.055 V and 1.058 V | 1.166 V | ss_cold 2.375 V |
| output common mode 300 ns after each start-up, 2.375 V and 2.625 V | 1.40 V to 1.50 V | 1.452 V and 1.458 V | 1.442 V to 1.465 V | ss_cold |
| transient gain, 1 GHz tone, high range | 11 to 14 dB | 12.63 dB | 11.74 dB | ss_hot |
| model against transistors, S21 at 1 GHz, both ranges | at most 0.5 dB | 0.006 (high) and 0.001 dB (low) | 0.007 dB | ss_hot, high range |
| noise figure, stretch | at most 5 dB | 2.73 dB | 3.35 dB | ss_hot |
| bandwidth, stretch | at least 12 GHz | 11.05 GHz | 9.11 GHz (missed) | ss_hot |

The block also holds rows of the project's own on every release from power-down and every start-up from a supply ramp, in both ranges, at both supplies: the pair's least collector-emitter voltage once the tails carry a tenth of their current is at least 0.38 V (ss_hot, 2.375 V) against 0.3 V, the input common mode stays within 77 mV of its settled value against 100 mV, and the output common mode is 1.437 V to 1.465 V 300 ns after each release. The current between the source and either input, held to 1 mA, reaches 1.81 mA on the start-ups that follow the bench's 200 ns supply gap at ff_cold with 2.625 V and 1.03 mA on release there, and stays open in `signoff/pending` (design notes, power-down and release). In power-down the supply gives 0.102 mA to 0.103 mA (iref returned to ground) and the inputs 20 uA to 39 uA (the emitter bleed).

The offset is simulated at tt only, at 27 C and 85 C in both ranges, as the specification sets it. Referred to the source's voltage instead of the pins it is 0.96 mV to 1.34 mV (low range, 85 C, the largest) at signoff run's seeds, and a draw at seed 7 on the drawn core alone reached 1.51 mV, which stays open in `signoff/pending`. Also open in `signoff/pending`: the margins of S11 and S22 against the aim of -11.5 dB, the Rollett k at the crossing fast_slowpass, the output common mode with the input at 1.45 V, and the stretch bandwidth (see the design notes). The datasheet (`doc/datasheet.md`) gives the curves, the large-signal records of the model and the model's ports and parameters.

## Commands

The main job simulates the whole circuit at tt, every bench, and prints its table of results:

    make typical

The tests run pytest, draw the core and run the own rule checks on it, then `signoff run` on each configuration in `signoff/`, then print the open items:

    make check

`make bench BENCH=sp CORNER=ss_hot` runs one bench at one corner while designing, `make design` prints the design calculator's sizing and its corner sweep, and `make plots` redraws the datasheet's plots (after `make compression` and `make eye`, whose records it draws). `make layout` draws the core and the loop into build/gds/gs_core.gds and build/gds/gs_cmfb.gds (the core's script prints its current-density table), `make rules` checks both for LU.b and the wide-metal spacing, `make layout-png` redraws doc/gs_core.png and doc/gs_cmfb.png and `make couplings` prints the extracted capacitance of the core's ports.

Longer runs stay outside CI, and their results are recorded in doc/: `make crossings` (every bench at the crossings of the specification's ranges, doc/crossings.md, two simulations at once unless CROSSINGS_JOBS says otherwise), `make cmkick` (the common-mode kick at every corner), `make offset-groups` (the offset budget by device group), `make input-capacitance` and `make output-capacitance` (the input's and the output's capacitance by device group), `make rc-compare` (the sp bench at tt on the capacitance-only and on an RC extraction), `make compression` (the model's 1 dB compression at tt and the gain extremes, checked on the transistors at three amplitudes, doc/compression.md) and `make eye` (the model's PRBS7 eyes at 10 Gb/s, one pattern checked on the transistors, doc/eye.md).

## Sign-off

The project needs the `signoff` command, which is installed on the design machines and is not a package of this repository. It runs the benches under `benches/` at the corners and with the mismatch samples of the specification's locked limits, and holds each figure to them. signoff/gainstage.toml holds every row of the whole circuit, and signoff/core.toml holds the drawn core alone (DRC, LVS, extraction and the high-range S21 with the extracted core). The last line of each run is the verdict, and only `SIGNOFF PASS` is signed off. Items that are unmet or not built yet stand in `signoff/pending`, and a run whose failures are all listed there ends in `SIGNOFF OPEN`. Besides signoff the flow uses ngspice, Icarus Verilog and Verilator (for the model and its tests), KLayout's Python module and the IHP SG13G2 kit under `$PDK_ROOT`, and Python 3 with NumPy, SciPy and pytest (matplotlib for the plots only).

## Repository

| Path | Contents |
|---|---|
| cells/ | the SPICE cells, and `arrays.py`, which types out the unit arrays (`make arrays`) |
| layout/gs_core.py, layout/gs_cmfb.py | the drawn core and common-mode loop, from the kit's PCells, with the plain helpers that both use in layout/common.py |
| benches/ | the sign-off benches, and `blocks/` with each block's own bring-up benches |
| tools/design.py | the design calculator, which sizes Re, Rf and the neutralization from a kit operating point of the pair |
| tools/sparam.py | turns the S-parameter bench's four single-ended ports into the differential figures |
| tools/vce_probes.py | writes the modes bench's list of every npn13G2 (`make probes`) |
| tools/rules.py | the own checks of LU.b and the wide-metal spacing on a GDS |
| tools/crossings.py, tools/cmkick.py | the crossing runs and the common-mode kick runs, and their generated tables |
| tools/offset_groups.py, tools/cin_groups.py, tools/cout_groups.py, tools/couplings.py, tools/rc_compare.py | the offset budget, the input and output capacitance by group, the extracted couplings and the RC comparison |
| tools/layout_png.py, tools/plots.py | the picture of the drawn core and the datasheet's plots |
| model/ | the real-number model (gainstage.sv) and its testbench |
| tools/model_bench.py, tools/model_fit.py | the model's command bench (block runs at the corner, fit, 1 GHz comparison) and its fitter |
| tools/model_runs.py | the compression and eye records, and the PRBS7 bench's pattern (benches/prbs.sp) |
| signoff/ | the sign-off configurations (gainstage.toml for every row of the whole circuit, core.toml and cmfb.toml for the drawn blocks alone), the locked limits, the loop's own limits and the open items |
| tests/ | pytest tests, their inputs in `tests/cases/`, and the planted faults in `tests/faults/` |
| doc/ | the datasheet, the design review table and the design notes |
