ola_gainbank block bench
.param vcm={0.36*vdd}

vsup vdd 0 {vdd}
vcmsrc cm 0 {vcm}
vtestp tp cm 1m
vtestn tn cm -1m

* one bank for each code, 1 mV across each side
x0 tp tn sum0p sum0n vdd 0 0 0 vdd 0 ola_gainbank
x1 tp tn sum1p sum1n 0 vdd 0 0 vdd 0 ola_gainbank
x2 tp tn sum2p sum2n 0 0 vdd 0 vdd 0 ola_gainbank
x3 tp tn sum3p sum3n 0 0 0 vdd vdd 0 ola_gainbank
vs0p sum0p cm 0
vs0n sum0n cm 0
vs1p sum1p cm 0
vs1n sum1n cm 0
vs2p sum2p cm 0
vs2n sum2n cm 0
vs3p sum3p cm 0
vs3n sum3n cm 0

* all strings off, input 0.4 V either side of VCM
vswingp swp cm 0.4
vswingn swn cm -0.4
xoff swp swn offp offn 0 0 0 0 vdd 0 ola_gainbank
voffp offp cm 0
voffn offn cm 0

* all switches on, summing node 0.1 V above VCM
vhigh high cm 0.1
xov high high high high vdd vdd vdd vdd vdd 0 ola_gainbank

.control
op
let total0 = abs(1m / i(vs0p))
let total1 = abs(1m / i(vs1p))
let total2 = abs(1m / i(vs2p))
let total3 = abs(1m / i(vs3p))
let step1 = 20 * log10((total0 + 25) / (total1 + 25))
let step2 = 20 * log10((total1 + 25) / (total2 + 25))
let step3 = 20 * log10((total2 + 25) / (total3 + 25))
let ideal = 20 * log10(2)
let error = max(max(abs(step1 - ideal), abs(step2 - ideal)), abs(step3 - ideal))
let leak_na = 1e9 * max(abs(i(voffp)), abs(i(voffn)))
let ov0 = @m.xov.xswp0.msky130_fd_pr__nfet_01v8_lvt[vgs] - @m.xov.xswp0.msky130_fd_pr__nfet_01v8_lvt[vth]
let ov3 = @m.xov.xswp3.msky130_fd_pr__nfet_01v8_lvt[vgs] - @m.xov.xswp3.msky130_fd_pr__nfet_01v8_lvt[vth]
let ov_mv = 1000 * min(ov0, ov3)
echo "gain_total0_ohm = $&total0"
echo "gain_total1_ohm = $&total1"
echo "gain_total2_ohm = $&total2"
echo "gain_total3_ohm = $&total3"
echo "step1_db = $&step1"
echo "step2_db = $&step2"
echo "step3_db = $&step3"
echo "step_error_db = $&error"
echo "gain_off_leak_na = $&leak_na"
echo "gain_sw_overdrive_mv = $&ov_mv"
.endc
.end
