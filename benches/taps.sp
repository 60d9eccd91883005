OLA Leapfrog test-pin transfer of each bus node at the tester's frequencies
.param bw5=0 gaincode=0 node=0
.include $ROOT/benches/fixture_filter.spice
vsupply vdd 0 {vdd}
vdrvp drvp 0 dc {0.36*vdd} ac 0.5
vdrvn drvn 0 dc {0.36*vdd} ac 0.5 180

.control
set wr_singlescale
set wr_vecnames
foreach node 1 2 3 4 5 6
  alterparam node = $node
  reset
  save tp tn
  ac dec 10 100k 1meg
  let h = v(tp)-v(tn)
  wrdata tap{$node}.dat real(h) imag(h)
end
.endc
.end
