* whole filter with a DC supply, pins set by bw and gaincode, and a differential AC drive
.include $ROOT/benches/fixture_leapfrog.spice
.include $ROOT/benches/radio_idle.spice
vsupply vdd 0 {vdd}
vbw bw_sel 0 {vdd*bw}
vgain1 gain1 0 {vdd*floor(gaincode/2)}
vgain0 gain0 0 {vdd*(gaincode-2*floor(gaincode/2))}
vdrvp drvp 0 dc {0.36*vdd} ac 0.5
vdrvn drvn 0 dc {0.36*vdd} ac 0.5 180
