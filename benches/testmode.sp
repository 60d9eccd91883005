OLA Leapfrog tester sequence after a 1 us supply ramp: node 3 on the bus with gain override 01, 1 MHz tone
.param tramp=1u
.include $ROOT/benches/tester.spice
* A 4 ns cap on the step is 250 points a period of the 1 MHz tone; the tester's
* options (trtol=1, bypass) let the step grow between its edges. Paced at 0.5 ns
* throughout, the deck with the tuner in the whole IP ran past 30 minutes with
* every bench running at once (design notes, Sign-off time with the loop).

.control
save vdd drvp drvn outp outn tp tn
tran 4n 9u 0 4n
let supply = v(vdd)
let drive = v(drvp)-v(drvn)
let out = v(outp)-v(outn)
let test = v(tp)-v(tn)
set wr_singlescale
set wr_vecnames
wrdata testmode.dat supply drive out test
.endc
.end
