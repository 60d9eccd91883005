OLA Leapfrog power-up with the tester absent, a tuning run, and 2 and 7 MHz tones read after it
* tck, tdi, tld and trst_n are left to their on-chip pull-downs. The transient
* starts from every node at 0 V with the supply and driver common mode at 0 V.
.include $ROOT/benches/fixture_leapfrog.spice
vsupply vdd 0 pwl(0 0 1u {vdd})
vcmdrive cmdrive 0 pwl(0 0 1u {0.36*vdd})
.include $ROOT/benches/pins_default.spice

* radio, 50 Ohm drivers with 1 ns edges
* fref runs from the end of the ramp, the power-on reset releases rst_n 0.1 us
* later, and tune rises a quarter period after an fref edge, so the
* synchroniser's first flop never samples it in the middle of its edge. The
* run ends near 5.28 us, and fref stops in the low half of its 140th period
* (5.398 us), as the datasheet allows once tune_done is high. The transistor
* flip-flops make every fref edge cost the simulator about forty time points,
* so a free-running fref would double the deck's time after the run, and the
* ideal supply gives it no path into the filter to show.
vrst_drive rst_drive 0 pwl(0 0 1.1u 0 1.101u {vdd})
vfref_free fref_free 0 pulse(0 {vdd} 1u 1n 1n 14.625n 31.25n)
bfref_drive fref_drive 0 v = time < 5.398u ? v(fref_free) : 0
vtune_drive tune_drive 0 pwl(0 0 1.2578u 0 1.2588u {vdd})
rrst_n rst_drive rst_n 50
rfref fref_drive fref 50
rtune tune_drive tune 50
cdone tune_done 0 50f

* 2 and 7 MHz tones of 50 mV differential peak each from 4.5 us, during the run.
* The post reads the last 1 us (6.2 to 7.2 us), two periods of 2 MHz and seven
* of 7 MHz, 0.9 us after the code steps at the end of the run, in which the
* filter's slowest pole (about 0.15 us at 10 MHz) settles by six time constants.
vdrvp drvp tonep sin(0 0.025 2meg 4.5u)
vtonep tonep cmdrive sin(0 0.025 7meg 4.5u)
vdrvn drvn tonen sin(0 -0.025 2meg 4.5u)
vtonen tonen cmdrive sin(0 -0.025 7meg 4.5u)

* With the default truncation tolerance the kit's flip-flops lost their state at a
* clock edge in some tuning runs at a 1 ns step, with either integration method;
* trtol=1 holds the step control to their internal edges, as in the tune bench.
* A 4 ns cap on the step is 36 points a period of 7 MHz, and the truncation
* control shortens it wherever the waveforms need. Bypass skips the idle
* register's devices while their terminals do not move.
.option trtol=1 bypass=1

.control
save drvp drvn outp outn tp tn tune_done xdut.code5 xdut.code4 xdut.code3 xdut.code2 xdut.code1 xdut.code0
tran 4n 7.2u 0 4n uic
let drive = v(drvp)-v(drvn)
let out = v(outp)-v(outn)
let test = v(tp)-v(tn)
set wr_singlescale
set wr_vecnames
wrdata function.dat drive out test
wrdata tuning.dat v(tune_done) v(xdut.code5) v(xdut.code4) v(xdut.code3) v(xdut.code2) v(xdut.code1) v(xdut.code0)
.endc
.end
