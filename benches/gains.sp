OLA Leapfrog gain codes at 1 MHz
.param bw=0 gaincode=0
.include $ROOT/benches/ac_drive.spice

.control
set wr_singlescale
set wr_vecnames
foreach code 0 1 2 3
  alterparam gaincode = $code
  reset
  save outp outn
  ac lin 1 1meg 1meg
  let h = v(outp)-v(outn)
  wrdata gain{$code}.dat real(h) imag(h)
end
.endc
.end
