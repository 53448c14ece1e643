* Input-referred offset of the gain block
.lib cornerMOShv.lib mos_tt
.lib cornerHBT.lib hbt_typ
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.param vdd=2.5
.param high_range=1
.include ../cells/gainstage.spice

* supply, bias and pins
vcc vcc 0 {vdd}
iref vcc iref 100u
vrange range 0 {high_range*vdd}
vpd pd 0 0
xdut inp inn outp outn iref range pd vcc 0 gainstage

* differential source, 50 ohm per side at 1.4 V
vcm cm 0 1.4
vdiff diff 0 0
esrcp srcp cm diff 0 0.5
esrcn srcn cm diff 0 -0.5
rsrcp srcp inp 50
rsrcn srcn inn 50

* load
rload outp outn 100
cpad1 outp 0 50f
cpad2 outn 0 50f

.control
dc vdiff -20m 20m 0.1m
let output = v(outp) - v(outn)
let input = v(inp) - v(inn)
* offset: the input-pin voltage that nulls the output
meas dc nulled find input when output=0
let offset_mv = nulled * 1000
print offset_mv
.endc
.end
