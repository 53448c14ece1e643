* gs_cmfb loop gain on a stand-in plant
.lib cornerMOShv.lib mos_tt
.lib cornerHBT.lib hbt_typ
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.param vdd=2.5
.param vicm=1.4
.include ../../cells/gs_cmfb.spice

* stand-in pair with source and load
.subckt standin inp inn outp outn vrc
vsourcep sourcep 0 {vicm}
vsourcen sourcen 0 {vicm}
rsourcep sourcep inp 50
rsourcen sourcen inn 50
xrfp outp inp 0 rppd w=2u l=2.045u
xrfn outn inn 0 rppd w=2u l=2.045u
xrcp vrc outp 0 rppd w=6u l=3.889u
xrcn vrc outn 0 rppd w=6u l=3.889u
isinkp outp 0 8m
isinkn outn 0 8m
rload outp outn 100
cloadp outp 0 50f
cloadn outn 0 50f
.ends standin

vsupply vcc 0 {vdd}
vpd pd 0 0

* loop broken between ctl and gate
* Two copies take the voltage and the current injection in one run. Both loops stay
* closed at DC through the injection sources.
xplantv inpv innv outpv outnv vrcv standin
ibiasv ibiasv 0 50u
itrackv trackv 0 1m
xcmfbv inpv innv outpv outnv vrcv ctlv gatev ibiasv trackv pd pdlatev vcc 0 gs_cmfb
vinjectv gatev ctlv dc 0 ac 1

xplanti inpi inni outpi outni vrci standin
ibiasi ibiasi 0 50u
itracki tracki 0 1m
xcmfbi inpi inni outpi outni vrci ctli gatei ibiasi tracki pd pdlatei vcc 0 gs_cmfb
vsensei gatei ctli dc 0
iinjecti 0 gatei dc 0 ac 1

.control
op
let vgate = v(gatev)
echo vgate_v = $&vgate
ac dec 40 1e3 30e9

* Tian's combination of the two return ratios
let tv = -v(ctlv) / v(gatev)
let ti = i(vsensei) / (1 - i(vsensei))
let t = (tv * ti - 1) / (tv + ti + 2)
let tdb = db(t)
let tphase = 180 / pi * cph(t)
meas ac gain_db find tdb at=1e3
meas ac ugf_hz when tdb=0
meas ac phase_at_ugf find tphase when tdb=0
let pm = 180 + phase_at_ugf
echo pm_deg = $&pm
.endc
.end
