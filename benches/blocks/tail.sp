* Tail bias block bring-up
.lib cornerMOShv.lib mos_tt
.lib cornerHBT.lib hbt_typ
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.param vdd=2.5
.csparam vsupply={vdd}
.include ../../cells/gs_tail.spice

* supply, ramped from zero in the transient only
vcc vcc 0 dc {vdd} pwl(0 0 200n {vdd})
vsense vcc vblock 0
iref vcc iref 100u

* pair emitters, e2 follows e1
ve1 e1 0 0.61
ee2 e2 0 e1 0 1

* bias link and power-down
vibias ibias 0 1.5
vpd pd 0 dc 0 pulse(0 {vdd} 500n 1n 1n 300n 2u)

vtrack track 0 1.0
xtail e1 e2 iref ibias track pd vblock 0 gs_tail

.control
* tail units per side, equal to TAIL_UNITS of the arrays script
let units = 80

* enabled
op
set enabled = $curplot
dc ve1 0.45 0.8 0.01
set sweep_e = $curplot
dc vibias 1.0 $&vsupply 0.01
set sweep_ibias = $curplot

* powered down, ibias node at the supply
alter vpd dc = $&vsupply
alter vibias dc = $&vsupply
op
set disabled = $curplot

* supply ramp, then pd high at 500 ns and low at 800 ns
alter vpd dc = 0
alter vibias dc = 1.5
tran 0.1n 1.1u
set ramp = $curplot

* collector-emitter voltages of every npn13G2 in each run
* hi is the greatest, lo the least tail value at each point
foreach run $enabled $sweep_e $sweep_ibias $disabled $ramp
  setplot $run
  let hi = vecmax(v(xtail.refc) - v(xtail.xuref.e))
  let vce = vecmax(v(xtail.biasc) - v(xtail.biase))
  if vce gt hi
    let hi = vce
  end
  let lo = v(e1) * 0 + 10
  let k = 1
  while k le const.units
    let vce1 = v(e1) - v(xtail.xside1.xu{$&k}.e)
    let vce2 = v(e2) - v(xtail.xside2.xu{$&k}.e)
    let vce = vecmax(vce1)
    if vce gt hi
      let hi = vce
    end
    let vce = vecmax(vce2)
    if vce gt hi
      let hi = vce
    end
    let lower = vce1 lt lo
    let lo = lower * vce1 + (1 - lower) * lo
    let lower = vce2 lt lo
    let lo = lower * vce2 + (1 - lower) * lo
    let k = k + 1
  end
end

* greatest values, enabled and powered down
setplot $enabled
let vce_max_v = hi
let other = {$sweep_e}.hi
if other gt vce_max_v
  let vce_max_v = other
end
let other = {$sweep_ibias}.hi
if other gt vce_max_v
  let vce_max_v = other
end
let vce_pd_max_v = {$disabled}.hi
let other = {$ramp}.hi
if other gt vce_pd_max_v
  let vce_pd_max_v = other
end

* enabled operating point
let itail1_ma = -i(ve1) * 1000
let itail2_ma = -i(ee2) * 1000
let ibias_ua = -i(vibias) * 1e6
let idd_bias_ma = i(vsense) * 1000
let vce_tail_min_v = lo

* unit count check
* The reference is one more unit at iref, so the emitter voltages of the units named above,
* over that of the reference, add up to itail / iref only if the loops reached every unit.
let k = 1
let sum = 0
while k le const.units
  let sum = sum + v(xtail.xside1.xu{$&k}.e)
  let k = k + 1
end
let units_covered = sum / v(xtail.xuref.e) / (itail1_ma / 0.1)
echo "units_covered = $&units_covered"

echo "itail1_ma = $&itail1_ma"
echo "itail2_ma = $&itail2_ma"
echo "ibias_ua = $&ibias_ua"
echo "vce_tail_min_v = $&vce_tail_min_v"
if abs(units_covered - 1) lt 0.005
  echo "vce_max_v = $&vce_max_v"
  echo "vce_pd_max_v = $&vce_pd_max_v"
else
  echo "vce_max_v = invalid, the unit count differs from the array"
  echo "vce_pd_max_v = invalid, the unit count differs from the array"
end
echo "idd_bias_ma = $&idd_bias_ma"

* output characteristic, both tails at the emitter voltage
setplot $sweep_e
let itail = -i(ve1) * 1000
meas dc itail_050_ma find itail at=0.5
meas dc itail_075_ma find itail at=0.75
meas dc vce_tail_min_050_v find lo at=0.5

* ibias against its node voltage
setplot $sweep_ibias
let ibias = -i(vibias) * 1e6
meas dc ibias_100_ua find ibias at=1.0
let ibias_vdd_ua = ibias[length(ibias) - 1]
echo "ibias_vdd_ua = $&ibias_vdd_ua"

* powered down
setplot $disabled
let itail_pd_ua = -(i(ve1) + i(ee2)) * 1e6
let ibias_pd_ua = -i(vibias) * 1e6
let idd_pd_ua = i(vsense) * 1e6
echo "itail_pd_ua = $&itail_pd_ua"
echo "ibias_pd_ua = $&ibias_pd_ua"
echo "idd_pd_ua = $&idd_pd_ua"

* supply ramp and pd pulse
setplot $ramp
let itail = -i(ve1) * 1000
meas tran itail_ramp_max_ma max itail from=0 to=500n
meas tran itail_pd_max_ma max itail from=510n to=800n
meas tran itail_end_ma find itail at=1.1u
.endc
.end
