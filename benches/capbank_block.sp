ola_capbank block bench
.param vcm={0.36*vdd}

vsup vdd 0 {vdd}
vcmsrc cm 0 {vcm}

* on state, output driven, summing nodes held at VCM
vouton outon cm 0 ac 1
xon outon outon sumonp sumonn vdd vdd 0 ola_capbank lead=150
vsumonp sumonp cm 0
vsumonn sumonn cm 0

* the same MIM units alone, for the ideal branch
vref ref cm 0 ac 1
xref1 ref cm sky130_fd_pr__cap_mim_m3_1 w=20.79 l=20.79
xref2 ref cm sky130_fd_pr__cap_mim_m3_1 w=20.79 l=20.79
xref3 ref cm sky130_fd_pr__cap_mim_m3_1 w=20.79 l=20.79

* off state, load on the output and on the summing node
voutoff outoff cm 0 ac 1
xoffout outoff outoff sumoffp sumoffn 0 vdd 0 ola_capbank lead=150
vsumoffp sumoffp cm 0
vsumoffn sumoffn cm 0
vsumac sumac cm 0 ac 1
xoffsum cm cm sumac sumac 0 vdd 0 ola_capbank lead=150

* off state with the output 0.4 V either side of VCM
vswingp swingp cm 0.4
vswingn swingn cm -0.4
xswing swingp swingn swsump swsumn 0 vdd 0 ola_capbank lead=150
vswsump swsump cm 0
vswsumn swsumn cm 0

* on state, summing node 0.1 V above VCM
vhigh high cm 0.1
xhigh high high high high vdd vdd 0 ola_capbank lead=150

.control
op
let ov_mv = 1000 * (@m.xhigh.xswp.msky130_fd_pr__nfet_01v8_lvt[vgs] - @m.xhigh.xswp.msky130_fd_pr__nfet_01v8_lvt[vth])
echo "cap_sw_overdrive_mv = $&ov_mv"
let held_mv = 1000 * max(abs(v(xswing.topp) - v(swingp)), abs(v(xswing.topn) - v(swingn)))
let leak_na = 1e9 * max(abs(i(vswsump)), abs(i(vswsumn)))
echo "cap_off_charge_mv = $&held_mv"
echo "cap_off_leak_na = $&leak_na"

ac dec 20 1meg 100meg
let lead = 150
let z = v(outon) / i(vsumonp)
let zn = v(outon) / i(vsumonn)
let cref = imag(-i(vref)) / (2 * pi * frequency)
let zideal = lead + 1 / j(2 * pi * frequency * cref)
let err = 100 * abs(z - zideal) / abs(zideal)
let errn = 100 * abs(zn - zideal) / abs(zideal)
let err_worst = max(vecmax(err), vecmax(errn))
let ceq = -1 / (2 * pi * frequency * imag(z))
let req = real(z)
let c_on_pf = 1e12 * ceq[0]
let c_ref_pf = 1e12 * cref[0]
let r_on_ohm = req[20]
let r_on_100m = req[40]
let coff_out = imag(-i(voutoff)) / (2 * pi * frequency) / 2
let coff_sum = imag(-i(vsumac)) / (2 * pi * frequency) / 2
let coff_out_ff = 1e15 * coff_out[20]
let coff_sum_ff = 1e15 * coff_sum[20]
let coff_out_pct = 100 * coff_out[20] / cref[20]
let coff_sum_pct = 100 * coff_sum[20] / cref[20]
echo "cap_on_c_pf = $&c_on_pf"
echo "cap_ref_c_pf = $&c_ref_pf"
echo "cap_on_r_ohm = $&r_on_ohm"
echo "cap_on_r_100mhz_ohm = $&r_on_100m"
echo "cap_z_error_pct = $&err_worst"
echo "cap_off_out_ff = $&coff_out_ff"
echo "cap_off_sum_ff = $&coff_sum_ff"
echo "cap_off_out_pct = $&coff_out_pct"
echo "cap_off_sum_pct = $&coff_sum_pct"
.endc
.end
