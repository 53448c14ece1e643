* Noise figure of the gain block at 1 GHz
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
* The source and load resistors are noiseless, so the output noise is the block's own.
vcm cm 0 {vicm}
vsig sig 0 dc 0 ac 1
esrcp srcp cm sig 0 0.5
esrcn srcn cm sig 0 -0.5
rsrcp srcp inp 50 noisy=0
rsrcn srcn inn 50 noisy=0

* load
rload outp outn 100 noisy=0
cpad1 outp 0 50f
cpad2 outn 0 50f

* A 1 Gohm shunt on every node keeps the soft-start and tracking nodes defined while the
* operating point is found, at about a nanoampere per node.
.option rshunt=1e9

.control
noise v(outp,outn) vsig lin 1 1g 1g
setplot noise1
* F = 1 + input-referred noise over the 100 ohm source's own at 290 K
let source = 4 * 1.380649e-23 * 290 * 100
let figure = 1 + inoise_spectrum^2 / source
let nf_db = 10 * log10(figure)
print nf_db

* noise figure against frequency, for the datasheet
* A one-point run leaves no integrated-noise plot, so this sweep's spectra are noise2.
noise v(outp,outn) vsig dec 10 100meg 20g
setplot noise2
let figure_sweep = 1 + inoise_spectrum^2 / noise1.source
let nf_sweep_db = 10 * log10(figure_sweep)
set wr_singlescale
set wr_vecnames
wrdata noise.txt nf_sweep_db
.endc
.end
