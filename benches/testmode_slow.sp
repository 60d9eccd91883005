OLA Leapfrog tester sequence after a 100 us supply ramp: node 3 on the bus with gain override 01, 1 MHz tone
* The max step is 5 ns over the whole run, ten times the 1 us bench's, so the slow
* ramp costs about as many steps as the fast one. The time-step control still
* takes short steps at the 1 ns tester edges.
.param tramp=100u
.include $ROOT/benches/tester.spice

.control
save vdd drvp drvn outp outn tp tn
tran 5n 108u 0 5n
let supply = v(vdd)
let drive = v(drvp)-v(drvn)
let out = v(outp)-v(outn)
let test = v(tp)-v(tn)
set wr_singlescale
set wr_vecnames
wrdata testmode.dat supply drive out test
.endc
.end
