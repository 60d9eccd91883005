OLA Leapfrog tester sequence after a 100 us supply ramp: node 3 on the bus with gain override 01, 1 MHz tone
* The max step is 20 ns, 50 points a period of the 1 MHz tone, and the tester's
* trtol=1 makes the step control follow the register's flip-flops at its edges.
* With the default trtol and a 5 ns max step the update register missed its edge at
* fast_hot, which a 0.5 ns max step over the whole run would cost 216k steps to
* avoid. At fast_hot a 20 ns cap read the step and pin error of a 10 ns cap
* within 0.001 dB in two thirds of the time (design notes, Sign-off time with
* the loop).
.param tramp=100u
.include $ROOT/benches/tester.spice

.control
save vdd drvp drvn outp outn tp tn
tran 0.5n 108u 0 20n
let supply = v(vdd)
let drive = v(drvp)-v(drvn)
let out = v(outp)-v(outn)
let test = v(tp)-v(tn)
set wr_singlescale
set wr_vecnames
wrdata testmode.dat supply drive out test
.endc
.end
