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
set above_worst = 0
set idle_worst = 0

* 1: fast ramp, 2: slow ramp
foreach case 1 2
  if $case = 2
    alterparam tramp=100u
    reset
  end
  save vdd above i(vrep)
  if $case = 2
    tran 10n 101.5u 0 50n
    set from = 100.5u
    set to = 100.999u
  else
    tran 1n 2.5u 0 5n
    set from = 1.5u
    set to = 1.999u
  end
  meas tran above_v max v(above) from=$from to=$to
  meas tran idle avg i(vrep) from=$from to=$to
  let above_mv = 1e3*above_v
  let idle_ua = 1e6*idle
  echo "case $case: above_mv = $&above_mv, idle_ua = $&idle_ua"
  if above_mv > $above_worst
    set above_worst = "$&above_mv"
  end
  if idle_ua > $idle_worst
    set idle_worst = "$&idle_ua"
  end
end

echo "above_mv = $above_worst"
echo "idle_ua = $idle_worst"
.endc
.end
