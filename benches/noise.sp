OLA Leapfrog output noise, 10 MHz setting, 0 dB
* The core runs with its controls at the levels the cleared register gives. With the
* gate-level register in the deck, ngspice's .noise loses the operating point at
* fast_hot and falls back to a transient one, although .op and .ac converge.
.param bw5=0 gaincode=0 node=0
* ngspice's noise analysis does not run on KLU, which the configuration sets for
* every other deck, so this one goes back to the sparse solver.
.option sparse
.include $ROOT/benches/filter_drive.spice

.control
noise v(outp,outn) vdrvp dec 20 10k 10meg
setplot noise1
set wr_singlescale
set wr_vecnames
wrdata noise.dat onoise_spectrum
.endc
.end
