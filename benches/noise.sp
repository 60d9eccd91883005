OLA Leapfrog output noise, 10 MHz setting, 0 dB
.include $ROOT/benches/fixture_leapfrog.spice
vsupply vdd 0 {vdd}
vbw bw_sel 0 0
vgain1 gain1 0 0
vgain0 gain0 0 0
vdrvp drvp 0 dc {0.36*vdd} ac 0.5
vdrvn drvn 0 dc {0.36*vdd} ac 0.5 180

.control
noise v(outp,outn) vdrvp dec 20 10k 10meg
setplot noise1
set wr_singlescale
set wr_vecnames
wrdata noise.dat onoise_spectrum
.endc
.end
