* Gain of the whole circuit for a 1 GHz tone, high range
.lib cornerMOShv.lib mos_tt
.lib cornerHBT.lib hbt_typ
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.param vdd=2.5
.param high_range=1
.param vicm=1.4
.param amplitude=10m
.include ../cells/gainstage.spice

* supply, bias and pins
vcc vcc 0 {vdd}
iref vcc iref 100u
vrange range 0 {high_range*vdd}
vpd pd 0 0
xdut inp inn outp outn iref range pd vcc 0 gainstage

* tone of 10 mV peak differential by default, from 50 ohm per side at 1.4 V
vcm cm 0 {vicm}
vtone tone 0 dc 0 sin(0 {amplitude} 1g 1n)
esrcp srcp cm tone 0 0.5
esrcn srcn cm tone 0 -0.5
rsrcp srcp inp 50
rsrcn srcn inn 50

* load
rload outp outn 100
cpad1 outp 0 50f
cpad2 outn 0 50f

* A 1 Gohm shunt on every node keeps the soft-start and tracking nodes defined while the
* operating point is found, at about a nanoampere per node.
* KLU, since the default sparse solver can order the matrix at ss_hot with many times the
* fill-in (the run there went past 17 minutes, against about 100 s with KLU), and gave the
* same gain at tt.
.option method=gear reltol=1e-4 rshunt=1e9 klu
.tran 2p 12n 0 2p

* transducer gain over the last five periods, 2 Vout / Vsource as for S21
.meas tran tone_pp pp v(tone) from=7n to=12n
.meas tran out_pp pp par('v(outp)-v(outn)') from=7n to=12n
.meas tran gain_db param='20*log10(2*out_pp/tone_pp)'
.end
