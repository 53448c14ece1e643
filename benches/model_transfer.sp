* DC transfer, output common mode and power-down level of the gain block
.lib cornerMOShv.lib mos_tt
.lib cornerHBT.lib hbt_typ
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.param vdd=2.5
.param high_range=1
.param vicm=1.4
.param powered_down=0
.param cm_step=0
.include ../cells/gainstage.spice

* supply, bias and pins
vcc vcc 0 {vdd}
iref vcc iref 100u
vrange range 0 {high_range*vdd}
vpd pd 0 {powered_down*vdd}
xdut inp inn outp outn iref range pd vcc 0 gainstage

* differential source, 50 ohm per side at 1.4 V
vcm cm 0 {vicm+cm_step}
vsweep sweep 0 0
esrcp srcp cm sweep 0 0.5
esrcn srcn cm sweep 0 -0.5
rsrcp srcp inp 50
rsrcn srcn inn 50

* load
rload outp outn 100
cpad1 outp 0 50f
cpad2 outn 0 50f

* starting guess near the typical operating point, as in the offset bench
.nodeset v(outp)=1.45 v(outn)=1.45 v(inp)=1.4 v(inn)=1.4 v(xdut.e1)=0.6 v(xdut.e2)=0.6
.nodeset v(xdut.vrc)=2.45 v(xdut.ctl)=1.0 v(xdut.xtail.base)=0.89 v(xdut.xtail.tap)=1.3

* A 1 Gohm shunt on every node keeps the soft-start and tracking nodes defined while the
* operating point is found, at about a nanoampere per node.
.option rshunt=1e9

.control
set wr_singlescale
set wr_vecnames

* operating point with no input
op
let vocm_v = (v(outp) + v(outn)) / 2
echo "vocm_v = $&vocm_v"

* transfer, out from zero input to each side so every point starts next to a solved one
dc vsweep 0 1.2 10m
let output = v(outp) - v(outn)
wrdata transfer_positive.txt output
dc vsweep 0 -1.2 -10m
let output = v(outp) - v(outn)
wrdata transfer_negative.txt output

* output common mode against the input's, 30 mV up
alterparam cm_step=30m
reset
op
let vocm_up_v = (v(outp) + v(outn)) / 2
echo "vocm_up_v = $&vocm_up_v"

* powered down
alterparam cm_step=0
alterparam powered_down=1
reset
op
let vpd_v = (v(outp) + v(outn)) / 2
echo "vpd_v = $&vpd_v"
.endc
.end
