OLA Leapfrog output noise, 10 MHz setting, 0 dB
.param bw=0 code=0
.include $ROOT/benches/ac_drive.spice

.control
noise v(outp,outn) vdrvp dec 20 10k 10meg
setplot noise1
set wr_singlescale
set wr_vecnames
wrdata noise.dat onoise_spectrum
.endc
.end
