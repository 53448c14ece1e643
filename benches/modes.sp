* Start-up in both ranges, range changes, power-down and enable of the whole circuit
.lib cornerMOShv.lib mos_tt
.lib cornerHBT.lib hbt_typ
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.param vdd=2.5
.param vicm=1.4
.include ../cells/gainstage.spice

* supply and reference current: ramp up at 10 ns, down at 4.6 us, up again at 5 us, 200 ns each
vcc vcc 0 pwl(0 0 10n 0 210n {vdd} 4.6u {vdd} 4.8u 0 5u 0 5.2u {vdd})
iref vcc iref pwl(0 0 10n 0 210n 100u 4.6u 100u 4.8u 0 5u 0 5.2u 100u)

* pins, 1 ns edges
* range: high for the first start-up, low at 1.5 us, high at 3 us while powered down, low
* from 4.5 us for the second start-up. pd: powered down from 2.5 us to 3.5 us.
vrange range 0 pwl(0 0 10n 0 210n {vdd} 1.5u {vdd} 1.501u 0 3u 0 3.001u {vdd} 4.5u {vdd} 4.501u 0)
vpd pd 0 pwl(0 0 2.5u 0 2.501u {vdd} 3.5u {vdd} 3.501u 0)
xdut inp inn outp outn iref range pd vcc 0 gainstage

* source at 1.4 V through 50 ohm per side, powered with the supply
vcm cm 0 pwl(0 0 10n 0 210n {vicm} 4.6u {vicm} 4.8u 0 5u 0 5.2u {vicm})
rsrcp cm inp 50
rsrcn cm inn 50

* load
rload outp outn 100
cpad1 outp 0 50f
cpad2 outn 0 50f

.option method=gear reltol=1e-4

.control
save vcc#branch inp inn range pd
save @n.xdut.xcmfb.xmsteerp1.nsg13_hv_pmos[ids] @n.xdut.xcmfb.xmsteerp2.nsg13_hv_pmos[ids] @n.xdut.xcmfb.xmsteerp3.nsg13_hv_pmos[ids] @n.xdut.xcmfb.xmsteerp4.nsg13_hv_pmos[ids] @n.xdut.xcmfb.xmsteerp5.nsg13_hv_pmos[ids] @n.xdut.xcmfb.xmsteerp6.nsg13_hv_pmos[ids] @n.xdut.xcmfb.xmsteerp7.nsg13_hv_pmos[ids] @n.xdut.xcmfb.xmsteerp8.nsg13_hv_pmos[ids] @n.xdut.xcmfb.xmsteerp9.nsg13_hv_pmos[ids] @n.xdut.xcmfb.xmsteerp10.nsg13_hv_pmos[ids] @n.xdut.xcmfb.xmsteerp11.nsg13_hv_pmos[ids]
save @n.xdut.xcmfb.xmsteern1.nsg13_hv_pmos[ids] @n.xdut.xcmfb.xmsteern2.nsg13_hv_pmos[ids] @n.xdut.xcmfb.xmsteern3.nsg13_hv_pmos[ids] @n.xdut.xcmfb.xmsteern4.nsg13_hv_pmos[ids] @n.xdut.xcmfb.xmsteern5.nsg13_hv_pmos[ids] @n.xdut.xcmfb.xmsteern6.nsg13_hv_pmos[ids] @n.xdut.xcmfb.xmsteern7.nsg13_hv_pmos[ids] @n.xdut.xcmfb.xmsteern8.nsg13_hv_pmos[ids] @n.xdut.xcmfb.xmsteern9.nsg13_hv_pmos[ids] @n.xdut.xcmfb.xmsteern10.nsg13_hv_pmos[ids] @n.xdut.xcmfb.xmsteern11.nsg13_hv_pmos[ids]
* npn13G2 saves, written by tools/vce_probes.py from cells/ (make probes), do not edit
* 242 devices, 164 distinct collector-emitter pairs
save outn outp xdut.e1 xdut.e2 xdut.xtail.biasc xdut.xtail.biase
save xdut.xtail.refc xdut.xtail.xside1.xu1.e xdut.xtail.xside1.xu10.e xdut.xtail.xside1.xu11.e xdut.xtail.xside1.xu12.e xdut.xtail.xside1.xu13.e
save xdut.xtail.xside1.xu14.e xdut.xtail.xside1.xu15.e xdut.xtail.xside1.xu16.e xdut.xtail.xside1.xu17.e xdut.xtail.xside1.xu18.e xdut.xtail.xside1.xu19.e
save xdut.xtail.xside1.xu2.e xdut.xtail.xside1.xu20.e xdut.xtail.xside1.xu21.e xdut.xtail.xside1.xu22.e xdut.xtail.xside1.xu23.e xdut.xtail.xside1.xu24.e
save xdut.xtail.xside1.xu25.e xdut.xtail.xside1.xu26.e xdut.xtail.xside1.xu27.e xdut.xtail.xside1.xu28.e xdut.xtail.xside1.xu29.e xdut.xtail.xside1.xu3.e
save xdut.xtail.xside1.xu30.e xdut.xtail.xside1.xu31.e xdut.xtail.xside1.xu32.e xdut.xtail.xside1.xu33.e xdut.xtail.xside1.xu34.e xdut.xtail.xside1.xu35.e
save xdut.xtail.xside1.xu36.e xdut.xtail.xside1.xu37.e xdut.xtail.xside1.xu38.e xdut.xtail.xside1.xu39.e xdut.xtail.xside1.xu4.e xdut.xtail.xside1.xu40.e
save xdut.xtail.xside1.xu41.e xdut.xtail.xside1.xu42.e xdut.xtail.xside1.xu43.e xdut.xtail.xside1.xu44.e xdut.xtail.xside1.xu45.e xdut.xtail.xside1.xu46.e
save xdut.xtail.xside1.xu47.e xdut.xtail.xside1.xu48.e xdut.xtail.xside1.xu49.e xdut.xtail.xside1.xu5.e xdut.xtail.xside1.xu50.e xdut.xtail.xside1.xu51.e
save xdut.xtail.xside1.xu52.e xdut.xtail.xside1.xu53.e xdut.xtail.xside1.xu54.e xdut.xtail.xside1.xu55.e xdut.xtail.xside1.xu56.e xdut.xtail.xside1.xu57.e
save xdut.xtail.xside1.xu58.e xdut.xtail.xside1.xu59.e xdut.xtail.xside1.xu6.e xdut.xtail.xside1.xu60.e xdut.xtail.xside1.xu61.e xdut.xtail.xside1.xu62.e
save xdut.xtail.xside1.xu63.e xdut.xtail.xside1.xu64.e xdut.xtail.xside1.xu65.e xdut.xtail.xside1.xu66.e xdut.xtail.xside1.xu67.e xdut.xtail.xside1.xu68.e
save xdut.xtail.xside1.xu69.e xdut.xtail.xside1.xu7.e xdut.xtail.xside1.xu70.e xdut.xtail.xside1.xu71.e xdut.xtail.xside1.xu72.e xdut.xtail.xside1.xu73.e
save xdut.xtail.xside1.xu74.e xdut.xtail.xside1.xu75.e xdut.xtail.xside1.xu76.e xdut.xtail.xside1.xu77.e xdut.xtail.xside1.xu78.e xdut.xtail.xside1.xu79.e
save xdut.xtail.xside1.xu8.e xdut.xtail.xside1.xu80.e xdut.xtail.xside1.xu9.e xdut.xtail.xside2.xu1.e xdut.xtail.xside2.xu10.e xdut.xtail.xside2.xu11.e
save xdut.xtail.xside2.xu12.e xdut.xtail.xside2.xu13.e xdut.xtail.xside2.xu14.e xdut.xtail.xside2.xu15.e xdut.xtail.xside2.xu16.e xdut.xtail.xside2.xu17.e
save xdut.xtail.xside2.xu18.e xdut.xtail.xside2.xu19.e xdut.xtail.xside2.xu2.e xdut.xtail.xside2.xu20.e xdut.xtail.xside2.xu21.e xdut.xtail.xside2.xu22.e
save xdut.xtail.xside2.xu23.e xdut.xtail.xside2.xu24.e xdut.xtail.xside2.xu25.e xdut.xtail.xside2.xu26.e xdut.xtail.xside2.xu27.e xdut.xtail.xside2.xu28.e
save xdut.xtail.xside2.xu29.e xdut.xtail.xside2.xu3.e xdut.xtail.xside2.xu30.e xdut.xtail.xside2.xu31.e xdut.xtail.xside2.xu32.e xdut.xtail.xside2.xu33.e
save xdut.xtail.xside2.xu34.e xdut.xtail.xside2.xu35.e xdut.xtail.xside2.xu36.e xdut.xtail.xside2.xu37.e xdut.xtail.xside2.xu38.e xdut.xtail.xside2.xu39.e
save xdut.xtail.xside2.xu4.e xdut.xtail.xside2.xu40.e xdut.xtail.xside2.xu41.e xdut.xtail.xside2.xu42.e xdut.xtail.xside2.xu43.e xdut.xtail.xside2.xu44.e
save xdut.xtail.xside2.xu45.e xdut.xtail.xside2.xu46.e xdut.xtail.xside2.xu47.e xdut.xtail.xside2.xu48.e xdut.xtail.xside2.xu49.e xdut.xtail.xside2.xu5.e
save xdut.xtail.xside2.xu50.e xdut.xtail.xside2.xu51.e xdut.xtail.xside2.xu52.e xdut.xtail.xside2.xu53.e xdut.xtail.xside2.xu54.e xdut.xtail.xside2.xu55.e
save xdut.xtail.xside2.xu56.e xdut.xtail.xside2.xu57.e xdut.xtail.xside2.xu58.e xdut.xtail.xside2.xu59.e xdut.xtail.xside2.xu6.e xdut.xtail.xside2.xu60.e
save xdut.xtail.xside2.xu61.e xdut.xtail.xside2.xu62.e xdut.xtail.xside2.xu63.e xdut.xtail.xside2.xu64.e xdut.xtail.xside2.xu65.e xdut.xtail.xside2.xu66.e
save xdut.xtail.xside2.xu67.e xdut.xtail.xside2.xu68.e xdut.xtail.xside2.xu69.e xdut.xtail.xside2.xu7.e xdut.xtail.xside2.xu70.e xdut.xtail.xside2.xu71.e
save xdut.xtail.xside2.xu72.e xdut.xtail.xside2.xu73.e xdut.xtail.xside2.xu74.e xdut.xtail.xside2.xu75.e xdut.xtail.xside2.xu76.e xdut.xtail.xside2.xu77.e
save xdut.xtail.xside2.xu78.e xdut.xtail.xside2.xu79.e xdut.xtail.xside2.xu8.e xdut.xtail.xside2.xu80.e xdut.xtail.xside2.xu9.e xdut.xtail.xuref.e
* end of npn13G2 saves
tran 1n 6.6u 0 2n

let vocm = (v(outp) + v(outn)) / 2
let idd = -1000 * i(vcc)
let isteer1 = 1000 * abs(@n.xdut.xcmfb.xmsteerp1.nsg13_hv_pmos[ids] + @n.xdut.xcmfb.xmsteerp2.nsg13_hv_pmos[ids] + @n.xdut.xcmfb.xmsteerp3.nsg13_hv_pmos[ids] + @n.xdut.xcmfb.xmsteerp4.nsg13_hv_pmos[ids] + @n.xdut.xcmfb.xmsteerp5.nsg13_hv_pmos[ids] + @n.xdut.xcmfb.xmsteerp6.nsg13_hv_pmos[ids] + @n.xdut.xcmfb.xmsteerp7.nsg13_hv_pmos[ids] + @n.xdut.xcmfb.xmsteerp8.nsg13_hv_pmos[ids] + @n.xdut.xcmfb.xmsteerp9.nsg13_hv_pmos[ids] + @n.xdut.xcmfb.xmsteerp10.nsg13_hv_pmos[ids] + @n.xdut.xcmfb.xmsteerp11.nsg13_hv_pmos[ids])
let isteer2 = 1000 * abs(@n.xdut.xcmfb.xmsteern1.nsg13_hv_pmos[ids] + @n.xdut.xcmfb.xmsteern2.nsg13_hv_pmos[ids] + @n.xdut.xcmfb.xmsteern3.nsg13_hv_pmos[ids] + @n.xdut.xcmfb.xmsteern4.nsg13_hv_pmos[ids] + @n.xdut.xcmfb.xmsteern5.nsg13_hv_pmos[ids] + @n.xdut.xcmfb.xmsteern6.nsg13_hv_pmos[ids] + @n.xdut.xcmfb.xmsteern7.nsg13_hv_pmos[ids] + @n.xdut.xcmfb.xmsteern8.nsg13_hv_pmos[ids] + @n.xdut.xcmfb.xmsteern9.nsg13_hv_pmos[ids] + @n.xdut.xcmfb.xmsteern10.nsg13_hv_pmos[ids] + @n.xdut.xcmfb.xmsteern11.nsg13_hv_pmos[ids])

* start-up, 300 ns after each supply ramp: high range, then low range
meas tran vocm_startup_v avg vocm from=0.5u to=0.6u
meas tran vocm_startup_v avg vocm from=5.5u to=5.6u

* high range
meas tran vocm_v avg vocm from=1.3u to=1.5u
meas tran idd_ma avg idd from=1.3u to=1.5u
meas tran isteer1_ma avg isteer1 from=1.3u to=1.5u
meas tran isteer2_ma avg isteer2 from=1.3u to=1.5u

* low range
meas tran vocm_v avg vocm from=2.3u to=2.5u
meas tran idd_ma avg idd from=2.3u to=2.5u
meas tran isteer1_ma avg isteer1 from=2.3u to=2.5u
meas tran isteer2_ma avg isteer2 from=2.3u to=2.5u

* powered down, range changed to high at 3 us
meas tran idd_pd_ma avg idd from=3.3u to=3.5u

* released in the high range
meas tran vocm_v avg vocm from=4.3u to=4.5u
meas tran idd_ma avg idd from=4.3u to=4.5u

* second start-up, low range
meas tran vocm_v avg vocm from=6.4u to=6.6u
meas tran idd_ma avg idd from=6.4u to=6.6u

* collector-emitter voltages
* npn13G2 probes, written by tools/vce_probes.py from cells/ (make probes), do not edit
let vce = v(outp) - v(xdut.e1)
let probe = v(outn) - v(xdut.e2)
let vce = vce * (vce ge probe) + probe * (vce lt probe)
let probe = v(xdut.e1) - v(xdut.xtail.xside1.xu1.e)
let vce = vce * (vce ge probe) + probe * (vce lt probe)
let probe = v(xdut.e1) - v(xdut.xtail.xside1.xu2.e)
let vce = vce * (vce ge probe) + probe * (vce lt probe)
let probe = v(xdut.e1) - v(xdut.xtail.xside1.xu3.e)
let vce = vce * (vce ge probe) + probe * (vce lt probe)
let probe = v(xdut.e1) - v(xdut.xtail.xside1.xu4.e)
let vce = vce * (vce ge probe) + probe * (vce lt probe)
let probe = v(xdut.e1) - v(xdut.xtail.xside1.xu5.e)
let vce = vce * (vce ge probe) + probe * (vce lt probe)
let probe = v(xdut.e1) - v(xdut.xtail.xside1.xu6.e)
let vce = vce * (vce ge probe) + probe * (vce lt probe)
let probe = v(xdut.e1) - v(xdut.xtail.xside1.xu7.e)
let vce = vce * (vce ge probe) + probe * (vce lt probe)
let probe = v(xdut.e1) - v(xdut.xtail.xside1.xu8.e)
let vce = vce * (vce ge probe) + probe * (vce lt probe)
let probe = v(xdut.e1) - v(xdut.xtail.xside1.xu9.e)
let vce = vce * (vce ge probe) + probe * (vce lt probe)
let probe = v(xdut.e1) - v(xdut.xtail.xside1.xu10.e)
let vce = vce * (vce ge probe) + probe * (vce lt probe)
let probe = v(xdut.e1) - v(xdut.xtail.xside1.xu11.e)
let vce = vce * (vce ge probe) + probe * (vce lt probe)
let probe = v(xdut.e1) - v(xdut.xtail.xside1.xu12.e)
let vce = vce * (vce ge probe) + probe * (vce lt probe)
let probe = v(xdut.e1) - v(xdut.xtail.xside1.xu13.e)
let vce = vce * (vce ge probe) + probe * (vce lt probe)
let probe = v(xdut.e1) - v(xdut.xtail.xside1.xu14.e)
let vce = vce * (vce ge probe) + probe * (vce lt probe)
let probe = v(xdut.e1) - v(xdut.xtail.xside1.xu15.e)
let vce = vce * (vce ge probe) + probe * (vce lt probe)
let probe = v(xdut.e1) - v(xdut.xtail.xside1.xu16.e)
let vce = vce * (vce ge probe) + probe * (vce lt probe)
let probe = v(xdut.e1) - v(xdut.xtail.xside1.xu17.e)
let vce = vce * (vce ge probe) + probe * (vce lt probe)
let probe = v(xdut.e1) - v(xdut.xtail.xside1.xu18.e)
let vce = vce * (vce ge probe) + probe * (vce lt probe)
let probe = v(xdut.e1) - v(xdut.xtail.xside1.xu19.e)
let vce = vce * (vce ge probe) + probe * (vce lt probe)
let probe = v(xdut.e1) - v(xdut.xtail.xside1.xu20.e)
let vce = vce * (vce ge probe) + probe * (vce lt probe)
let probe = v(xdut.e1) - v(xdut.xtail.xside1.xu21.e)
let vce = vce * (vce ge probe) + probe * (vce lt probe)
let probe = v(xdut.e1) - v(xdut.xtail.xside1.xu22.e)
let vce = vce * (vce ge probe) + probe * (vce lt probe)
let probe = v(xdut.e1) - v(xdut.xtail.xside1.xu23.e)
let vce = vce * (vce ge probe) + probe * (vce lt probe)
let probe = v(xdut.e1) - v(xdut.xtail.xside1.xu24.e)
let vce = vce * (vce ge probe) + probe * (vce lt probe)
let probe = v(xdut.e1) - v(xdut.xtail.xside1.xu25.e)
let vce = vce * (vce ge probe) + probe * (vce lt probe)
let probe = v(xdut.e1) - v(xdut.xtail.xside1.xu26.e)
let vce = vce * (vce ge probe) + probe * (vce lt probe)
let probe = v(xdut.e1) - v(xdut.xtail.xside1.xu27.e)
let vce = vce * (vce ge probe) + probe * (vce lt probe)
let probe = v(xdut.e1) - v(xdut.xtail.xside1.xu28.e)
let vce = vce * (vce ge probe) + probe * (vce lt probe)
let probe = v(xdut.e1) - v(xdut.xtail.xside1.xu29.e)
let vce = vce * (vce ge probe) + probe * (vce lt probe)
let probe = v(xdut.e1) - v(xdut.xtail.xside1.xu30.e)
let vce = vce * (vce ge probe) + probe * (vce lt probe)
let probe = v(xdut.e1) - v(xdut.xtail.xside1.xu31.e)
let vce = vce * (vce ge probe) + probe * (vce lt probe)
let probe = v(xdut.e1) - v(xdut.xtail.xside1.xu32.e)
let vce = vce * (vce ge probe) + probe * (vce lt probe)
let probe = v(xdut.e1) - v(xdut.xtail.xside1.xu33.e)
let vce = vce * (vce ge probe) + probe * (vce lt probe)
let probe = v(xdut.e1) - v(xdut.xtail.xside1.xu34.e)
let vce = vce * (vce ge probe) + probe * (vce lt probe)
let probe = v(xdut.e1) - v(xdut.xtail.xside1.xu35.e)
let vce = vce * (vce ge probe) + probe * (vce lt probe)
let probe = v(xdut.e1) - v(xdut.xtail.xside1.xu36.e)
let vce = vce * (vce ge probe) + probe * (vce lt probe)
let probe = v(xdut.e1) - v(xdut.xtail.xside1.xu37.e)
let vce = vce * (vce ge probe) + probe * (vce lt probe)
let probe = v(xdut.e1) - v(xdut.xtail.xside1.xu38.e)
let vce = vce * (vce ge probe) + probe * (vce lt probe)
let probe = v(xdut.e1) - v(xdut.xtail.xside1.xu39.e)
let vce = vce * (vce ge probe) + probe * (vce lt probe)
let probe = v(xdut.e1) - v(xdut.xtail.xside1.xu40.e)
let vce = vce * (vce ge probe) + probe * (vce lt probe)
let probe = v(xdut.e1) - v(xdut.xtail.xside1.xu41.e)
let vce = vce * (vce ge probe) + probe * (vce lt probe)
let probe = v(xdut.e1) - v(xdut.xtail.xside1.xu42.e)
let vce = vce * (vce ge probe) + probe * (vce lt probe)
let probe = v(xdut.e1) - v(xdut.xtail.xside1.xu43.e)
let vce = vce * (vce ge probe) + probe * (vce lt probe)
let probe = v(xdut.e1) - v(xdut.xtail.xside1.xu44.e)
let vce = vce * (vce ge probe) + probe * (vce lt probe)
let probe = v(xdut.e1) - v(xdut.xtail.xside1.xu45.e)
let vce = vce * (vce ge probe) + probe * (vce lt probe)
let probe = v(xdut.e1) - v(xdut.xtail.xside1.xu46.e)
let vce = vce * (vce ge probe) + probe * (vce lt probe)
let probe = v(xdut.e1) - v(xdut.xtail.xside1.xu47.e)
let vce = vce * (vce ge probe) + probe * (vce lt probe)
let probe = v(xdut.e1) - v(xdut.xtail.xside1.xu48.e)
let vce = vce * (vce ge probe) + probe * (vce lt probe)
let probe = v(xdut.e1) - v(xdut.xtail.xside1.xu49.e)
let vce = vce * (vce ge probe) + probe * (vce lt probe)
let probe = v(xdut.e1) - v(xdut.xtail.xside1.xu50.e)
let vce = vce * (vce ge probe) + probe * (vce lt probe)
let probe = v(xdut.e1) - v(xdut.xtail.xside1.xu51.e)
let vce = vce * (vce ge probe) + probe * (vce lt probe)
let probe = v(xdut.e1) - v(xdut.xtail.xside1.xu52.e)
let vce = vce * (vce ge probe) + probe * (vce lt probe)
let probe = v(xdut.e1) - v(xdut.xtail.xside1.xu53.e)
let vce = vce * (vce ge probe) + probe * (vce lt probe)
let probe = v(xdut.e1) - v(xdut.xtail.xside1.xu54.e)
let vce = vce * (vce ge probe) + probe * (vce lt probe)
let probe = v(xdut.e1) - v(xdut.xtail.xside1.xu55.e)
let vce = vce * (vce ge probe) + probe * (vce lt probe)
let probe = v(xdut.e1) - v(xdut.xtail.xside1.xu56.e)
let vce = vce * (vce ge probe) + probe * (vce lt probe)
let probe = v(xdut.e1) - v(xdut.xtail.xside1.xu57.e)
let vce = vce * (vce ge probe) + probe * (vce lt probe)
let probe = v(xdut.e1) - v(xdut.xtail.xside1.xu58.e)
let vce = vce * (vce ge probe) + probe * (vce lt probe)
let probe = v(xdut.e1) - v(xdut.xtail.xside1.xu59.e)
let vce = vce * (vce ge probe) + probe * (vce lt probe)
let probe = v(xdut.e1) - v(xdut.xtail.xside1.xu60.e)
let vce = vce * (vce ge probe) + probe * (vce lt probe)
let probe = v(xdut.e1) - v(xdut.xtail.xside1.xu61.e)
let vce = vce * (vce ge probe) + probe * (vce lt probe)
let probe = v(xdut.e1) - v(xdut.xtail.xside1.xu62.e)
let vce = vce * (vce ge probe) + probe * (vce lt probe)
let probe = v(xdut.e1) - v(xdut.xtail.xside1.xu63.e)
let vce = vce * (vce ge probe) + probe * (vce lt probe)
let probe = v(xdut.e1) - v(xdut.xtail.xside1.xu64.e)
let vce = vce * (vce ge probe) + probe * (vce lt probe)
let probe = v(xdut.e1) - v(xdut.xtail.xside1.xu65.e)
let vce = vce * (vce ge probe) + probe * (vce lt probe)
let probe = v(xdut.e1) - v(xdut.xtail.xside1.xu66.e)
let vce = vce * (vce ge probe) + probe * (vce lt probe)
let probe = v(xdut.e1) - v(xdut.xtail.xside1.xu67.e)
let vce = vce * (vce ge probe) + probe * (vce lt probe)
let probe = v(xdut.e1) - v(xdut.xtail.xside1.xu68.e)
let vce = vce * (vce ge probe) + probe * (vce lt probe)
let probe = v(xdut.e1) - v(xdut.xtail.xside1.xu69.e)
let vce = vce * (vce ge probe) + probe * (vce lt probe)
let probe = v(xdut.e1) - v(xdut.xtail.xside1.xu70.e)
let vce = vce * (vce ge probe) + probe * (vce lt probe)
let probe = v(xdut.e1) - v(xdut.xtail.xside1.xu71.e)
let vce = vce * (vce ge probe) + probe * (vce lt probe)
let probe = v(xdut.e1) - v(xdut.xtail.xside1.xu72.e)
let vce = vce * (vce ge probe) + probe * (vce lt probe)
let probe = v(xdut.e1) - v(xdut.xtail.xside1.xu73.e)
let vce = vce * (vce ge probe) + probe * (vce lt probe)
let probe = v(xdut.e1) - v(xdut.xtail.xside1.xu74.e)
let vce = vce * (vce ge probe) + probe * (vce lt probe)
let probe = v(xdut.e1) - v(xdut.xtail.xside1.xu75.e)
let vce = vce * (vce ge probe) + probe * (vce lt probe)
let probe = v(xdut.e1) - v(xdut.xtail.xside1.xu76.e)
let vce = vce * (vce ge probe) + probe * (vce lt probe)
let probe = v(xdut.e1) - v(xdut.xtail.xside1.xu77.e)
let vce = vce * (vce ge probe) + probe * (vce lt probe)
let probe = v(xdut.e1) - v(xdut.xtail.xside1.xu78.e)
let vce = vce * (vce ge probe) + probe * (vce lt probe)
let probe = v(xdut.e1) - v(xdut.xtail.xside1.xu79.e)
let vce = vce * (vce ge probe) + probe * (vce lt probe)
let probe = v(xdut.e1) - v(xdut.xtail.xside1.xu80.e)
let vce = vce * (vce ge probe) + probe * (vce lt probe)
let probe = v(xdut.e2) - v(xdut.xtail.xside2.xu1.e)
let vce = vce * (vce ge probe) + probe * (vce lt probe)
let probe = v(xdut.e2) - v(xdut.xtail.xside2.xu2.e)
let vce = vce * (vce ge probe) + probe * (vce lt probe)
let probe = v(xdut.e2) - v(xdut.xtail.xside2.xu3.e)
let vce = vce * (vce ge probe) + probe * (vce lt probe)
let probe = v(xdut.e2) - v(xdut.xtail.xside2.xu4.e)
let vce = vce * (vce ge probe) + probe * (vce lt probe)
let probe = v(xdut.e2) - v(xdut.xtail.xside2.xu5.e)
let vce = vce * (vce ge probe) + probe * (vce lt probe)
let probe = v(xdut.e2) - v(xdut.xtail.xside2.xu6.e)
let vce = vce * (vce ge probe) + probe * (vce lt probe)
let probe = v(xdut.e2) - v(xdut.xtail.xside2.xu7.e)
let vce = vce * (vce ge probe) + probe * (vce lt probe)
let probe = v(xdut.e2) - v(xdut.xtail.xside2.xu8.e)
let vce = vce * (vce ge probe) + probe * (vce lt probe)
let probe = v(xdut.e2) - v(xdut.xtail.xside2.xu9.e)
let vce = vce * (vce ge probe) + probe * (vce lt probe)
let probe = v(xdut.e2) - v(xdut.xtail.xside2.xu10.e)
let vce = vce * (vce ge probe) + probe * (vce lt probe)
let probe = v(xdut.e2) - v(xdut.xtail.xside2.xu11.e)
let vce = vce * (vce ge probe) + probe * (vce lt probe)
let probe = v(xdut.e2) - v(xdut.xtail.xside2.xu12.e)
let vce = vce * (vce ge probe) + probe * (vce lt probe)
let probe = v(xdut.e2) - v(xdut.xtail.xside2.xu13.e)
let vce = vce * (vce ge probe) + probe * (vce lt probe)
let probe = v(xdut.e2) - v(xdut.xtail.xside2.xu14.e)
let vce = vce * (vce ge probe) + probe * (vce lt probe)
let probe = v(xdut.e2) - v(xdut.xtail.xside2.xu15.e)
let vce = vce * (vce ge probe) + probe * (vce lt probe)
let probe = v(xdut.e2) - v(xdut.xtail.xside2.xu16.e)
let vce = vce * (vce ge probe) + probe * (vce lt probe)
let probe = v(xdut.e2) - v(xdut.xtail.xside2.xu17.e)
let vce = vce * (vce ge probe) + probe * (vce lt probe)
let probe = v(xdut.e2) - v(xdut.xtail.xside2.xu18.e)
let vce = vce * (vce ge probe) + probe * (vce lt probe)
let probe = v(xdut.e2) - v(xdut.xtail.xside2.xu19.e)
let vce = vce * (vce ge probe) + probe * (vce lt probe)
let probe = v(xdut.e2) - v(xdut.xtail.xside2.xu20.e)
let vce = vce * (vce ge probe) + probe * (vce lt probe)
let probe = v(xdut.e2) - v(xdut.xtail.xside2.xu21.e)
let vce = vce * (vce ge probe) + probe * (vce lt probe)
let probe = v(xdut.e2) - v(xdut.xtail.xside2.xu22.e)
let vce = vce * (vce ge probe) + probe * (vce lt probe)
let probe = v(xdut.e2) - v(xdut.xtail.xside2.xu23.e)
let vce = vce * (vce ge probe) + probe * (vce lt probe)
let probe = v(xdut.e2) - v(xdut.xtail.xside2.xu24.e)
let vce = vce * (vce ge probe) + probe * (vce lt probe)
let probe = v(xdut.e2) - v(xdut.xtail.xside2.xu25.e)
let vce = vce * (vce ge probe) + probe * (vce lt probe)
let probe = v(xdut.e2) - v(xdut.xtail.xside2.xu26.e)
let vce = vce * (vce ge probe) + probe * (vce lt probe)
let probe = v(xdut.e2) - v(xdut.xtail.xside2.xu27.e)
let vce = vce * (vce ge probe) + probe * (vce lt probe)
let probe = v(xdut.e2) - v(xdut.xtail.xside2.xu28.e)
let vce = vce * (vce ge probe) + probe * (vce lt probe)
let probe = v(xdut.e2) - v(xdut.xtail.xside2.xu29.e)
let vce = vce * (vce ge probe) + probe * (vce lt probe)
let probe = v(xdut.e2) - v(xdut.xtail.xside2.xu30.e)
let vce = vce * (vce ge probe) + probe * (vce lt probe)
let probe = v(xdut.e2) - v(xdut.xtail.xside2.xu31.e)
let vce = vce * (vce ge probe) + probe * (vce lt probe)
let probe = v(xdut.e2) - v(xdut.xtail.xside2.xu32.e)
let vce = vce * (vce ge probe) + probe * (vce lt probe)
let probe = v(xdut.e2) - v(xdut.xtail.xside2.xu33.e)
let vce = vce * (vce ge probe) + probe * (vce lt probe)
let probe = v(xdut.e2) - v(xdut.xtail.xside2.xu34.e)
let vce = vce * (vce ge probe) + probe * (vce lt probe)
let probe = v(xdut.e2) - v(xdut.xtail.xside2.xu35.e)
let vce = vce * (vce ge probe) + probe * (vce lt probe)
let probe = v(xdut.e2) - v(xdut.xtail.xside2.xu36.e)
let vce = vce * (vce ge probe) + probe * (vce lt probe)
let probe = v(xdut.e2) - v(xdut.xtail.xside2.xu37.e)
let vce = vce * (vce ge probe) + probe * (vce lt probe)
let probe = v(xdut.e2) - v(xdut.xtail.xside2.xu38.e)
let vce = vce * (vce ge probe) + probe * (vce lt probe)
let probe = v(xdut.e2) - v(xdut.xtail.xside2.xu39.e)
let vce = vce * (vce ge probe) + probe * (vce lt probe)
let probe = v(xdut.e2) - v(xdut.xtail.xside2.xu40.e)
let vce = vce * (vce ge probe) + probe * (vce lt probe)
let probe = v(xdut.e2) - v(xdut.xtail.xside2.xu41.e)
let vce = vce * (vce ge probe) + probe * (vce lt probe)
let probe = v(xdut.e2) - v(xdut.xtail.xside2.xu42.e)
let vce = vce * (vce ge probe) + probe * (vce lt probe)
let probe = v(xdut.e2) - v(xdut.xtail.xside2.xu43.e)
let vce = vce * (vce ge probe) + probe * (vce lt probe)
let probe = v(xdut.e2) - v(xdut.xtail.xside2.xu44.e)
let vce = vce * (vce ge probe) + probe * (vce lt probe)
let probe = v(xdut.e2) - v(xdut.xtail.xside2.xu45.e)
let vce = vce * (vce ge probe) + probe * (vce lt probe)
let probe = v(xdut.e2) - v(xdut.xtail.xside2.xu46.e)
let vce = vce * (vce ge probe) + probe * (vce lt probe)
let probe = v(xdut.e2) - v(xdut.xtail.xside2.xu47.e)
let vce = vce * (vce ge probe) + probe * (vce lt probe)
let probe = v(xdut.e2) - v(xdut.xtail.xside2.xu48.e)
let vce = vce * (vce ge probe) + probe * (vce lt probe)
let probe = v(xdut.e2) - v(xdut.xtail.xside2.xu49.e)
let vce = vce * (vce ge probe) + probe * (vce lt probe)
let probe = v(xdut.e2) - v(xdut.xtail.xside2.xu50.e)
let vce = vce * (vce ge probe) + probe * (vce lt probe)
let probe = v(xdut.e2) - v(xdut.xtail.xside2.xu51.e)
let vce = vce * (vce ge probe) + probe * (vce lt probe)
let probe = v(xdut.e2) - v(xdut.xtail.xside2.xu52.e)
let vce = vce * (vce ge probe) + probe * (vce lt probe)
let probe = v(xdut.e2) - v(xdut.xtail.xside2.xu53.e)
let vce = vce * (vce ge probe) + probe * (vce lt probe)
let probe = v(xdut.e2) - v(xdut.xtail.xside2.xu54.e)
let vce = vce * (vce ge probe) + probe * (vce lt probe)
let probe = v(xdut.e2) - v(xdut.xtail.xside2.xu55.e)
let vce = vce * (vce ge probe) + probe * (vce lt probe)
let probe = v(xdut.e2) - v(xdut.xtail.xside2.xu56.e)
let vce = vce * (vce ge probe) + probe * (vce lt probe)
let probe = v(xdut.e2) - v(xdut.xtail.xside2.xu57.e)
let vce = vce * (vce ge probe) + probe * (vce lt probe)
let probe = v(xdut.e2) - v(xdut.xtail.xside2.xu58.e)
let vce = vce * (vce ge probe) + probe * (vce lt probe)
let probe = v(xdut.e2) - v(xdut.xtail.xside2.xu59.e)
let vce = vce * (vce ge probe) + probe * (vce lt probe)
let probe = v(xdut.e2) - v(xdut.xtail.xside2.xu60.e)
let vce = vce * (vce ge probe) + probe * (vce lt probe)
let probe = v(xdut.e2) - v(xdut.xtail.xside2.xu61.e)
let vce = vce * (vce ge probe) + probe * (vce lt probe)
let probe = v(xdut.e2) - v(xdut.xtail.xside2.xu62.e)
let vce = vce * (vce ge probe) + probe * (vce lt probe)
let probe = v(xdut.e2) - v(xdut.xtail.xside2.xu63.e)
let vce = vce * (vce ge probe) + probe * (vce lt probe)
let probe = v(xdut.e2) - v(xdut.xtail.xside2.xu64.e)
let vce = vce * (vce ge probe) + probe * (vce lt probe)
let probe = v(xdut.e2) - v(xdut.xtail.xside2.xu65.e)
let vce = vce * (vce ge probe) + probe * (vce lt probe)
let probe = v(xdut.e2) - v(xdut.xtail.xside2.xu66.e)
let vce = vce * (vce ge probe) + probe * (vce lt probe)
let probe = v(xdut.e2) - v(xdut.xtail.xside2.xu67.e)
let vce = vce * (vce ge probe) + probe * (vce lt probe)
let probe = v(xdut.e2) - v(xdut.xtail.xside2.xu68.e)
let vce = vce * (vce ge probe) + probe * (vce lt probe)
let probe = v(xdut.e2) - v(xdut.xtail.xside2.xu69.e)
let vce = vce * (vce ge probe) + probe * (vce lt probe)
let probe = v(xdut.e2) - v(xdut.xtail.xside2.xu70.e)
let vce = vce * (vce ge probe) + probe * (vce lt probe)
let probe = v(xdut.e2) - v(xdut.xtail.xside2.xu71.e)
let vce = vce * (vce ge probe) + probe * (vce lt probe)
let probe = v(xdut.e2) - v(xdut.xtail.xside2.xu72.e)
let vce = vce * (vce ge probe) + probe * (vce lt probe)
let probe = v(xdut.e2) - v(xdut.xtail.xside2.xu73.e)
let vce = vce * (vce ge probe) + probe * (vce lt probe)
let probe = v(xdut.e2) - v(xdut.xtail.xside2.xu74.e)
let vce = vce * (vce ge probe) + probe * (vce lt probe)
let probe = v(xdut.e2) - v(xdut.xtail.xside2.xu75.e)
let vce = vce * (vce ge probe) + probe * (vce lt probe)
let probe = v(xdut.e2) - v(xdut.xtail.xside2.xu76.e)
let vce = vce * (vce ge probe) + probe * (vce lt probe)
let probe = v(xdut.e2) - v(xdut.xtail.xside2.xu77.e)
let vce = vce * (vce ge probe) + probe * (vce lt probe)
let probe = v(xdut.e2) - v(xdut.xtail.xside2.xu78.e)
let vce = vce * (vce ge probe) + probe * (vce lt probe)
let probe = v(xdut.e2) - v(xdut.xtail.xside2.xu79.e)
let vce = vce * (vce ge probe) + probe * (vce lt probe)
let probe = v(xdut.e2) - v(xdut.xtail.xside2.xu80.e)
let vce = vce * (vce ge probe) + probe * (vce lt probe)
let probe = v(xdut.xtail.refc) - v(xdut.xtail.xuref.e)
let vce = vce * (vce ge probe) + probe * (vce lt probe)
let probe = v(xdut.xtail.biasc) - v(xdut.xtail.biase)
let vce = vce * (vce ge probe) + probe * (vce lt probe)
let vce_tail = v(xdut.e1) - v(xdut.xtail.xside1.xu1.e)
let probe = v(xdut.e1) - v(xdut.xtail.xside1.xu2.e)
let vce_tail = vce_tail * (vce_tail le probe) + probe * (vce_tail gt probe)
let probe = v(xdut.e1) - v(xdut.xtail.xside1.xu3.e)
let vce_tail = vce_tail * (vce_tail le probe) + probe * (vce_tail gt probe)
let probe = v(xdut.e1) - v(xdut.xtail.xside1.xu4.e)
let vce_tail = vce_tail * (vce_tail le probe) + probe * (vce_tail gt probe)
let probe = v(xdut.e1) - v(xdut.xtail.xside1.xu5.e)
let vce_tail = vce_tail * (vce_tail le probe) + probe * (vce_tail gt probe)
let probe = v(xdut.e1) - v(xdut.xtail.xside1.xu6.e)
let vce_tail = vce_tail * (vce_tail le probe) + probe * (vce_tail gt probe)
let probe = v(xdut.e1) - v(xdut.xtail.xside1.xu7.e)
let vce_tail = vce_tail * (vce_tail le probe) + probe * (vce_tail gt probe)
let probe = v(xdut.e1) - v(xdut.xtail.xside1.xu8.e)
let vce_tail = vce_tail * (vce_tail le probe) + probe * (vce_tail gt probe)
let probe = v(xdut.e1) - v(xdut.xtail.xside1.xu9.e)
let vce_tail = vce_tail * (vce_tail le probe) + probe * (vce_tail gt probe)
let probe = v(xdut.e1) - v(xdut.xtail.xside1.xu10.e)
let vce_tail = vce_tail * (vce_tail le probe) + probe * (vce_tail gt probe)
let probe = v(xdut.e1) - v(xdut.xtail.xside1.xu11.e)
let vce_tail = vce_tail * (vce_tail le probe) + probe * (vce_tail gt probe)
let probe = v(xdut.e1) - v(xdut.xtail.xside1.xu12.e)
let vce_tail = vce_tail * (vce_tail le probe) + probe * (vce_tail gt probe)
let probe = v(xdut.e1) - v(xdut.xtail.xside1.xu13.e)
let vce_tail = vce_tail * (vce_tail le probe) + probe * (vce_tail gt probe)
let probe = v(xdut.e1) - v(xdut.xtail.xside1.xu14.e)
let vce_tail = vce_tail * (vce_tail le probe) + probe * (vce_tail gt probe)
let probe = v(xdut.e1) - v(xdut.xtail.xside1.xu15.e)
let vce_tail = vce_tail * (vce_tail le probe) + probe * (vce_tail gt probe)
let probe = v(xdut.e1) - v(xdut.xtail.xside1.xu16.e)
let vce_tail = vce_tail * (vce_tail le probe) + probe * (vce_tail gt probe)
let probe = v(xdut.e1) - v(xdut.xtail.xside1.xu17.e)
let vce_tail = vce_tail * (vce_tail le probe) + probe * (vce_tail gt probe)
let probe = v(xdut.e1) - v(xdut.xtail.xside1.xu18.e)
let vce_tail = vce_tail * (vce_tail le probe) + probe * (vce_tail gt probe)
let probe = v(xdut.e1) - v(xdut.xtail.xside1.xu19.e)
let vce_tail = vce_tail * (vce_tail le probe) + probe * (vce_tail gt probe)
let probe = v(xdut.e1) - v(xdut.xtail.xside1.xu20.e)
let vce_tail = vce_tail * (vce_tail le probe) + probe * (vce_tail gt probe)
let probe = v(xdut.e1) - v(xdut.xtail.xside1.xu21.e)
let vce_tail = vce_tail * (vce_tail le probe) + probe * (vce_tail gt probe)
let probe = v(xdut.e1) - v(xdut.xtail.xside1.xu22.e)
let vce_tail = vce_tail * (vce_tail le probe) + probe * (vce_tail gt probe)
let probe = v(xdut.e1) - v(xdut.xtail.xside1.xu23.e)
let vce_tail = vce_tail * (vce_tail le probe) + probe * (vce_tail gt probe)
let probe = v(xdut.e1) - v(xdut.xtail.xside1.xu24.e)
let vce_tail = vce_tail * (vce_tail le probe) + probe * (vce_tail gt probe)
let probe = v(xdut.e1) - v(xdut.xtail.xside1.xu25.e)
let vce_tail = vce_tail * (vce_tail le probe) + probe * (vce_tail gt probe)
let probe = v(xdut.e1) - v(xdut.xtail.xside1.xu26.e)
let vce_tail = vce_tail * (vce_tail le probe) + probe * (vce_tail gt probe)
let probe = v(xdut.e1) - v(xdut.xtail.xside1.xu27.e)
let vce_tail = vce_tail * (vce_tail le probe) + probe * (vce_tail gt probe)
let probe = v(xdut.e1) - v(xdut.xtail.xside1.xu28.e)
let vce_tail = vce_tail * (vce_tail le probe) + probe * (vce_tail gt probe)
let probe = v(xdut.e1) - v(xdut.xtail.xside1.xu29.e)
let vce_tail = vce_tail * (vce_tail le probe) + probe * (vce_tail gt probe)
let probe = v(xdut.e1) - v(xdut.xtail.xside1.xu30.e)
let vce_tail = vce_tail * (vce_tail le probe) + probe * (vce_tail gt probe)
let probe = v(xdut.e1) - v(xdut.xtail.xside1.xu31.e)
let vce_tail = vce_tail * (vce_tail le probe) + probe * (vce_tail gt probe)
let probe = v(xdut.e1) - v(xdut.xtail.xside1.xu32.e)
let vce_tail = vce_tail * (vce_tail le probe) + probe * (vce_tail gt probe)
let probe = v(xdut.e1) - v(xdut.xtail.xside1.xu33.e)
let vce_tail = vce_tail * (vce_tail le probe) + probe * (vce_tail gt probe)
let probe = v(xdut.e1) - v(xdut.xtail.xside1.xu34.e)
let vce_tail = vce_tail * (vce_tail le probe) + probe * (vce_tail gt probe)
let probe = v(xdut.e1) - v(xdut.xtail.xside1.xu35.e)
let vce_tail = vce_tail * (vce_tail le probe) + probe * (vce_tail gt probe)
let probe = v(xdut.e1) - v(xdut.xtail.xside1.xu36.e)
let vce_tail = vce_tail * (vce_tail le probe) + probe * (vce_tail gt probe)
let probe = v(xdut.e1) - v(xdut.xtail.xside1.xu37.e)
let vce_tail = vce_tail * (vce_tail le probe) + probe * (vce_tail gt probe)
let probe = v(xdut.e1) - v(xdut.xtail.xside1.xu38.e)
let vce_tail = vce_tail * (vce_tail le probe) + probe * (vce_tail gt probe)
let probe = v(xdut.e1) - v(xdut.xtail.xside1.xu39.e)
let vce_tail = vce_tail * (vce_tail le probe) + probe * (vce_tail gt probe)
let probe = v(xdut.e1) - v(xdut.xtail.xside1.xu40.e)
let vce_tail = vce_tail * (vce_tail le probe) + probe * (vce_tail gt probe)
let probe = v(xdut.e1) - v(xdut.xtail.xside1.xu41.e)
let vce_tail = vce_tail * (vce_tail le probe) + probe * (vce_tail gt probe)
let probe = v(xdut.e1) - v(xdut.xtail.xside1.xu42.e)
let vce_tail = vce_tail * (vce_tail le probe) + probe * (vce_tail gt probe)
let probe = v(xdut.e1) - v(xdut.xtail.xside1.xu43.e)
let vce_tail = vce_tail * (vce_tail le probe) + probe * (vce_tail gt probe)
let probe = v(xdut.e1) - v(xdut.xtail.xside1.xu44.e)
let vce_tail = vce_tail * (vce_tail le probe) + probe * (vce_tail gt probe)
let probe = v(xdut.e1) - v(xdut.xtail.xside1.xu45.e)
let vce_tail = vce_tail * (vce_tail le probe) + probe * (vce_tail gt probe)
let probe = v(xdut.e1) - v(xdut.xtail.xside1.xu46.e)
let vce_tail = vce_tail * (vce_tail le probe) + probe * (vce_tail gt probe)
let probe = v(xdut.e1) - v(xdut.xtail.xside1.xu47.e)
let vce_tail = vce_tail * (vce_tail le probe) + probe * (vce_tail gt probe)
let probe = v(xdut.e1) - v(xdut.xtail.xside1.xu48.e)
let vce_tail = vce_tail * (vce_tail le probe) + probe * (vce_tail gt probe)
let probe = v(xdut.e1) - v(xdut.xtail.xside1.xu49.e)
let vce_tail = vce_tail * (vce_tail le probe) + probe * (vce_tail gt probe)
let probe = v(xdut.e1) - v(xdut.xtail.xside1.xu50.e)
let vce_tail = vce_tail * (vce_tail le probe) + probe * (vce_tail gt probe)
let probe = v(xdut.e1) - v(xdut.xtail.xside1.xu51.e)
let vce_tail = vce_tail * (vce_tail le probe) + probe * (vce_tail gt probe)
let probe = v(xdut.e1) - v(xdut.xtail.xside1.xu52.e)
let vce_tail = vce_tail * (vce_tail le probe) + probe * (vce_tail gt probe)
let probe = v(xdut.e1) - v(xdut.xtail.xside1.xu53.e)
let vce_tail = vce_tail * (vce_tail le probe) + probe * (vce_tail gt probe)
let probe = v(xdut.e1) - v(xdut.xtail.xside1.xu54.e)
let vce_tail = vce_tail * (vce_tail le probe) + probe * (vce_tail gt probe)
let probe = v(xdut.e1) - v(xdut.xtail.xside1.xu55.e)
let vce_tail = vce_tail * (vce_tail le probe) + probe * (vce_tail gt probe)
let probe = v(xdut.e1) - v(xdut.xtail.xside1.xu56.e)
let vce_tail = vce_tail * (vce_tail le probe) + probe * (vce_tail gt probe)
let probe = v(xdut.e1) - v(xdut.xtail.xside1.xu57.e)
let vce_tail = vce_tail * (vce_tail le probe) + probe * (vce_tail gt probe)
let probe = v(xdut.e1) - v(xdut.xtail.xside1.xu58.e)
let vce_tail = vce_tail * (vce_tail le probe) + probe * (vce_tail gt probe)
let probe = v(xdut.e1) - v(xdut.xtail.xside1.xu59.e)
let vce_tail = vce_tail * (vce_tail le probe) + probe * (vce_tail gt probe)
let probe = v(xdut.e1) - v(xdut.xtail.xside1.xu60.e)
let vce_tail = vce_tail * (vce_tail le probe) + probe * (vce_tail gt probe)
let probe = v(xdut.e1) - v(xdut.xtail.xside1.xu61.e)
let vce_tail = vce_tail * (vce_tail le probe) + probe * (vce_tail gt probe)
let probe = v(xdut.e1) - v(xdut.xtail.xside1.xu62.e)
let vce_tail = vce_tail * (vce_tail le probe) + probe * (vce_tail gt probe)
let probe = v(xdut.e1) - v(xdut.xtail.xside1.xu63.e)
let vce_tail = vce_tail * (vce_tail le probe) + probe * (vce_tail gt probe)
let probe = v(xdut.e1) - v(xdut.xtail.xside1.xu64.e)
let vce_tail = vce_tail * (vce_tail le probe) + probe * (vce_tail gt probe)
let probe = v(xdut.e1) - v(xdut.xtail.xside1.xu65.e)
let vce_tail = vce_tail * (vce_tail le probe) + probe * (vce_tail gt probe)
let probe = v(xdut.e1) - v(xdut.xtail.xside1.xu66.e)
let vce_tail = vce_tail * (vce_tail le probe) + probe * (vce_tail gt probe)
let probe = v(xdut.e1) - v(xdut.xtail.xside1.xu67.e)
let vce_tail = vce_tail * (vce_tail le probe) + probe * (vce_tail gt probe)
let probe = v(xdut.e1) - v(xdut.xtail.xside1.xu68.e)
let vce_tail = vce_tail * (vce_tail le probe) + probe * (vce_tail gt probe)
let probe = v(xdut.e1) - v(xdut.xtail.xside1.xu69.e)
let vce_tail = vce_tail * (vce_tail le probe) + probe * (vce_tail gt probe)
let probe = v(xdut.e1) - v(xdut.xtail.xside1.xu70.e)
let vce_tail = vce_tail * (vce_tail le probe) + probe * (vce_tail gt probe)
let probe = v(xdut.e1) - v(xdut.xtail.xside1.xu71.e)
let vce_tail = vce_tail * (vce_tail le probe) + probe * (vce_tail gt probe)
let probe = v(xdut.e1) - v(xdut.xtail.xside1.xu72.e)
let vce_tail = vce_tail * (vce_tail le probe) + probe * (vce_tail gt probe)
let probe = v(xdut.e1) - v(xdut.xtail.xside1.xu73.e)
let vce_tail = vce_tail * (vce_tail le probe) + probe * (vce_tail gt probe)
let probe = v(xdut.e1) - v(xdut.xtail.xside1.xu74.e)
let vce_tail = vce_tail * (vce_tail le probe) + probe * (vce_tail gt probe)
let probe = v(xdut.e1) - v(xdut.xtail.xside1.xu75.e)
let vce_tail = vce_tail * (vce_tail le probe) + probe * (vce_tail gt probe)
let probe = v(xdut.e1) - v(xdut.xtail.xside1.xu76.e)
let vce_tail = vce_tail * (vce_tail le probe) + probe * (vce_tail gt probe)
let probe = v(xdut.e1) - v(xdut.xtail.xside1.xu77.e)
let vce_tail = vce_tail * (vce_tail le probe) + probe * (vce_tail gt probe)
let probe = v(xdut.e1) - v(xdut.xtail.xside1.xu78.e)
let vce_tail = vce_tail * (vce_tail le probe) + probe * (vce_tail gt probe)
let probe = v(xdut.e1) - v(xdut.xtail.xside1.xu79.e)
let vce_tail = vce_tail * (vce_tail le probe) + probe * (vce_tail gt probe)
let probe = v(xdut.e1) - v(xdut.xtail.xside1.xu80.e)
let vce_tail = vce_tail * (vce_tail le probe) + probe * (vce_tail gt probe)
let probe = v(xdut.e2) - v(xdut.xtail.xside2.xu1.e)
let vce_tail = vce_tail * (vce_tail le probe) + probe * (vce_tail gt probe)
let probe = v(xdut.e2) - v(xdut.xtail.xside2.xu2.e)
let vce_tail = vce_tail * (vce_tail le probe) + probe * (vce_tail gt probe)
let probe = v(xdut.e2) - v(xdut.xtail.xside2.xu3.e)
let vce_tail = vce_tail * (vce_tail le probe) + probe * (vce_tail gt probe)
let probe = v(xdut.e2) - v(xdut.xtail.xside2.xu4.e)
let vce_tail = vce_tail * (vce_tail le probe) + probe * (vce_tail gt probe)
let probe = v(xdut.e2) - v(xdut.xtail.xside2.xu5.e)
let vce_tail = vce_tail * (vce_tail le probe) + probe * (vce_tail gt probe)
let probe = v(xdut.e2) - v(xdut.xtail.xside2.xu6.e)
let vce_tail = vce_tail * (vce_tail le probe) + probe * (vce_tail gt probe)
let probe = v(xdut.e2) - v(xdut.xtail.xside2.xu7.e)
let vce_tail = vce_tail * (vce_tail le probe) + probe * (vce_tail gt probe)
let probe = v(xdut.e2) - v(xdut.xtail.xside2.xu8.e)
let vce_tail = vce_tail * (vce_tail le probe) + probe * (vce_tail gt probe)
let probe = v(xdut.e2) - v(xdut.xtail.xside2.xu9.e)
let vce_tail = vce_tail * (vce_tail le probe) + probe * (vce_tail gt probe)
let probe = v(xdut.e2) - v(xdut.xtail.xside2.xu10.e)
let vce_tail = vce_tail * (vce_tail le probe) + probe * (vce_tail gt probe)
let probe = v(xdut.e2) - v(xdut.xtail.xside2.xu11.e)
let vce_tail = vce_tail * (vce_tail le probe) + probe * (vce_tail gt probe)
let probe = v(xdut.e2) - v(xdut.xtail.xside2.xu12.e)
let vce_tail = vce_tail * (vce_tail le probe) + probe * (vce_tail gt probe)
let probe = v(xdut.e2) - v(xdut.xtail.xside2.xu13.e)
let vce_tail = vce_tail * (vce_tail le probe) + probe * (vce_tail gt probe)
let probe = v(xdut.e2) - v(xdut.xtail.xside2.xu14.e)
let vce_tail = vce_tail * (vce_tail le probe) + probe * (vce_tail gt probe)
let probe = v(xdut.e2) - v(xdut.xtail.xside2.xu15.e)
let vce_tail = vce_tail * (vce_tail le probe) + probe * (vce_tail gt probe)
let probe = v(xdut.e2) - v(xdut.xtail.xside2.xu16.e)
let vce_tail = vce_tail * (vce_tail le probe) + probe * (vce_tail gt probe)
let probe = v(xdut.e2) - v(xdut.xtail.xside2.xu17.e)
let vce_tail = vce_tail * (vce_tail le probe) + probe * (vce_tail gt probe)
let probe = v(xdut.e2) - v(xdut.xtail.xside2.xu18.e)
let vce_tail = vce_tail * (vce_tail le probe) + probe * (vce_tail gt probe)
let probe = v(xdut.e2) - v(xdut.xtail.xside2.xu19.e)
let vce_tail = vce_tail * (vce_tail le probe) + probe * (vce_tail gt probe)
let probe = v(xdut.e2) - v(xdut.xtail.xside2.xu20.e)
let vce_tail = vce_tail * (vce_tail le probe) + probe * (vce_tail gt probe)
let probe = v(xdut.e2) - v(xdut.xtail.xside2.xu21.e)
let vce_tail = vce_tail * (vce_tail le probe) + probe * (vce_tail gt probe)
let probe = v(xdut.e2) - v(xdut.xtail.xside2.xu22.e)
let vce_tail = vce_tail * (vce_tail le probe) + probe * (vce_tail gt probe)
let probe = v(xdut.e2) - v(xdut.xtail.xside2.xu23.e)
let vce_tail = vce_tail * (vce_tail le probe) + probe * (vce_tail gt probe)
let probe = v(xdut.e2) - v(xdut.xtail.xside2.xu24.e)
let vce_tail = vce_tail * (vce_tail le probe) + probe * (vce_tail gt probe)
let probe = v(xdut.e2) - v(xdut.xtail.xside2.xu25.e)
let vce_tail = vce_tail * (vce_tail le probe) + probe * (vce_tail gt probe)
let probe = v(xdut.e2) - v(xdut.xtail.xside2.xu26.e)
let vce_tail = vce_tail * (vce_tail le probe) + probe * (vce_tail gt probe)
let probe = v(xdut.e2) - v(xdut.xtail.xside2.xu27.e)
let vce_tail = vce_tail * (vce_tail le probe) + probe * (vce_tail gt probe)
let probe = v(xdut.e2) - v(xdut.xtail.xside2.xu28.e)
let vce_tail = vce_tail * (vce_tail le probe) + probe * (vce_tail gt probe)
let probe = v(xdut.e2) - v(xdut.xtail.xside2.xu29.e)
let vce_tail = vce_tail * (vce_tail le probe) + probe * (vce_tail gt probe)
let probe = v(xdut.e2) - v(xdut.xtail.xside2.xu30.e)
let vce_tail = vce_tail * (vce_tail le probe) + probe * (vce_tail gt probe)
let probe = v(xdut.e2) - v(xdut.xtail.xside2.xu31.e)
let vce_tail = vce_tail * (vce_tail le probe) + probe * (vce_tail gt probe)
let probe = v(xdut.e2) - v(xdut.xtail.xside2.xu32.e)
let vce_tail = vce_tail * (vce_tail le probe) + probe * (vce_tail gt probe)
let probe = v(xdut.e2) - v(xdut.xtail.xside2.xu33.e)
let vce_tail = vce_tail * (vce_tail le probe) + probe * (vce_tail gt probe)
let probe = v(xdut.e2) - v(xdut.xtail.xside2.xu34.e)
let vce_tail = vce_tail * (vce_tail le probe) + probe * (vce_tail gt probe)
let probe = v(xdut.e2) - v(xdut.xtail.xside2.xu35.e)
let vce_tail = vce_tail * (vce_tail le probe) + probe * (vce_tail gt probe)
let probe = v(xdut.e2) - v(xdut.xtail.xside2.xu36.e)
let vce_tail = vce_tail * (vce_tail le probe) + probe * (vce_tail gt probe)
let probe = v(xdut.e2) - v(xdut.xtail.xside2.xu37.e)
let vce_tail = vce_tail * (vce_tail le probe) + probe * (vce_tail gt probe)
let probe = v(xdut.e2) - v(xdut.xtail.xside2.xu38.e)
let vce_tail = vce_tail * (vce_tail le probe) + probe * (vce_tail gt probe)
let probe = v(xdut.e2) - v(xdut.xtail.xside2.xu39.e)
let vce_tail = vce_tail * (vce_tail le probe) + probe * (vce_tail gt probe)
let probe = v(xdut.e2) - v(xdut.xtail.xside2.xu40.e)
let vce_tail = vce_tail * (vce_tail le probe) + probe * (vce_tail gt probe)
let probe = v(xdut.e2) - v(xdut.xtail.xside2.xu41.e)
let vce_tail = vce_tail * (vce_tail le probe) + probe * (vce_tail gt probe)
let probe = v(xdut.e2) - v(xdut.xtail.xside2.xu42.e)
let vce_tail = vce_tail * (vce_tail le probe) + probe * (vce_tail gt probe)
let probe = v(xdut.e2) - v(xdut.xtail.xside2.xu43.e)
let vce_tail = vce_tail * (vce_tail le probe) + probe * (vce_tail gt probe)
let probe = v(xdut.e2) - v(xdut.xtail.xside2.xu44.e)
let vce_tail = vce_tail * (vce_tail le probe) + probe * (vce_tail gt probe)
let probe = v(xdut.e2) - v(xdut.xtail.xside2.xu45.e)
let vce_tail = vce_tail * (vce_tail le probe) + probe * (vce_tail gt probe)
let probe = v(xdut.e2) - v(xdut.xtail.xside2.xu46.e)
let vce_tail = vce_tail * (vce_tail le probe) + probe * (vce_tail gt probe)
let probe = v(xdut.e2) - v(xdut.xtail.xside2.xu47.e)
let vce_tail = vce_tail * (vce_tail le probe) + probe * (vce_tail gt probe)
let probe = v(xdut.e2) - v(xdut.xtail.xside2.xu48.e)
let vce_tail = vce_tail * (vce_tail le probe) + probe * (vce_tail gt probe)
let probe = v(xdut.e2) - v(xdut.xtail.xside2.xu49.e)
let vce_tail = vce_tail * (vce_tail le probe) + probe * (vce_tail gt probe)
let probe = v(xdut.e2) - v(xdut.xtail.xside2.xu50.e)
let vce_tail = vce_tail * (vce_tail le probe) + probe * (vce_tail gt probe)
let probe = v(xdut.e2) - v(xdut.xtail.xside2.xu51.e)
let vce_tail = vce_tail * (vce_tail le probe) + probe * (vce_tail gt probe)
let probe = v(xdut.e2) - v(xdut.xtail.xside2.xu52.e)
let vce_tail = vce_tail * (vce_tail le probe) + probe * (vce_tail gt probe)
let probe = v(xdut.e2) - v(xdut.xtail.xside2.xu53.e)
let vce_tail = vce_tail * (vce_tail le probe) + probe * (vce_tail gt probe)
let probe = v(xdut.e2) - v(xdut.xtail.xside2.xu54.e)
let vce_tail = vce_tail * (vce_tail le probe) + probe * (vce_tail gt probe)
let probe = v(xdut.e2) - v(xdut.xtail.xside2.xu55.e)
let vce_tail = vce_tail * (vce_tail le probe) + probe * (vce_tail gt probe)
let probe = v(xdut.e2) - v(xdut.xtail.xside2.xu56.e)
let vce_tail = vce_tail * (vce_tail le probe) + probe * (vce_tail gt probe)
let probe = v(xdut.e2) - v(xdut.xtail.xside2.xu57.e)
let vce_tail = vce_tail * (vce_tail le probe) + probe * (vce_tail gt probe)
let probe = v(xdut.e2) - v(xdut.xtail.xside2.xu58.e)
let vce_tail = vce_tail * (vce_tail le probe) + probe * (vce_tail gt probe)
let probe = v(xdut.e2) - v(xdut.xtail.xside2.xu59.e)
let vce_tail = vce_tail * (vce_tail le probe) + probe * (vce_tail gt probe)
let probe = v(xdut.e2) - v(xdut.xtail.xside2.xu60.e)
let vce_tail = vce_tail * (vce_tail le probe) + probe * (vce_tail gt probe)
let probe = v(xdut.e2) - v(xdut.xtail.xside2.xu61.e)
let vce_tail = vce_tail * (vce_tail le probe) + probe * (vce_tail gt probe)
let probe = v(xdut.e2) - v(xdut.xtail.xside2.xu62.e)
let vce_tail = vce_tail * (vce_tail le probe) + probe * (vce_tail gt probe)
let probe = v(xdut.e2) - v(xdut.xtail.xside2.xu63.e)
let vce_tail = vce_tail * (vce_tail le probe) + probe * (vce_tail gt probe)
let probe = v(xdut.e2) - v(xdut.xtail.xside2.xu64.e)
let vce_tail = vce_tail * (vce_tail le probe) + probe * (vce_tail gt probe)
let probe = v(xdut.e2) - v(xdut.xtail.xside2.xu65.e)
let vce_tail = vce_tail * (vce_tail le probe) + probe * (vce_tail gt probe)
let probe = v(xdut.e2) - v(xdut.xtail.xside2.xu66.e)
let vce_tail = vce_tail * (vce_tail le probe) + probe * (vce_tail gt probe)
let probe = v(xdut.e2) - v(xdut.xtail.xside2.xu67.e)
let vce_tail = vce_tail * (vce_tail le probe) + probe * (vce_tail gt probe)
let probe = v(xdut.e2) - v(xdut.xtail.xside2.xu68.e)
let vce_tail = vce_tail * (vce_tail le probe) + probe * (vce_tail gt probe)
let probe = v(xdut.e2) - v(xdut.xtail.xside2.xu69.e)
let vce_tail = vce_tail * (vce_tail le probe) + probe * (vce_tail gt probe)
let probe = v(xdut.e2) - v(xdut.xtail.xside2.xu70.e)
let vce_tail = vce_tail * (vce_tail le probe) + probe * (vce_tail gt probe)
let probe = v(xdut.e2) - v(xdut.xtail.xside2.xu71.e)
let vce_tail = vce_tail * (vce_tail le probe) + probe * (vce_tail gt probe)
let probe = v(xdut.e2) - v(xdut.xtail.xside2.xu72.e)
let vce_tail = vce_tail * (vce_tail le probe) + probe * (vce_tail gt probe)
let probe = v(xdut.e2) - v(xdut.xtail.xside2.xu73.e)
let vce_tail = vce_tail * (vce_tail le probe) + probe * (vce_tail gt probe)
let probe = v(xdut.e2) - v(xdut.xtail.xside2.xu74.e)
let vce_tail = vce_tail * (vce_tail le probe) + probe * (vce_tail gt probe)
let probe = v(xdut.e2) - v(xdut.xtail.xside2.xu75.e)
let vce_tail = vce_tail * (vce_tail le probe) + probe * (vce_tail gt probe)
let probe = v(xdut.e2) - v(xdut.xtail.xside2.xu76.e)
let vce_tail = vce_tail * (vce_tail le probe) + probe * (vce_tail gt probe)
let probe = v(xdut.e2) - v(xdut.xtail.xside2.xu77.e)
let vce_tail = vce_tail * (vce_tail le probe) + probe * (vce_tail gt probe)
let probe = v(xdut.e2) - v(xdut.xtail.xside2.xu78.e)
let vce_tail = vce_tail * (vce_tail le probe) + probe * (vce_tail gt probe)
let probe = v(xdut.e2) - v(xdut.xtail.xside2.xu79.e)
let vce_tail = vce_tail * (vce_tail le probe) + probe * (vce_tail gt probe)
let probe = v(xdut.e2) - v(xdut.xtail.xside2.xu80.e)
let vce_tail = vce_tail * (vce_tail le probe) + probe * (vce_tail gt probe)
* end of npn13G2 probes

* The windows overlap the pd edges by 10 ns so that each edge counts in both.
meas tran vce_first max vce from=0 to=2.51u
meas tran vce_second max vce from=3.49u to=6.6u
let vce_on_v = vce_first * (vce_first ge vce_second) + vce_second * (vce_first lt vce_second)
meas tran vce_pd_v max vce from=2.49u to=3.51u
print vce_on_v

* least tail collector-emitter voltage, settled
meas tran tail_high min vce_tail from=1.3u to=1.5u
meas tran tail_low min vce_tail from=2.3u to=2.5u
meas tran tail_released min vce_tail from=4.3u to=4.5u
meas tran tail_restarted min vce_tail from=6.4u to=6.6u
let vce_tail_min_v = tail_high * (tail_high le tail_low) + tail_low * (tail_high gt tail_low)
let vce_tail_min_v = vce_tail_min_v * (vce_tail_min_v le tail_released) + tail_released * (vce_tail_min_v gt tail_released)
let vce_tail_min_v = vce_tail_min_v * (vce_tail_min_v le tail_restarted) + tail_restarted * (vce_tail_min_v gt tail_restarted)
print vce_tail_min_v

* waveforms for the datasheet's plot
set wr_singlescale
set wr_vecnames
wrdata modes.txt vocm vce idd v(range) v(pd)
.endc
.end
