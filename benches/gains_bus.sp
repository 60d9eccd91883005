OLA Leapfrog gain codes read through the test bus at 1 MHz, as the tester does
* At each code the tester reads node 5 and then node 6 (the input pins) on the test
* pins, and takes their ratio.
.param bw5=0 gaincode=0 node=0
.include $ROOT/benches/filter_drive.spice

.control
set wr_singlescale
set wr_vecnames
foreach code 0 1 2 3
  foreach node 5 6
    alterparam gaincode = $code
    alterparam node = $node
    reset
    save tp tn
    ac lin 1 1meg 1meg
    let h = v(tp)-v(tn)
    wrdata bus{$code}_{$node}.dat real(h) imag(h)
  end
end
.endc
.end
