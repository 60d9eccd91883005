OLA Leapfrog power-up with the tester absent, a tuning run, then 2 and 7 MHz tones
* tck, tdi, tld and trst_n are left to their on-chip pull-downs. The transient
* starts from every node at 0 V with the supply and driver common mode at 0 V.
.include $ROOT/benches/fixture_leapfrog.spice
vsupply vdd 0 pwl(0 0 1u {vdd})
vcmdrive cmdrive 0 pwl(0 0 1u {0.36*vdd})
.include $ROOT/benches/pins_default.spice

* radio, 50 Ohm drivers with 1 ns edges
* The power-on reset releases rst_n 0.5 us after the ramp, fref runs from the end of
* the ramp, and tune rises 0.5 us later, off the fref grid.
vrst_drive rst_drive 0 pwl(0 0 1.5u 0 1.501u {vdd})
vfref_drive fref_drive 0 pulse(0 {vdd} 1u 1n 1n 14.625n 31.25n)
vtune_drive tune_drive 0 pwl(0 0 2.0013u 0 2.0023u {vdd})
rrst_n rst_drive rst_n 50
rfref fref_drive fref 50
rtune tune_drive tune 50
cdone tune_done 0 50f

* 2 and 7 MHz tones of 50 mV differential peak each from 6.5 us, after the run
vdrvp drvp tonep sin(0 0.025 2meg 6.5u)
vtonep tonep cmdrive sin(0 0.025 7meg 6.5u)
vdrvn drvn tonen sin(0 -0.025 2meg 6.5u)
vtonen tonen cmdrive sin(0 -0.025 7meg 6.5u)

.control
save drvp drvn outp outn tp tn tune_done xdut.code5 xdut.code4 xdut.code3 xdut.code2 xdut.code1 xdut.code0
tran 0.5n 12.5u 0 0.5n uic
let drive = v(drvp)-v(drvn)
let out = v(outp)-v(outn)
let test = v(tp)-v(tn)
set wr_singlescale
set wr_vecnames
wrdata function.dat drive out test
wrdata tuning.dat v(tune_done) v(xdut.code5) v(xdut.code4) v(xdut.code3) v(xdut.code2) v(xdut.code1) v(xdut.code0)
.endc
.end
