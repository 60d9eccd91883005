* Supply ramp of tramp, then the tester's load of node 3 with gain override 01
* and a 1 MHz tone, every event timed from the end of the ramp
.include $ROOT/benches/fixture_leapfrog.spice
.param shift={tramp-1u}
vsupply vdd 0 pwl(0 0 {tramp} {vdd})
.include $ROOT/benches/pins_default.spice

* driver common mode follows the supply, then 50 mV differential peak at 1 MHz
vcmdrive cmdrive 0 pwl(0 0 {tramp} {0.36*vdd})
vdrvp drvp cmdrive sin(0 0.025 1meg {tramp})
vdrvn drvn cmdrive sin(0 -0.025 1meg {tramp})

* tester, 50 Ohm drivers with 1 ns edges
* Word 0x9B shifts LSB first on eight rising tck edges from 4.15 us after the ramp,
* then a ninth edge 0.8 us later with tld high copies it to the update register.
vtrst trst_drive 0 pwl(0 0 {5u+shift} 0 {5.001u+shift} {vdd})
vtck tck_drive 0 pulse(0 {vdd} {5.15u+shift} 1n 1n 49n 100n 9)
vtdi tdi_drive 0 pwl(0 0 {5.1u+shift} 0 {5.101u+shift} {vdd} {5.3u+shift} {vdd} {5.301u+shift} 0
+ {5.4u+shift} 0 {5.401u+shift} {vdd} {5.6u+shift} {vdd} {5.601u+shift} 0 {5.8u+shift} 0
+ {5.801u+shift} {vdd} {5.9u+shift} {vdd} {5.901u+shift} 0)
vtld tld_drive 0 pwl(0 0 {5.9u+shift} 0 {5.901u+shift} {vdd} {6u+shift} {vdd} {6.001u+shift} 0)
rtrst trst_drive trst_n 50
rtck tck_drive tck 50
rtdi tdi_drive tdi 50
rtld tld_drive tld 50
