OLA Leapfrog replica power-up: the comparator's held decision and the replica's idle current after supply ramps
.param tramp=1u

* The supply ramps from 0 V. fref starts 1 us after the ramp ends, so the
* comparator's held decision and the replica's idle current are read in the
* last 0.5 us before the first fref edge.
vsup vdd 0 pwl(0 0 {tramp} {vdd})
vfref fref_src 0 pulse(0 {vdd} {tramp+1u} 0.1n 0.1n 15.525n 31.25n)
rfref fref_src fref 100

* the replica as the idle tuner leaves it: rst, charge and the trial bus low
* vrep carries the replica's whole supply current.
vrep vdd vddr 0
xrep fref 0 0 0 0 0 0 0 0 above vddr 0 ola_replica

* the tuner's decision flip-flop, on the supply before the ammeter
xload fref above 0 0 vdd vdd q sky130_fd_sc_hd__dfxtp_1
cwire above 0 5f

.control
* a fast and a slow ramp; each case prints both figures, and each is judged
foreach ramp 1u 100u
  alterparam tramp=$ramp
  reset
  save vdd above i(vrep)
  let from = $ramp + 0.5u
  let to = $ramp + 0.999u
  let stop = $ramp + 1.5u
  * The latch starts near its balance point, so the step must be fine: at a
  * 50 ns maximum step the 1 us ramp at tt tipped it the other way, and 2 ns
  * reads within 10% of 0.5 ns.
  tran 0.5n $&stop 0 2n
  meas tran above_v max v(above) from=$&from to=$&to
  meas tran idle avg i(vrep) from=$&from to=$&to
  let above_mv = 1e3*above_v
  let idle_ua = 1e6*idle
  echo "above_mv = $&above_mv"
  echo "idle_ua = $&idle_ua"
end
.endc
.end
