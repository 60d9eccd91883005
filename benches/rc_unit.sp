OLA Leapfrog filter resistor and integrating capacitor units at the corner
* One 16 kOhm res_high_po_0p35 unit held at VCM with 10 mV across it, and the
* MIM unit of integrators 1 and 5 (20.47 um a side).
vsupply vdd 0 {vdd}
vcm cm 0 {0.36*vdd}
vsense cm rtop 0.01
xunit rtop cm 0 sky130_fd_pr__res_high_po_0p35 l=15.11

vcap ctop cm dc 0 ac 1
xcap ctop cm sky130_fd_pr__cap_mim_m3_1 w=20.47 l=20.47

.control
op
let unit_r_kohm = 0.01 / abs(i(vsense)) / 1e3
echo "unit_r_kohm = $&unit_r_kohm"
set resistance = "$&unit_r_kohm"
ac lin 1 1meg 1meg
let unit_c_ff = 1e15 * abs(imag(i(vcap))) / (2 * pi * 1e6)
let unit_rc_ns = $resistance * unit_c_ff * 1e-3
echo "unit_c_ff = $&unit_c_ff"
echo "unit_rc_ns = $&unit_rc_ns"
.endc
.end
