ola_comparator bench: offset from a slow differential ramp, decision time at 1 mV
.param cm={0.644*vdd}

vsup vdd 0 {vdd}

* fref at 32 MHz through the replica's clock gate, held open
vfref fref_src 0 pulse(0 {vdd} 0 0.1n 0.1n 15.525n 31.25n)
rfref fref_src fref 100
xgate fref vdd 0 0 vdd vdd gclk sky130_fd_sc_hd__dlclkp_1

* differential input on the threshold common mode
* The ramp runs from -8 to +8 mV over 4 us and back, then 1 mV either way for
* the decision time. Every corner of it sits a few ns clear of a clock edge,
* and each step lands 1.5 ns after a rising edge, once the decision is held.
vdiff diff 0 pwl(0 -8m 0.503u -8m 4.503u 8m 8.503u -8m
+ 8.504u -1m 9.0015u -1m 9.0025u 1m 9.03275u 1m 9.03375u -1m)
bdrvp drvp 0 v={cm + v(diff)/2}
bdrvn drvn 0 v={cm - v(diff)/2}

* source impedance and node load of the replica
rsrcp drvp inp 1k
rsrcn drvn inn 1k
cnodep inp 0 2.5p
cnoden inn 0 2.5p

xcomp gclk inp inn above vdd 0 ola_comparator

* the tuner's flip-flop input
xload above 0 0 0 vdd vdd q sky130_fd_sc_hd__dfxtp_1
cwire above 0 5f

.control
save gclk above inp inn vdd
tran 10p 9.1u 0 50p
let vin = v(inp) - v(inn)
let clock = v(gclk)
let decision = v(above)
set wr_singlescale
set wr_vecnames
let supply = v(vdd)
wrdata comparator.dat clock decision vin supply
.endc
.end
