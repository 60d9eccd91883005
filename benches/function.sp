OLA Leapfrog power-up with the tester absent, then 2 and 7 MHz tones
* tck, tdi, tld and trst_n are left to their on-chip pull-downs. The transient
* starts from every node at 0 V with the supply and driver common mode at 0 V.
.include $ROOT/benches/fixture_leapfrog.spice
vsupply vdd 0 pwl(0 0 1u {vdd})
vcmdrive cmdrive 0 pwl(0 0 1u {0.36*vdd})
.include $ROOT/benches/tones.spice
.end
