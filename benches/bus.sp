OLA Leapfrog main-output gain with the test bus on each node
.param bw5=0 gaincode=0 node=0
.include $ROOT/benches/fixture_filter.spice
vsupply vdd 0 {vdd}
vdrvp drvp 0 dc {0.36*vdd} ac 0.5
vdrvn drvn 0 dc {0.36*vdd} ac 0.5 180

.control
set wr_singlescale
set wr_vecnames
foreach node 0 1 2 3 4 5 6
  alterparam node = $node
  reset
  save outp outn
  ac dec 20 100k 8.8meg
  let h = v(outp)-v(outn)
  wrdata bus{$node}.dat real(h) imag(h)
end
.endc
.end
