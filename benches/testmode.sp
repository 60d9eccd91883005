OLA Leapfrog tester sequence after a 1 us supply ramp: node 3 on the bus with gain override 01, 1 MHz tone
.param tramp=1u
.include $ROOT/benches/tester.spice

.control
save vdd drvp drvn outp outn tp tn
tran 0.5n 9u 0 0.5n
let supply = v(vdd)
let drive = v(drvp)-v(drvn)
let out = v(outp)-v(outn)
let test = v(tp)-v(tn)
set wr_singlescale
set wr_vecnames
wrdata testmode.dat supply drive out test
.endc
.end
