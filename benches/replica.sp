ola_replica bench: time to threshold at codes 0, 26 and 63 against ideal capacitors
.param ck=2.55p

vsup vdd 0 {vdd}

* fref at 32 MHz, rising edges from 10 ns
vfref fref_src 0 pulse(0 {vdd} 10n 0.1n 0.1n 15.525n 31.25n)
rfref fref_src fref 100

* one trial as the tuner runs it
* rst is high for the first 4 periods and the trial bits settle inside it. charge
* rises 0.3 ns after the edge at 135 ns, as from a flip-flop, and stays high for 40
* periods instead of 16, so code 63 still reaches the threshold with R and C high.
* The next reset follows, 4 periods long, for the residual on the node and tap.
vrst rst_src 0 pwl(0 {vdd} 135.3n {vdd} 135.4n 0 1385.3n 0 1385.4n {vdd})
vcharge charge_src 0 pwl(0 0 135.3n 0 135.4n {vdd} 1385.3n {vdd} 1385.4n 0)
vtrial trial_src 0 pwl(0 0 60n 0 60.1n {vdd})

* C_k at this corner from three of the filter's MIM units
vck ckref 0 dc 0 ac 1
xck1 ckref 0 sky130_fd_pr__cap_mim_m3_1 w=20.47 l=20.47
xck2 ckref 0 sky130_fd_pr__cap_mim_m3_1 w=20.47 l=20.47
xck3 ckref 0 sky130_fd_pr__cap_mim_m3_1 w=20.47 l=20.47

* code 0, the replica and the same network on an ideal capacitor
rrst0 rst_src rst0 500
rcharge0 charge_src charge0 500
rtrial0_5 0 trial0_5 500
rtrial0_4 0 trial0_4 500
rtrial0_3 0 trial0_3 500
rtrial0_2 0 trial0_2 500
rtrial0_1 0 trial0_1 500
rtrial0_0 0 trial0_0 500
xr0 fref rst0 charge0 trial0_5 trial0_4 trial0_3 trial0_2 trial0_1 trial0_0 above0 vdd 0 ola_replica
xi0 fref rst0 charge0 nodei0 abovei0 vdd 0 ola_replica_charge
ci0 nodei0 0 {(0.675+0.0125*0)*ck}
xload0 above0 0 0 0 vdd vdd q0 sky130_fd_sc_hd__dfxtp_1
xloadi0 abovei0 0 0 0 vdd vdd qi0 sky130_fd_sc_hd__dfxtp_1

* code 26, the replica and the same network on an ideal capacitor
rrst26 rst_src rst26 500
rcharge26 charge_src charge26 500
rtrial26_5 0 trial26_5 500
rtrial26_4 trial_src trial26_4 500
rtrial26_3 trial_src trial26_3 500
rtrial26_2 0 trial26_2 500
rtrial26_1 trial_src trial26_1 500
rtrial26_0 0 trial26_0 500
xr26 fref rst26 charge26 trial26_5 trial26_4 trial26_3 trial26_2 trial26_1 trial26_0 above26 vdd 0 ola_replica
xi26 fref rst26 charge26 nodei26 abovei26 vdd 0 ola_replica_charge
ci26 nodei26 0 {(0.675+0.0125*26)*ck}
xload26 above26 0 0 0 vdd vdd q26 sky130_fd_sc_hd__dfxtp_1
xloadi26 abovei26 0 0 0 vdd vdd qi26 sky130_fd_sc_hd__dfxtp_1

* code 63, the replica and the same network on an ideal capacitor
rrst63 rst_src rst63 500
rcharge63 charge_src charge63 500
rtrial63_5 trial_src trial63_5 500
rtrial63_4 trial_src trial63_4 500
rtrial63_3 trial_src trial63_3 500
rtrial63_2 trial_src trial63_2 500
rtrial63_1 trial_src trial63_1 500
rtrial63_0 trial_src trial63_0 500
xr63 fref rst63 charge63 trial63_5 trial63_4 trial63_3 trial63_2 trial63_1 trial63_0 above63 vdd 0 ola_replica
xi63 fref rst63 charge63 nodei63 abovei63 vdd 0 ola_replica_charge
ci63 nodei63 0 {(0.675+0.0125*63)*ck}
xload63 above63 0 0 0 vdd vdd q63 sky130_fd_sc_hd__dfxtp_1
xloadi63 abovei63 0 0 0 vdd vdd qi63 sky130_fd_sc_hd__dfxtp_1

.control
ac lin 1 1meg 1meg
let ck_measured = abs(imag(i(vck))) / (2 * pi * 1e6)
let ck_pf = 1e12 * ck_measured
echo "ck_pf = $&ck_pf"
alterparam ck = $&ck_measured
reset
save vdd fref charge0 xr0.node xr0.xcharge.tap nodei0 xi0.tap xr26.node xr26.xcharge.tap nodei26 xi26.tap xr63.node xr63.xcharge.tap nodei63 xi63.tap
tran 0.1n 1.52u 0 0.2n
let supply = v(vdd)
let clock = v(fref)
let charge = v(charge0)
let node_r0 = v(xr0.node)
let tap_r0 = v(xr0.xcharge.tap)
let node_i0 = v(nodei0)
let tap_i0 = v(xi0.tap)
let node_r26 = v(xr26.node)
let tap_r26 = v(xr26.xcharge.tap)
let node_i26 = v(nodei26)
let tap_i26 = v(xi26.tap)
let node_r63 = v(xr63.node)
let tap_r63 = v(xr63.xcharge.tap)
let node_i63 = v(nodei63)
let tap_i63 = v(xi63.tap)
set wr_singlescale
set wr_vecnames
wrdata replica.dat supply clock charge node_r0 tap_r0 node_i0 tap_i0 node_r26 tap_r26 node_i26 tap_i26 node_r63 tap_r63 node_i63 tap_i63
.endc
.end
