OLA Leapfrog tester sequence: node 3 on the bus with gain override 01, 1 MHz tone
.include $ROOT/benches/fixture_leapfrog.spice
vsupply vdd 0 pwl(0 0 1u {vdd})
vbw bw_sel 0 0
vgain1 gain1 0 0
vgain0 gain0 0 0

* driver common mode follows the supply, then 50 mV differential peak at 1 MHz
vcmdrive cmdrive 0 pwl(0 0 1u {0.36*vdd})
vdrvp drvp cmdrive sin(0 0.025 1meg 1u)
vdrvn drvn cmdrive sin(0 -0.025 1meg 1u)

* tester, 50 Ohm drivers with 1 ns edges
* Word 0x9B shifts LSB first on eight rising tck edges from 5.15 us, then a ninth
* edge at 5.95 us with tld high copies it to the update register.
vtrst trst_drive 0 pwl(0 0 5u 0 5.001u {vdd})
vtck tck_drive 0 pulse(0 {vdd} 5.15u 1n 1n 49n 100n 9)
vtdi tdi_drive 0 pwl(0 0 5.1u 0 5.101u {vdd} 5.3u {vdd} 5.301u 0 5.4u 0 5.401u {vdd}
+ 5.6u {vdd} 5.601u 0 5.8u 0 5.801u {vdd} 5.9u {vdd} 5.901u 0)
vtld tld_drive 0 pwl(0 0 5.9u 0 5.901u {vdd} 6u {vdd} 6.001u 0)
rtrst trst_drive trst_n 50
rtck tck_drive tck 50
rtdi tdi_drive tdi 50
rtld tld_drive tld 50

.control
save drvp drvn outp outn tp tn
tran 0.5n 9u 0 0.5n
let drive = v(drvp)-v(drvn)
let out = v(outp)-v(outn)
let test = v(tp)-v(tn)
set wr_singlescale
set wr_vecnames
wrdata testmode.dat drive out test
.endc
.end
