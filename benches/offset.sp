* Input-referred offset of the gain block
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

* differential source, 50 ohm per side at 1.4 V
vcm cm 0 {vicm}
* The sweep starts at zero input and folds there and back: 0 to 20 mV, then down to
* -20 mV. A sweep that starts at -20 mV left some draws in a state that no homotopy of
* ngspice reached.
vsweep sweep 0 0
bdiff diff 0 v = v(sweep) < 0.02 ? v(sweep) : 0.04 - v(sweep)
esrcp srcp cm diff 0 0.5
esrcn srcn cm diff 0 -0.5
rsrcp srcp inp 50
rsrcn srcn inn 50

* load
rload outp outn 100
cpad1 outp 0 50f
cpad2 outn 0 50f

* starting guess near the typical operating point
* Some mismatch draws found no operating point from ngspice's own start, by gmin or
* source stepping, while the same draws converge in a second from here.
.nodeset v(outp)=1.45 v(outn)=1.45 v(inp)=1.4 v(inn)=1.4 v(xdut.e1)=0.6 v(xdut.e2)=0.6
.nodeset v(xdut.vrc)=2.45 v(xdut.ctl)=1.0 v(xdut.xtail.base)=0.89 v(xdut.xtail.tap)=1.3
.nodeset v(xdut.xtail.soft)=0 v(xdut.pdlate)=0 v(xdut.xcmfb.hdoff)=0 v(xdut.xcmfb.trackg)=1.0 v(xdut.track)=0.9
.nodeset v(xdut.xtail.trkc)=0.6 v(xdut.xcmfb.nbias)=0.9 v(iref)=1.81 v(xdut.xtail.refc)=0.74 v(xdut.ibias)=1.59

* The soft-start node is held by a 7 uA pull-down alone, and where Newton's steps took it
* high, XMsoft starved the reference and some draws found no operating point in minutes.
* A 1 Gohm shunt on every node keeps it defined, at about a nanoampere per node, and the
* guesses above for the power-down, soft-start and tracking nodes took the last such draw
* (seed 22, high range, 27 C, with the drawn loop) from no operating point to 14 s.
.option rshunt=1e9

.control
dc vsweep 0 60m 0.1m
let output = v(outp) - v(outn)
let input = v(inp) - v(inn)

* offset at the pins, and referred to the source's differential voltage
meas dc nulled find input when output=0
meas dc source_null find v(diff) when output=0
let offset_mv = nulled * 1000
let offset_source_mv = source_null * 1000
print offset_mv offset_source_mv
.endc
.end
