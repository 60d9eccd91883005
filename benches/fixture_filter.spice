* OLA Leapfrog core in its test fixture, controls from the bench
.include $ROOT/spice/ola_integrator.spice
.include $ROOT/spice/ola_filter.spice
xdut inp inn outp outn tp tn vcm bw5 g0 g1 g2 g3 tap1 tap2 tap3 tap4 tap5 tap6 bus_off trim5 trim4 trim3 trim2 trim1 trim0 vdd 0 ola_filter

.include $ROOT/benches/fixture_loads.spice

* trim code of every integrating capacitor, 26 for C_k
.param code=26
vtrim5 trim5 0 {vdd*(floor(code/32)-2*floor(code/64))}
vtrim4 trim4 0 {vdd*(floor(code/16)-2*floor(code/32))}
vtrim3 trim3 0 {vdd*(floor(code/8)-2*floor(code/16))}
vtrim2 trim2 0 {vdd*(floor(code/4)-2*floor(code/8))}
vtrim1 trim1 0 {vdd*(floor(code/2)-2*floor(code/4))}
vtrim0 trim0 0 {vdd*(floor(code/1)-2*floor(code/2))}

* controls, each set by a parameter of 0 or 1
vbw5 bw5 0 {vdd*bw5}
vg0 g0 0 {vdd*(gaincode==0)}
vg1 g1 0 {vdd*(gaincode==1)}
vg2 g2 0 {vdd*(gaincode==2)}
vg3 g3 0 {vdd*(gaincode==3)}
vtap1 tap1 0 {vdd*(node==1)}
vtap2 tap2 0 {vdd*(node==2)}
vtap3 tap3 0 {vdd*(node==3)}
vtap4 tap4 0 {vdd*(node==4)}
vtap5 tap5 0 {vdd*(node==5)}
vtap6 tap6 0 {vdd*(node==6)}
vbus_off bus_off 0 {vdd*(node==0)}

* Newton starts from every op-amp input and output at VCM, because gmin stepping
* alone does not find the operating point of the whole filter at tt.
.nodeset v(xdut.s1p)={0.36*vdd} v(xdut.o1p)={0.36*vdd} v(xdut.s1n)={0.36*vdd} v(xdut.o1n)={0.36*vdd} v(xdut.s2p)={0.36*vdd} v(xdut.o2p)={0.36*vdd}
+ v(xdut.s2n)={0.36*vdd} v(xdut.o2n)={0.36*vdd} v(xdut.s3p)={0.36*vdd} v(xdut.o3p)={0.36*vdd} v(xdut.s3n)={0.36*vdd} v(xdut.o3n)={0.36*vdd}
+ v(xdut.s4p)={0.36*vdd} v(xdut.o4p)={0.36*vdd} v(xdut.s4n)={0.36*vdd} v(xdut.o4n)={0.36*vdd} v(xdut.s5p)={0.36*vdd} v(xdut.s5n)={0.36*vdd}
+ v(outp)={0.36*vdd} v(outn)={0.36*vdd}
