OLA Leapfrog AC response, 10 MHz setting, 18 dB
.param bw5=0 gaincode=3
.include $ROOT/benches/response.spice
.end
