* OLA Leapfrog top level: filter core, test register, tuner, replica and control-pin pull-downs
.subckt ola_leapfrog inp inn outp outn vcm tp tn bw_sel gain1 gain0 tck tdi tld trst_n tdo rst_n fref tune tune_done vdd vss

xcore inp inn outp outn tp tn vcm bw5 g0 g1 g2 g3 tap1 tap2 tap3 tap4 tap5 tap6 bus_off
+ trim5 trim4 trim3 trim2 trim1 trim0 vdd vss ola_filter

xreg tck tdi tld trst_n bw_sel gain1 gain0 code5 code4 code3 code2 code1 code0 tdo bw5 g0 g1 g2 g3
+ tap1 tap2 tap3 tap4 tap5 tap6 bus_off trim5 trim4 trim3 trim2 trim1 trim0 vdd vss ola_testreg

* tuning loop
* The replica sees only the trial bus, and the filter only the code that the register
* passes on, so a run never moves the filter until its last bit is decided.
xtune fref tune rst_n above rst charge trial5 trial4 trial3 trial2 trial1 trial0
+ code5 code4 code3 code2 code1 code0 tune_done vdd vss ola_tune
xreplica fref rst charge trial5 trial4 trial3 trial2 trial1 trial0 above vdd vss ola_replica

* weak pull-downs on the tester pins
* Long channels hold each one to 4.6 to 6.8 uA when the tester drives the pin high,
* and an absent tester leaves trst_n low and the register cleared. rst_n, fref and
* tune are always driven by the radio and have none.
xpd_tck tck vdd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=10 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpd_tdi tdi vdd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=10 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpd_tld tld vdd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=10 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpd_trst trst_n vdd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=10 ad=0.122 as=0.122 pd=1.42 ps=1.42

* estimated wire loads
cw_inp inp vss 20f
cw_inn inn vss 20f

* The trim bus runs past all ten arrays, about 600 um of metal 2 a bit.
cw_trim5 trim5 vss 60f
cw_trim4 trim4 vss 60f
cw_trim3 trim3 vss 60f
cw_trim2 trim2 vss 60f
cw_trim1 trim1 vss 60f
cw_trim0 trim0 vss 60f

* tuner to replica, about 100 um each
cw_rst rst vss 10f
cw_charge charge vss 10f
cw_trial5 trial5 vss 10f
cw_trial4 trial4 vss 10f
cw_trial3 trial3 vss 10f
cw_trial2 trial2 vss 10f
cw_trial1 trial1 vss 10f
cw_trial0 trial0 vss 10f
cw_above above vss 10f
.ends ola_leapfrog
