OLA Leapfrog recovery from every op-amp input and output at the supply
* The supply is already up at t = 0 and the state is forced by initial conditions,
* as a fast ramp can leave it when the output stages turn on before the pairs.
.include $ROOT/benches/fixture_leapfrog.spice
vsupply vdd 0 {vdd}
vbw bw_sel 0 0
vgain1 gain1 0 0
vgain0 gain0 0 0

vdrvp drvp tonep dc {0.36*vdd} sin(0 0.025 2meg 2u)
vtonep tonep 0 sin(0 0.025 7meg 2u)
vdrvn drvn tonen dc {0.36*vdd} sin(0 -0.025 2meg 2u)
vtonen tonen 0 sin(0 -0.025 7meg 2u)

.ic v(xdut.xcore.s1p)={vdd} v(xdut.xcore.s1n)={vdd} v(xdut.xcore.o1p)={vdd} v(xdut.xcore.o1n)={vdd}
+ v(xdut.xcore.s2p)={vdd} v(xdut.xcore.s2n)={vdd} v(xdut.xcore.o2p)={vdd} v(xdut.xcore.o2n)={vdd}
+ v(xdut.xcore.s3p)={vdd} v(xdut.xcore.s3n)={vdd} v(xdut.xcore.o3p)={vdd} v(xdut.xcore.o3n)={vdd}
+ v(xdut.xcore.s4p)={vdd} v(xdut.xcore.s4n)={vdd} v(xdut.xcore.o4p)={vdd} v(xdut.xcore.o4n)={vdd}
+ v(xdut.xcore.s5p)={vdd} v(xdut.xcore.s5n)={vdd} v(outp)={vdd} v(outn)={vdd}

.control
save drvp drvn outp outn tp tn
tran 0.5n 8u 0 0.5n uic
let drive = v(drvp)-v(drvn)
let out = v(outp)-v(outn)
let test = v(tp)-v(tn)
set wr_singlescale
set wr_vecnames
wrdata function.dat drive out test
.endc
.end
