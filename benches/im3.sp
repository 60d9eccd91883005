OLA Leapfrog two-tone intermodulation, 4 and 5 MHz, 200 mV differential peak each
* On the filter core with its controls from sources, as the response benches.
.param cmoffset=0 tone4=0.1 tone5=0.1 bw5=0 gaincode=0 node=0
.include $ROOT/benches/fixture_filter.spice
vsupply vdd 0 {vdd}

* two tones per side, opposite phase on the two sides
* The common mode comes from its own source, because a transient takes a SIN
* source's offset and ignores its dc value.
vcmdrive cmdrive 0 {0.36*vdd+cmoffset}
vdrvp drvp tonep dc 0 ac 0.5 sin(0 {tone4} 4meg)
vtonep tonep cmdrive sin(0 {tone5} 5meg)
vdrvn drvn tonen dc 0 ac 0.5 180 sin(0 {-tone4} 4meg)
vtonen tonen cmdrive sin(0 {-tone5} 5meg)

.control
* drive for 200 mV differential peak of each tone at the output
* The passband gain at 4 and 5 MHz moves by up to 0.4 dB over corners, so a fixed
* drive would read IM3 at the wrong level.
* ngspice gives a single point for lin 2, so the sweep has a middle point.
save outp outn
ac lin 3 4meg 5meg
let gain = abs(v(outp)-v(outn))
let drive4 = 0.1/gain[0]
let drive5 = 0.1/gain[2]
let drive4_mv = 1e3*drive4
let drive5_mv = 1e3*drive5
echo "drive4_mv = $&drive4_mv"
echo "drive5_mv = $&drive5_mv"
set drive4 = "$&drive4"
set drive5 = "$&drive5"
alterparam tone4 = $drive4
alterparam tone5 = $drive5
reset

* two-tone transient
save outp outn
tran 0.25n 4u 0 0.25n
let out = v(outp)-v(outn)
set wr_singlescale
set wr_vecnames
wrdata im3.dat out
.endc
.end
