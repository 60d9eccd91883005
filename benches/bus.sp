OLA Leapfrog main-output gain with the test bus on each node
.param bw5=0 gaincode=0 node=0
.include $ROOT/benches/filter_drive.spice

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
