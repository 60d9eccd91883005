* 25 Ohm driver per side, output load of the next stage, tester's pin loads
.param rdrv=25
rdrvp drvp inp {max(rdrv, 1m)}
rdrvn drvn inn {max(rdrv, 1m)}

cloadp outp 0 1p
cloadn outn 0 1p
rload outp outn 20k

ctp tp 0 10p
ctn tn 0 10p
