* Common-mode loop gain, broken between ctl and gate
.lib cornerMOShv.lib mos_tt
.lib cornerHBT.lib hbt_typ
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.param vdd=2.5
.param high_range=1
.param vicm=1.4
.include ../cells/gs_core.spice
.include ../cells/gs_tail.spice
.include ../cells/gs_cmfb.spice

* supply, bias and pins
vcc vcc 0 {vdd}
iref vcc iref 100u
vrange range 0 {high_range*vdd}
vpd pd 0 0

* the three blocks, wired as in gainstage but for the probe
xcore inp inn outp outn e1 e2 vrc range vcc 0 gs_core
xtail e1 e2 iref ibias track pdlate vcc 0 gs_tail
xcmfb inp inn outp outn vrc ctl gate ibias track pd pdlate vcc 0 gs_cmfb

* Tian probe: voltage injection in series, current injection into the gate side
vinject gate ctl dc 0 ac 1
iinject 0 gate dc 0 ac 0

* source and load
vcm cm 0 {vicm}
rsrcp cm inp 50
rsrcn cm inn 50
rload outp outn 100
cpad1 outp 0 50f
cpad2 outn 0 50f

* A 1 Gohm shunt on every node keeps the soft-start and tracking nodes defined while the
* operating point is found, at about a nanoampere per node.
.option rshunt=1e9

.control
ac dec 20 1k 30g
let voltage_gain = -v(ctl) / v(gate)
alter vinject acmag = 0
alter iinject acmag = 1
ac dec 20 1k 30g
* current returned by the driver over the current into the gate side
let returned = -i(vinject)
let current_gain = -returned / (returned + 1)
let loop = (ac1.voltage_gain * current_gain - 1) / (ac1.voltage_gain + current_gain + 2)
let loop_db = db(loop)
let loop_phase = 180 / pi * cph(loop)
meas ac ugf_hz when loop_db=0
meas ac phase_at_ugf find loop_phase at=ugf_hz
let pm_deg = 180 + phase_at_ugf
let gain_db = loop_db[0]
print pm_deg gain_db
.endc
.end
