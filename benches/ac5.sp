OLA Leapfrog AC response, 5 MHz setting, 0 dB
.param bw5=1 gaincode=0
.include $ROOT/benches/response.spice
.end
