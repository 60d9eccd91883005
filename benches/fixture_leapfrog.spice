* OLA Leapfrog in its test fixture: 25 Ohm driver per side, output and tester loads
.include $ROOT/spice/ola_leapfrog.spice
.include $ROOT/spice/ola_integrator.spice
.include $ROOT/spice/ola_filter.spice
xdut inp inn outp outn vcm tp tn bw_sel gain1 gain0 tck tdi tld trst_n tdo rst_n fref tune tune_done vdd 0 ola_leapfrog

.include $ROOT/benches/fixture_loads.spice

* Newton starts from every op-amp input and output at VCM, because gmin stepping
* alone does not find the operating point of the whole filter at tt.
.nodeset v(xdut.xcore.s1p)={0.36*vdd} v(xdut.xcore.o1p)={0.36*vdd} v(xdut.xcore.s1n)={0.36*vdd} v(xdut.xcore.o1n)={0.36*vdd} v(xdut.xcore.s2p)={0.36*vdd} v(xdut.xcore.o2p)={0.36*vdd}
+ v(xdut.xcore.s2n)={0.36*vdd} v(xdut.xcore.o2n)={0.36*vdd} v(xdut.xcore.s3p)={0.36*vdd} v(xdut.xcore.o3p)={0.36*vdd} v(xdut.xcore.s3n)={0.36*vdd} v(xdut.xcore.o3n)={0.36*vdd}
+ v(xdut.xcore.s4p)={0.36*vdd} v(xdut.xcore.o4p)={0.36*vdd} v(xdut.xcore.s4n)={0.36*vdd} v(xdut.xcore.o4n)={0.36*vdd} v(xdut.xcore.s5p)={0.36*vdd} v(xdut.xcore.s5n)={0.36*vdd}
+ v(outp)={0.36*vdd} v(outn)={0.36*vdd}
