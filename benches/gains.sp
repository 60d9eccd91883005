OLA Leapfrog gain codes at 1 MHz
.param code=0
.include $ROOT/benches/fixture_leapfrog.spice
vsupply vdd 0 {vdd}
vbw bw_sel 0 0
vgain1 gain1 0 {vdd*floor(code/2)}
vgain0 gain0 0 {vdd*(code-2*floor(code/2))}
vdrvp drvp 0 dc {0.36*vdd} ac 0.5
vdrvn drvn 0 dc {0.36*vdd} ac 0.5 180

.control
set wr_singlescale
set wr_vecnames
save outp outn
foreach code 0 1 2 3
  alterparam code = $code
  reset
  save outp outn
  ac lin 1 1meg 1meg
  let h = v(outp)-v(outn)
  wrdata gain{$code}.dat real(h) imag(h)
end
.endc
.end
