OLA Leapfrog pin figures: tester-pin pull-down current and vcm output resistance
vsup vdd 0 {vdd}

* one tester-pin pull-down of ola_leapfrog, its pin driven high
xpd pin vdd 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=10 ad=0.122 as=0.122 pd=1.42 ps=1.42
vpin pin 0 {vdd}

* the bias with its sinks held in saturation, and a test current into vcm
xbias ib1 ib2 ib3 ib4 ib5 vcm vdd 0 ola_bias
vib1 vdd ib1 0
vib2 vdd ib2 0
vib3 vdd ib3 0
vib4 vdd ib4 0
vib5 vdd ib5 0
itest 0 vcm dc 0 ac 1

.control
op
let pulldown_ua = -i(vpin) * 1e6
let vcm_v = v(vcm)
echo "pulldown_ua = $&pulldown_ua"
echo "vcm_v = $&vcm_v"
ac lin 1 1k 1k
let vcm_rout_kohm = mag(v(vcm)) / 1e3
echo "vcm_rout_kohm = $&vcm_rout_kohm"
.endc
.end
