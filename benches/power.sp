OLA Leapfrog idle supply power after power-up
.include $ROOT/benches/fixture_leapfrog.spice
vsupply vdd 0 pwl(0 0 10u {vdd})
.include $ROOT/benches/pins_default.spice

* radio: the power-on reset released after the ramp, no reference clock and no
* tune, so the tuner sits idle at the code that reset set
vrst_n rst_n 0 pwl(0 0 12u 0 12.001u {vdd})
vfref fref 0 0
vtune tune 0 0
vdrvp drvp 0 pwl(0 0 10u {0.36*vdd})
vdrvn drvn 0 pwl(0 0 10u {0.36*vdd})

.control
save vdd i(vsupply)
tran 10n 30u 0 20n
let supply_mw = -v(vdd)*i(vsupply)*1e3
meas tran mw avg supply_mw from=25u to=30u
.endc
.end
