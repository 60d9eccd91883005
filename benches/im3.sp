OLA Leapfrog two-tone intermodulation, 4 and 5 MHz, 200 mV differential peak each
.include $ROOT/benches/fixture_leapfrog.spice
vsupply vdd 0 {vdd}
vbw bw_sel 0 0
vgain1 gain1 0 0
vgain0 gain0 0 0

* two tones per side, 0.1 V each, opposite phase on the two sides
* The common mode comes from its own source, because a transient takes a SIN
* source's offset and ignores its dc value.
vcmdrive cmdrive 0 {0.36*vdd}
vdrvp drvp tonep sin(0 0.1 4meg)
vtonep tonep cmdrive sin(0 0.1 5meg)
vdrvn drvn tonen sin(0 -0.1 4meg)
vtonen tonen cmdrive sin(0 -0.1 5meg)

.control
save outp outn
tran 0.25n 4u 0 0.25n
let out = v(outp)-v(outn)
set wr_singlescale
set wr_vecnames
wrdata im3.dat out
.endc
.end
