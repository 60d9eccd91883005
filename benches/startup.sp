ola_bias start-up from fast and slow supply ramps
.param tramp=100n hold=0

xbias ib1 ib2 ib3 ib4 ib5 vcm vdd 0 ola_bias
vdd vdd 0 pwl(0 {hold*vdd} {tramp} {vdd})

* The reference also starts by itself from all nodes at 0 V, so a third run
* holds it in its zero-current state at full supply to exercise the start-up.
.ic v(xbias.np)={hold*vdd} v(xbias.nn)=0

* op-amp ibias diodes
xl1 l1 l1 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
vm1 l1 ib1 0
xl2 ib2 ib2 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xl3 ib3 ib3 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xl4 ib4 ib4 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xl5 ib5 ib5 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

.control
save vdd vcm i(vm1) i(vdd)

* fast ramp
tran 2n 20u 0 20n uic
meas tran ifast avg i(vm1) from=18u to=20u
meas tran vcmfast avg v(vcm) from=18u to=20u
meas tran supfast avg i(vdd) from=18u to=20u
let ifast_ua = ifast*1e6
let sfast_ua = -supfast*1e6
set ifast = "$&ifast_ua"
set vfast = "$&vcmfast"
set sfast = "$&sfast_ua"

* slow ramp
alterparam tramp=100u
reset
save vdd vcm i(vm1) i(vdd)
tran 20n 150u 0 100n uic
meas tran islow avg i(vm1) from=140u to=150u
meas tran vcmslow avg v(vcm) from=140u to=150u
meas tran supslow avg i(vdd) from=140u to=150u
let islow_ua = islow*1e6
let sslow_ua = -supslow*1e6
set islow = "$&islow_ua"
set sslow = "$&sslow_ua"
set vslow = "$&vcmslow"

* held off at full supply
alterparam hold=1
reset
save vdd vcm i(vm1) i(vdd)
tran 2n 20u 0 20n uic
meas tran iheld avg i(vm1) from=18u to=20u
let iheld_ua = iheld*1e6
set iheld = "$&iheld_ua"

echo "iref_fast_ua = $ifast"
echo "iref_slow_ua = $islow"
echo "iref_held_ua = $iheld"
echo "isupply_fast_ua = $sfast"
echo "isupply_slow_ua = $sslow"
let iref_ua = $islow
if ($ifast < $islow)
  let iref_ua = $ifast
end
if ($iheld < iref_ua)
  let iref_ua = $iheld
end
let vcm_v = $vslow
if ($vfast < $vslow)
  let vcm_v = $vfast
end
echo "iref_ua = $&iref_ua"
echo "vcm_v = $&vcm_v"
.endc
.end
