* AC response of the main output at the setting given by bw and gaincode
.include $ROOT/benches/ac_drive.spice

.control
save outp outn
ac dec 100 100k 100meg
let h = v(outp)-v(outn)
set wr_singlescale
set wr_vecnames
wrdata response.dat real(h) imag(h)
.endc
