* OLA Leapfrog top level: filter core, test register and control-pin pull-downs
.subckt ola_leapfrog inp inn outp outn vcm tp tn bw_sel gain1 gain0 tck tdi tld trst_n tdo vdd vss

xcore inp inn outp outn tp tn vcm bw5 g0 g1 g2 g3 tap1 tap2 tap3 tap4 tap5 tap6 bus_off vss vdd vdd vss vdd vss vdd vss ola_filter
xreg tck tdi tld trst_n bw_sel gain1 gain0 tdo bw5 g0 g1 g2 g3 tap1 tap2 tap3 tap4 tap5 tap6 bus_off vdd vss ola_testreg

* weak pull-downs on the tester pins
* Long channels hold each one to 4.6 to 6.8 uA when the tester drives the pin high,
* and an absent tester leaves trst_n low and the register cleared.
xpd_tck tck vdd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=10 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpd_tdi tdi vdd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=10 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpd_tld tld vdd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=10 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpd_trst trst_n vdd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=10 ad=0.122 as=0.122 pd=1.42 ps=1.42

* estimated wire loads
cw_inp inp vss 20f
cw_inn inn vss 20f
.ends ola_leapfrog
