OLA Leapfrog test-pin transfer of each bus node at the tester's frequencies
.param bw5=0 gaincode=0 node=0
.include $ROOT/benches/filter_drive.spice

.control
set wr_singlescale
set wr_vecnames

* node transfers with the bus off, read at the nodes themselves
save xdut.o1p xdut.o1n xdut.o2p xdut.o2n xdut.o3p xdut.o3n xdut.o4p xdut.o4n outp outn inp inn
ac dec 40 100k 10meg
let n1 = v(xdut.o1p)-v(xdut.o1n)
let n2 = v(xdut.o2p)-v(xdut.o2n)
let n3 = v(xdut.o3p)-v(xdut.o3n)
let n4 = v(xdut.o4p)-v(xdut.o4n)
let n5 = v(outp)-v(outn)
let n6 = v(inp)-v(inn)
wrdata direct.dat real(n1) imag(n1) real(n2) imag(n2) real(n3) imag(n3) real(n4) imag(n4) real(n5) imag(n5) real(n6) imag(n6)

* each node through the bus to the test pins
foreach node 1 2 3 4 5 6
  alterparam node = $node
  reset
  save tp tn
  ac dec 40 100k 10meg
  let h = v(tp)-v(tn)
  wrdata tap{$node}.dat real(h) imag(h)
end
.endc
.end
