* OLA Leapfrog in its test fixture: 25 Ohm driver per side, output and tester loads
.include $ROOT/spice/ola_leapfrog.spice
.include $ROOT/spice/ola_filter.spice
xdut inp inn outp outn vcm tp tn bw_sel gain1 gain0 tck tdi tld trst_n tdo vdd 0 ola_leapfrog

rdrvp drvp inp 25
rdrvn drvn inn 25

cloadp outp 0 1p
cloadn outn 0 1p
rload outp outn 20k

ctp tp 0 10p
ctn tn 0 10p
