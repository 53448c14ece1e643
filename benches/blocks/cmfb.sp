* gs_cmfb on a stand-in plant
.lib cornerMOShv.lib mos_tt
.lib cornerHBT.lib hbt_typ
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.param vdd=2.5
.param vicm=1.4
.include ../../cells/gs_cmfb.spice

* stand-in pair with source and load
* The 8 mA sinks follow the voltage on sinkset, so one source sweeps both sides.
.subckt standin inp inn outp outn vrc sinkset
vsourcep sourcep 0 {vicm}
vsourcen sourcen 0 {vicm}
rsourcep sourcep inp 50
rsourcen sourcen inn 50
xrfp outp inp 0 rppd w=2u l=2.045u
xrfn outn inn 0 rppd w=2u l=2.045u
xrcp vrc outp 0 rppd w=6u l=3.889u
xrcn vrc outn 0 rppd w=6u l=3.889u
bsinkp outp 0 i = v(sinkset)
bsinkn outn 0 i = v(sinkset)
rload outp outn 100
cloadp outp 0 50f
cloadn outn 0 50f
.ends standin

vsupply vcc 0 {vdd}
vsinkset sinkset 0 8m
vpd pd 0 0

* loop closed at ctl
* The steering current is read in series with each output pin, so it is the drains' current
* less the 10 uA that the output sense resistors take.
xplant inp inn outp outn vrcload sinkset standin
vheader vrc vrcload 0
vsteerp outp outpc 0
vsteern outn outnc 0
ibias ibias 0 50u
itrack track 0 1m
xcmfb inp inn outpc outnc vrc ctl ctl ibias track pd pdlate vcc 0 gs_cmfb

* second copy with the steering gates at ground
emax vccmax 0 vcc 0 1
xplantmax inpmax innmax outpmax outnmax vrcmax sinkset standin
vsteermax outpmax outpmaxc 0
ibiasmax ibiasmax 0 50u
itrackmax trackmax 0 1m
xcmfbmax inpmax innmax outpmaxc outnmax vrcmax ctlmax 0 ibiasmax trackmax pd pdlatemax vccmax 0 gs_cmfb

.control
save all
op
let vocm = (v(outp) + v(outn)) / 2
let vicm = (v(inp) + v(inn)) / 2
let isteer1 = -i(vsteerp) * 1e3
let isteer2 = -i(vsteern) * 1e3
let vheader = (v(vcc) - v(vrc)) * 1e3
let iheader = i(vheader) * 1e3
let idd = -i(vsupply) * 1e3 - isteer1 - isteer2 - iheader
let vgate = v(ctl)
let vibias = v(ibias)
let isteermax = -i(vsteermax) * 1e3
let voutmax = (v(outpmax) + v(outnmax)) / 2
echo vocm_v = $&vocm
echo vicm_v = $&vicm
echo isteer1_ma = $&isteer1
echo isteer2_ma = $&isteer2
echo vheader_mv = $&vheader
echo idd_bias_ma = $&idd
echo vgate_v = $&vgate
echo vibias_v = $&vibias
echo isteer_max_ma = $&isteermax
echo vout_max_v = $&voutmax

* power-down
* The tails are off in power-down as well.
alter vpd dc = 2.5
alter ibias dc = 0
alter ibiasmax dc = 0
alter itrack dc = 0
alter itrackmax dc = 0
alter vsinkset dc = 0
op
let isteerpd = -i(vsteerp) * 1e6
let iheaderpd = i(vheader) * 1e6
let iddpd = -i(vsupply) * 1e6
let vgatepd = v(ctl)
let voutpd = v(outp)
echo isteer_pd_ua = $&isteerpd
echo iheader_pd_ua = $&iheaderpd
echo idd_pd_ua = $&iddpd
echo vgate_pd_v = $&vgatepd
echo vout_pd_v = $&voutpd
alter vpd dc = 0
alter ibias dc = 50u
alter ibiasmax dc = 50u
alter itrack dc = 1m
alter itrackmax dc = 1m
alter vsinkset dc = 8m

* sinks and supply
* A point counts as in range while the steering current stays below 95 % of its
* gate-at-ground value at that point, beyond which the loop has run out of current.
dc vsinkset 7m 9m 0.5m vsupply 2.375 2.625 0.125
let vocmsweep = (v(outp) + v(outn)) / 2
let isteersweep = -i(vsteerp) * 1e3
let isteerlimit = -i(vsteermax) * 1e3
let inrange = isteersweep lt 0.95 * isteerlimit
print v(vcc) v(sinkset) vocmsweep isteersweep isteerlimit v(ctl) inrange
let points = length(inrange)
let count = 0
let low = 10
let high = 0
let k = 0
while k lt points
  if inrange[k] gt 0
    let count = count + 1
    if vocmsweep[k] lt low
      let low = vocmsweep[k]
    end
    if vocmsweep[k] gt high
      let high = vocmsweep[k]
    end
  end
  let k = k + 1
end
echo sweep_points = $&points
echo sweep_points_in_range = $&count
echo vocm_sweep_min_v = $&low
echo vocm_sweep_max_v = $&high
.endc
.end
