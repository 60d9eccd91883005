* filter core with a DC supply and a differential AC drive, controls from bw5, gaincode and node
.include $ROOT/benches/fixture_filter.spice
vsupply vdd 0 {vdd}
vdrvp drvp 0 dc {0.36*vdd} ac 0.5
vdrvn drvn 0 dc {0.36*vdd} ac 0.5 180
