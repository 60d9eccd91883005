OLA Leapfrog test-pin readings of every bus node at the tester's three frequencies
.param bw5=0 gaincode=0 node=0
.include $ROOT/benches/filter_drive.spice

.control
set wr_singlescale
set wr_vecnames

* A linear sweep in 100 kHz steps holds 100 kHz, 1 MHz and 3 MHz exactly, so
* each node costs one operating point.
foreach node 1 2 3 4 5 6
  alterparam node = $node
  reset
  save tp tn
  ac lin 30 100k 3meg
  let h = v(tp)-v(tn)
  wrdata tap{$node}.dat real(h) imag(h)
end
.endc
.end
