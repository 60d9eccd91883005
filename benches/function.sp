OLA Leapfrog power-up with the tester absent, then 2 and 7 MHz tones
* tck, tdi, tld and trst_n are left to their on-chip pull-downs
.include $ROOT/benches/fixture_leapfrog.spice
vsupply vdd 0 pwl(0 0 1u {vdd})
vbw bw_sel 0 0
vgain1 gain1 0 0
vgain0 gain0 0 0

* driver common mode follows the supply, then 50 mV differential peak per tone
vcmdrive cmdrive 0 pwl(0 0 1u {0.36*vdd})
vdrvp drvp tonep sin(0 0.025 2meg 2u)
vtonep tonep cmdrive sin(0 0.025 7meg 2u)
vdrvn drvn tonen sin(0 -0.025 2meg 2u)
vtonen tonen cmdrive sin(0 -0.025 7meg 2u)

.control
save drvp drvn outp outn tp tn
tran 0.5n 8u 0 0.5n
let drive = v(drvp)-v(drvn)
let out = v(outp)-v(outn)
let test = v(tp)-v(tn)
set wr_singlescale
set wr_vecnames
wrdata function.dat drive out test
.endc
.end
