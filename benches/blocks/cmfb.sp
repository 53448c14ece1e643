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
xplant inp inn outp outn vrcload sinkset standin
vheader vrc vrcload 0
ibias ibias 0 50u
xcmfb inp inn outp outn vrc ctl ctl ibias pd vcc 0 gs_cmfb

* second copy with the steering gates at ground
emax vccmax 0 vcc 0 1
xplantmax inpmax innmax outpmax outnmax vrcmax sinkset standin
ibiasmax ibiasmax 0 50u
xcmfbmax inpmax innmax outpmax outnmax vrcmax ctlmax 0 ibiasmax pd vccmax 0 gs_cmfb

.control
* each side is 11 steering instances
save all
save @n.xcmfb.xmsteerp1.nsg13_hv_pmos[ids] @n.xcmfb.xmsteerp2.nsg13_hv_pmos[ids] @n.xcmfb.xmsteerp3.nsg13_hv_pmos[ids] @n.xcmfb.xmsteerp4.nsg13_hv_pmos[ids] @n.xcmfb.xmsteerp5.nsg13_hv_pmos[ids] @n.xcmfb.xmsteerp6.nsg13_hv_pmos[ids] @n.xcmfb.xmsteerp7.nsg13_hv_pmos[ids] @n.xcmfb.xmsteerp8.nsg13_hv_pmos[ids] @n.xcmfb.xmsteerp9.nsg13_hv_pmos[ids] @n.xcmfb.xmsteerp10.nsg13_hv_pmos[ids] @n.xcmfb.xmsteerp11.nsg13_hv_pmos[ids]
save @n.xcmfb.xmsteern1.nsg13_hv_pmos[ids] @n.xcmfb.xmsteern2.nsg13_hv_pmos[ids] @n.xcmfb.xmsteern3.nsg13_hv_pmos[ids] @n.xcmfb.xmsteern4.nsg13_hv_pmos[ids] @n.xcmfb.xmsteern5.nsg13_hv_pmos[ids] @n.xcmfb.xmsteern6.nsg13_hv_pmos[ids] @n.xcmfb.xmsteern7.nsg13_hv_pmos[ids] @n.xcmfb.xmsteern8.nsg13_hv_pmos[ids] @n.xcmfb.xmsteern9.nsg13_hv_pmos[ids] @n.xcmfb.xmsteern10.nsg13_hv_pmos[ids] @n.xcmfb.xmsteern11.nsg13_hv_pmos[ids]
save @n.xcmfbmax.xmsteerp1.nsg13_hv_pmos[ids] @n.xcmfbmax.xmsteerp2.nsg13_hv_pmos[ids] @n.xcmfbmax.xmsteerp3.nsg13_hv_pmos[ids] @n.xcmfbmax.xmsteerp4.nsg13_hv_pmos[ids] @n.xcmfbmax.xmsteerp5.nsg13_hv_pmos[ids] @n.xcmfbmax.xmsteerp6.nsg13_hv_pmos[ids] @n.xcmfbmax.xmsteerp7.nsg13_hv_pmos[ids] @n.xcmfbmax.xmsteerp8.nsg13_hv_pmos[ids] @n.xcmfbmax.xmsteerp9.nsg13_hv_pmos[ids] @n.xcmfbmax.xmsteerp10.nsg13_hv_pmos[ids] @n.xcmfbmax.xmsteerp11.nsg13_hv_pmos[ids]
op
let vocm = (v(outp) + v(outn)) / 2
let vicm = (v(inp) + v(inn)) / 2
let isteer1 = (@n.xcmfb.xmsteerp1.nsg13_hv_pmos[ids] + @n.xcmfb.xmsteerp2.nsg13_hv_pmos[ids] + @n.xcmfb.xmsteerp3.nsg13_hv_pmos[ids] + @n.xcmfb.xmsteerp4.nsg13_hv_pmos[ids] + @n.xcmfb.xmsteerp5.nsg13_hv_pmos[ids] + @n.xcmfb.xmsteerp6.nsg13_hv_pmos[ids] + @n.xcmfb.xmsteerp7.nsg13_hv_pmos[ids] + @n.xcmfb.xmsteerp8.nsg13_hv_pmos[ids] + @n.xcmfb.xmsteerp9.nsg13_hv_pmos[ids] + @n.xcmfb.xmsteerp10.nsg13_hv_pmos[ids] + @n.xcmfb.xmsteerp11.nsg13_hv_pmos[ids]) * 1e3
let isteer2 = (@n.xcmfb.xmsteern1.nsg13_hv_pmos[ids] + @n.xcmfb.xmsteern2.nsg13_hv_pmos[ids] + @n.xcmfb.xmsteern3.nsg13_hv_pmos[ids] + @n.xcmfb.xmsteern4.nsg13_hv_pmos[ids] + @n.xcmfb.xmsteern5.nsg13_hv_pmos[ids] + @n.xcmfb.xmsteern6.nsg13_hv_pmos[ids] + @n.xcmfb.xmsteern7.nsg13_hv_pmos[ids] + @n.xcmfb.xmsteern8.nsg13_hv_pmos[ids] + @n.xcmfb.xmsteern9.nsg13_hv_pmos[ids] + @n.xcmfb.xmsteern10.nsg13_hv_pmos[ids] + @n.xcmfb.xmsteern11.nsg13_hv_pmos[ids]) * 1e3
let vheader = (v(vcc) - v(vrc)) * 1e3
let iheader = i(vheader) * 1e3
let idd = -i(vsupply) * 1e3 - isteer1 - isteer2 - iheader
let vgate = v(ctl)
let vibias = v(ibias)
let isteermax = (@n.xcmfbmax.xmsteerp1.nsg13_hv_pmos[ids] + @n.xcmfbmax.xmsteerp2.nsg13_hv_pmos[ids] + @n.xcmfbmax.xmsteerp3.nsg13_hv_pmos[ids] + @n.xcmfbmax.xmsteerp4.nsg13_hv_pmos[ids] + @n.xcmfbmax.xmsteerp5.nsg13_hv_pmos[ids] + @n.xcmfbmax.xmsteerp6.nsg13_hv_pmos[ids] + @n.xcmfbmax.xmsteerp7.nsg13_hv_pmos[ids] + @n.xcmfbmax.xmsteerp8.nsg13_hv_pmos[ids] + @n.xcmfbmax.xmsteerp9.nsg13_hv_pmos[ids] + @n.xcmfbmax.xmsteerp10.nsg13_hv_pmos[ids] + @n.xcmfbmax.xmsteerp11.nsg13_hv_pmos[ids]) * 1e3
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
alter vsinkset dc = 0
op
let isteerpd = (@n.xcmfb.xmsteerp1.nsg13_hv_pmos[ids] + @n.xcmfb.xmsteerp2.nsg13_hv_pmos[ids] + @n.xcmfb.xmsteerp3.nsg13_hv_pmos[ids] + @n.xcmfb.xmsteerp4.nsg13_hv_pmos[ids] + @n.xcmfb.xmsteerp5.nsg13_hv_pmos[ids] + @n.xcmfb.xmsteerp6.nsg13_hv_pmos[ids] + @n.xcmfb.xmsteerp7.nsg13_hv_pmos[ids] + @n.xcmfb.xmsteerp8.nsg13_hv_pmos[ids] + @n.xcmfb.xmsteerp9.nsg13_hv_pmos[ids] + @n.xcmfb.xmsteerp10.nsg13_hv_pmos[ids] + @n.xcmfb.xmsteerp11.nsg13_hv_pmos[ids]) * 1e6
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
alter vsinkset dc = 8m

* sinks and supply
* A point counts as in range while the steering current stays below 95 % of its
* gate-at-ground value at that point, beyond which the loop has run out of current.
dc vsinkset 7m 9m 0.5m vsupply 2.375 2.625 0.125
let vocmsweep = (v(outp) + v(outn)) / 2
let isteersweep = (@n.xcmfb.xmsteerp1.nsg13_hv_pmos[ids] + @n.xcmfb.xmsteerp2.nsg13_hv_pmos[ids] + @n.xcmfb.xmsteerp3.nsg13_hv_pmos[ids] + @n.xcmfb.xmsteerp4.nsg13_hv_pmos[ids] + @n.xcmfb.xmsteerp5.nsg13_hv_pmos[ids] + @n.xcmfb.xmsteerp6.nsg13_hv_pmos[ids] + @n.xcmfb.xmsteerp7.nsg13_hv_pmos[ids] + @n.xcmfb.xmsteerp8.nsg13_hv_pmos[ids] + @n.xcmfb.xmsteerp9.nsg13_hv_pmos[ids] + @n.xcmfb.xmsteerp10.nsg13_hv_pmos[ids] + @n.xcmfb.xmsteerp11.nsg13_hv_pmos[ids]) * 1e3
let isteerlimit = (@n.xcmfbmax.xmsteerp1.nsg13_hv_pmos[ids] + @n.xcmfbmax.xmsteerp2.nsg13_hv_pmos[ids] + @n.xcmfbmax.xmsteerp3.nsg13_hv_pmos[ids] + @n.xcmfbmax.xmsteerp4.nsg13_hv_pmos[ids] + @n.xcmfbmax.xmsteerp5.nsg13_hv_pmos[ids] + @n.xcmfbmax.xmsteerp6.nsg13_hv_pmos[ids] + @n.xcmfbmax.xmsteerp7.nsg13_hv_pmos[ids] + @n.xcmfbmax.xmsteerp8.nsg13_hv_pmos[ids] + @n.xcmfbmax.xmsteerp9.nsg13_hv_pmos[ids] + @n.xcmfbmax.xmsteerp10.nsg13_hv_pmos[ids] + @n.xcmfbmax.xmsteerp11.nsg13_hv_pmos[ids]) * 1e3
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
