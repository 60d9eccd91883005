OLA Leapfrog AC response, 10 MHz setting, 0 dB
.param bw5=0 gaincode=0
.include $ROOT/benches/response.spice
.end
