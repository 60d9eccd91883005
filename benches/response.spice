* AC response of the filter core's main output at the setting given by bw5 and
* gaincode, test bus off, trim code 26 from the fixture
* The register and the tuner only hold static levels in an AC run, and at gate
* level they would double the deck's devices and memory, so the response is
* taken on the core with its controls from sources. The whole IP's pins are
* judged by the gains, function, testmode, power and recovery benches.
.param node=0
.include $ROOT/benches/filter_drive.spice

.control
save outp outn
ac dec 100 100k 100meg
let h = v(outp)-v(outn)
set wr_singlescale
set wr_vecnames
wrdata response.dat real(h) imag(h)
.endc
