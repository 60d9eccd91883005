OLA Leapfrog recovery from every op-amp input and output at the supply
* The supply is already up at t = 0 and the state is forced by initial conditions,
* as a fast ramp can leave it when the output stages turn on before the pairs.
.include $ROOT/benches/fixture_leapfrog.spice
.include $ROOT/benches/radio_idle.spice
vsupply vdd 0 {vdd}
vcmdrive cmdrive 0 {0.36*vdd}

.ic v(xdut.xcore.s1p)={vdd} v(xdut.xcore.s1n)={vdd} v(xdut.xcore.o1p)={vdd} v(xdut.xcore.o1n)={vdd}
+ v(xdut.xcore.s2p)={vdd} v(xdut.xcore.s2n)={vdd} v(xdut.xcore.o2p)={vdd} v(xdut.xcore.o2n)={vdd}
+ v(xdut.xcore.s3p)={vdd} v(xdut.xcore.s3n)={vdd} v(xdut.xcore.o3p)={vdd} v(xdut.xcore.o3n)={vdd}
+ v(xdut.xcore.s4p)={vdd} v(xdut.xcore.s4n)={vdd} v(xdut.xcore.o4p)={vdd} v(xdut.xcore.o4n)={vdd}
+ v(xdut.xcore.s5p)={vdd} v(xdut.xcore.s5n)={vdd} v(outp)={vdd} v(outn)={vdd}

.include $ROOT/benches/tones.spice
.end
