* 10 MHz and 0 dB pins, 2 and 7 MHz tones of 50 mV differential peak each on the
* driver common mode cmdrive from 2 us, and the 8 us transient that records them
.include $ROOT/benches/pins_default.spice

vdrvp drvp tonep sin(0 0.025 2meg 2u)
vtonep tonep cmdrive sin(0 0.025 7meg 2u)
vdrvn drvn tonen sin(0 -0.025 2meg 2u)
vtonen tonen cmdrive sin(0 -0.025 7meg 2u)

* With the register, the tuner and the replica in the whole IP, a step of 0.5 ns
* took the deck past 30 minutes. 2 ns is 71 points a period of 7 MHz, and the
* truncation control shortens it wherever the recovery from the rails needs;
* bypass skips the idle logic's devices.
.option bypass=1

.control
save drvp drvn outp outn tp tn
tran 2n 8u 0 2n uic
let drive = v(drvp)-v(drvn)
let out = v(outp)-v(outn)
let test = v(tp)-v(tn)
set wr_singlescale
set wr_vecnames
wrdata function.dat drive out test
.endc
