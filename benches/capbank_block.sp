ola_capbank block bench
.param vcm={0.36*vdd}

vsup vdd 0 {vdd}
vcmsrc cm 0 {vcm}

* Every bank is at the nominal trim code 26 (011010), which gives C_k.

* on state, output driven, summing nodes held at VCM
vouton outon cm 0 ac 1
xon outon outon sumonp sumonn vdd 0 vdd vdd 0 vdd 0 vdd 0 ola_capbank lead=150
vsumonp sumonp cm 0
vsumonn sumonn cm 0

* the same MIM units alone, for the ideal branch
vref ref cm 0 ac 1
xref1 ref cm sky130_fd_pr__cap_mim_m3_1 w=20.79 l=20.79
xref2 ref cm sky130_fd_pr__cap_mim_m3_1 w=20.79 l=20.79
xref3 ref cm sky130_fd_pr__cap_mim_m3_1 w=20.79 l=20.79

* off state, load on the output and on the summing node
voutoff outoff cm 0 ac 1
xoffout outoff outoff sumoffp sumoffn 0 0 vdd vdd 0 vdd 0 vdd 0 ola_capbank lead=150
vsumoffp sumoffp cm 0
vsumoffn sumoffn cm 0
vsumac sumac cm 0 ac 1
xoffsum cm cm sumac sumac 0 0 vdd vdd 0 vdd 0 vdd 0 ola_capbank lead=150

* off state with the output 0.4 V either side of VCM
vswingp swingp cm 0.4
vswingn swingn cm -0.4
xswing swingp swingn swsump swsumn 0 0 vdd vdd 0 vdd 0 vdd 0 ola_capbank lead=150
vswsump swsump cm 0
vswsumn swsumn cm 0

* on state at code 63, so every trim switch is on, summing node 0.1 V above VCM
xhigh high high high high vdd vdd vdd vdd vdd vdd vdd vdd 0 ola_capbank lead=150

.control
op
let ov_mv = 1000 * (@m.xhigh.xswp.msky130_fd_pr__nfet_01v8_lvt[vgs] - @m.xhigh.xswp.msky130_fd_pr__nfet_01v8_lvt[vth])
echo "cap_sw_overdrive_mv = $&ov_mv"
let ov = vector(6)
let ov[0] = 1000 * (@m.xhigh.xtrim.xswp0.msky130_fd_pr__nfet_01v8_lvt[vgs] - @m.xhigh.xtrim.xswp0.msky130_fd_pr__nfet_01v8_lvt[vth])
let ov[1] = 1000 * (@m.xhigh.xtrim.xswp1.msky130_fd_pr__nfet_01v8_lvt[vgs] - @m.xhigh.xtrim.xswp1.msky130_fd_pr__nfet_01v8_lvt[vth])
let ov[2] = 1000 * (@m.xhigh.xtrim.xswp2.msky130_fd_pr__nfet_01v8_lvt[vgs] - @m.xhigh.xtrim.xswp2.msky130_fd_pr__nfet_01v8_lvt[vth])
let ov[3] = 1000 * (@m.xhigh.xtrim.xswp3.msky130_fd_pr__nfet_01v8_lvt[vgs] - @m.xhigh.xtrim.xswp3.msky130_fd_pr__nfet_01v8_lvt[vth])
let ov[4] = 1000 * (@m.xhigh.xtrim.xswp4.msky130_fd_pr__nfet_01v8_lvt[vgs] - @m.xhigh.xtrim.xswp4.msky130_fd_pr__nfet_01v8_lvt[vth])
let ov[5] = 1000 * (@m.xhigh.xtrim.xswp5.msky130_fd_pr__nfet_01v8_lvt[vgs] - @m.xhigh.xtrim.xswp5.msky130_fd_pr__nfet_01v8_lvt[vth])
let trim_ov_mv = vecmin(ov)
echo "cap_trim_overdrive_mv = $&trim_ov_mv"
let held = vector(14)
let held[0] = abs(v(xswing.topp) - v(swingp))
let held[1] = abs(v(xswing.topn) - v(swingn))
let held[2] = abs(v(xswing.xtrim.topp0) - v(swingp))
let held[3] = abs(v(xswing.xtrim.topn0) - v(swingn))
let held[4] = abs(v(xswing.xtrim.topp1) - v(swingp))
let held[5] = abs(v(xswing.xtrim.topn1) - v(swingn))
let held[6] = abs(v(xswing.xtrim.topp2) - v(swingp))
let held[7] = abs(v(xswing.xtrim.topn2) - v(swingn))
let held[8] = abs(v(xswing.xtrim.topp3) - v(swingp))
let held[9] = abs(v(xswing.xtrim.topn3) - v(swingn))
let held[10] = abs(v(xswing.xtrim.topp4) - v(swingp))
let held[11] = abs(v(xswing.xtrim.topn4) - v(swingn))
let held[12] = abs(v(xswing.xtrim.topp5) - v(swingp))
let held[13] = abs(v(xswing.xtrim.topn5) - v(swingn))
let held_mv = 1000 * vecmax(held)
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
