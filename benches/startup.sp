ola_bias start-up from fast and slow supply ramps, loaded by the five op-amps
.param tramp=100n hold=0

xbias ib1 ib2 ib3 ib4 ib5 vcm vdd 0 ola_bias
vdd vdd 0 pwl(0 {hold*vdd} {tramp} {vdd})

* The reference also starts by itself from all nodes at 0 V, so a third run
* holds it in its zero-current state at full supply to exercise the start-up.
.ic v(xbias.np)={hold*vdd} v(xbias.nn)=0

* op-amp loads
* Each output drives an op-amp's own ibias diode and mirror gates, as in the filter.
* Inputs sit at vcm and the outputs are left to the op-amp's common-mode loop.
xamp1 vcm vcm o1p o1n vcm l1 vdd 0 ola_opamp
vm1 l1 ib1 0
xamp2 vcm vcm o2p o2n vcm ib2 vdd 0 ola_opamp
xamp3 vcm vcm o3p o3n vcm ib3 vdd 0 ola_opamp
xamp4 vcm vcm o4p o4n vcm ib4 vdd 0 ola_opamp
xamp5 vcm vcm o5p o5n vcm ib5 vdd 0 ola_opamp

.control
set margin = 1e9

* 1: fast ramp, 2: slow ramp, 3: held off at full supply
foreach case 1 2 3
  if $case = 2
    alterparam tramp=100u
    reset
  end
  if $case = 3
    alterparam tramp=100n
    alterparam hold=1
    reset
  end
  save vdd vcm i(vm1) i(vdd) ib1 ib2 ib3 ib4 ib5
  save @m.xbias.xmo1.msky130_fd_pr__nfet_01v8[vdsat] @m.xbias.xmo2.msky130_fd_pr__nfet_01v8[vdsat]
  save @m.xbias.xmo3.msky130_fd_pr__nfet_01v8[vdsat] @m.xbias.xmo4.msky130_fd_pr__nfet_01v8[vdsat]
  save @m.xbias.xmo5.msky130_fd_pr__nfet_01v8[vdsat]
  if $case = 2
    tran 20n 150u 0 100n uic
    set from = 140u
    set to = 150u
  else
    tran 2n 20u 0 20n uic
    set from = 18u
    set to = 20u
  end
  meas tran iref avg i(vm1) from=$from to=$to
  meas tran vcmout avg v(vcm) from=$from to=$to
  meas tran isupply avg i(vdd) from=$from to=$to
  let iref_ua = iref*1e6
  let isupply_ua = -isupply*1e6
  set iref_$case = "$&iref_ua"
  set vcm_$case = "$&vcmout"
  set isupply_$case = "$&isupply_ua"

  * sink saturation, xmo1 to xmo5
  foreach sink 1 2 3 4 5
    let vdsat = @m.xbias.xmo{$sink}.msky130_fd_pr__nfet_01v8[vdsat]
    meas tran sinkvds avg v(ib{$sink}) from=$from to=$to
    meas tran sinkvdsat avg vdsat from=$from to=$to
    let sink_mv = 1e3*(sinkvds - sinkvdsat)
    if sink_mv < $margin
      set margin = "$&sink_mv"
    end
  end
end

echo "iref_fast_ua = $iref_1"
echo "iref_slow_ua = $iref_2"
echo "iref_held_ua = $iref_3"
echo "isupply_fast_ua = $isupply_1"
echo "isupply_slow_ua = $isupply_2"
let iref_ua = $iref_2
if $iref_1 < $iref_2
  let iref_ua = $iref_1
end
if $iref_3 < iref_ua
  let iref_ua = $iref_3
end
let vcm_v = $vcm_2
if $vcm_1 < $vcm_2
  let vcm_v = $vcm_1
end
echo "iref_ua = $&iref_ua"
echo "vcm_v = $&vcm_v"
echo "sink_margin_mv = $margin"
.endc
.end
