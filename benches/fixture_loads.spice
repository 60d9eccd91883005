* 25 Ohm driver per side, output load of the next stage, tester's pin loads
rdrvp drvp inp 25
rdrvn drvn inn 25

cloadp outp 0 1p
cloadn outn 0 1p
rload outp outn 20k

ctp tp 0 10p
ctn tn 0 10p
