* Ring-down of the output common mode after a kick into both output pins
.lib cornerMOShv.lib mos_tt
.lib cornerHBT.lib hbt_typ
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.param vdd=2.5
.param high_range=1
.param vicm=1.4
.include ../cells/gainstage.spice

* supply, bias and pins
vcc vcc 0 {vdd}
iref vcc iref 100u
vrange range 0 {high_range*vdd}
vpd pd 0 0
xdut inp inn outp outn iref range pd vcc 0 gainstage

* source at 1.4 V through 50 ohm per side
vcm cm 0 {vicm}
rsrcp cm inp 50
rsrcn cm inn 50

* load, 1 nH in each lead
lleadp outp loadp 1n
lleadn outn loadn 1n
rload loadp loadn 100
cpad1 loadp 0 50f
cpad2 loadn 0 50f

* kick at 2 ns
* We push equal current pulses into both output pins because they drive the output common mode
* directly with content to about 40 GHz, where a source step would reach it only through the pair.
ikickp 0 outp pulse(0 0.5m 2n 5p 5p 20p 1)
ikickn 0 outn pulse(0 0.5m 2n 5p 5p 20p 1)

* Trapezoidal integration, since gear's numerical damping at a 1 ps step would take a
* ring at 30 GHz down to about a quarter over the 5 ns of one half of the window.
* A tight reltol, since the late peak is a few tenths of a millivolt on a 1.45 V node,
* which reltol=1e-4 resolves only to about 0.15 mV.
* KLU, since the default sparse solver took 30 times as long to factor at ss_hot in the
* low range (22 minutes for the run) and gave the same waveform.
* A 1 Gohm shunt on every node keeps the soft-start and tracking nodes defined while the
* operating point is found, at about a nanoampere per node.
.option method=trap reltol=1e-6 klu rshunt=1e9

.control
save outp outn
tran 1p 12n 0 1p
let vocm = (v(outp) + v(outn)) / 2
meas tran settled avg vocm from=1.5n to=2n
let deviation = abs(vocm - settled)

* halves of the window from 2 ns to 12 ns
meas tran first_half max deviation from=2n to=7n
meas tran second_half max deviation from=7n to=12n
let peak_mv = first_half * 1000
let ringdown = second_half / first_half
print peak_mv ringdown
.endc
.end
