* Supply ramp of tramp, then the tester's load of node 3 with gain override 01
* and a 1 MHz tone, every event timed from the end of the ramp
.include $ROOT/benches/fixture_leapfrog.spice
.include $ROOT/benches/radio_idle.spice
.param shift={tramp-1u}
vsupply vdd 0 pwl(0 0 {tramp} {vdd})
.include $ROOT/benches/pins_default.spice

* driver common mode follows the supply, then 50 mV differential peak at 1 MHz
vcmdrive cmdrive 0 pwl(0 0 {tramp} {0.36*vdd})
vdrvp drvp cmdrive sin(0 0.025 1meg {tramp})
vdrvn drvn cmdrive sin(0 -0.025 1meg {tramp})

* tester, 50 Ohm drivers with 1 ns edges
* Word 0x009B (trim_sel clear) shifts LSB first on fifteen rising tck edges 50 ns
* apart from 4.2 us after the ramp, then a sixteenth edge at 4.95 us with tld high
* copies it to the update register. tdi and tld move on the falling edges.
vtrst trst_drive 0 pwl(0 0 {5u+shift} 0 {5.001u+shift} {vdd})
vtck tck_drive 0 pulse(0 {vdd} {5.2u+shift} 1n 1n 24n 50n 16)
vtdi tdi_drive 0 pwl(0 0 {5.1u+shift} 0 {5.101u+shift} {vdd} {5.275u+shift} {vdd} {5.276u+shift} 0
+ {5.325u+shift} 0 {5.326u+shift} {vdd} {5.425u+shift} {vdd} {5.426u+shift} 0 {5.525u+shift} 0
+ {5.526u+shift} {vdd} {5.575u+shift} {vdd} {5.576u+shift} 0)
vtld tld_drive 0 pwl(0 0 {5.925u+shift} 0 {5.926u+shift} {vdd} {5.975u+shift} {vdd} {5.976u+shift} 0)
rtrst trst_drive trst_n 50
rtck tck_drive tck 50
rtdi tdi_drive tdi 50
rtld tld_drive tld 50

* trtol=1 makes the step control follow the register's flip-flops at the tester's
* edges (the default lost the update register's edge at fast_hot in the slow-ramp
* sequence), and bypass skips the idle tuner's devices while their terminals do
* not move.
.option trtol=1 bypass=1
