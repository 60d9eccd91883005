ola_tap block bench
.param vcm={0.36*vdd}

vsup vdd 0 {vdd}
vcmsrc cm 0 {vcm}
vlevel level cm 0

* on-state gate resistance, 1 mV across the gate
xon level level buson busonn vdd vdd 0 ola_tap
vbuson level buson 1m
vbusonn level busonn 1m

* off-state leakage into a bus held at VCM
xoff level level busoff busoffn 0 vdd 0 ola_tap
vbusoff busoff cm 0
vbusoffn busoffn cm 0

* feed-through to a bus held by the VCM tap and the 10 pF pin
vnode nodeac cm 0 ac 1
xft nodeac nodeac busft busftn 0 vdd 0 ola_tap
xhold cm cm busft busftn vdd vdd 0 ola_tap
cpin busft 0 10p
cpinn busftn 0 10p

* node and bus capacitance of an off tap, and pin transfer of an on tap
vcnode cnode cm 0 ac 1
xcnode cnode cnode cm cm 0 vdd 0 ola_tap
vcbus cbus cm 0 ac 1
xcbus cm cm cbus cbus 0 vdd 0 ola_tap
vpath pathin cm 0 ac 1
xpath pathin pathin pathout pathoutn vdd vdd 0 ola_tap
cpath pathout 0 10p
cpathn pathoutn 0 10p

.control
dc vlevel -0.4 0.4 0.01
let ron = abs((v(xon.midp) - v(buson)) / i(vbuson))
let ronn = abs((v(xon.midn) - v(busonn)) / i(vbusonn))
let ron_worst = max(vecmax(ron), vecmax(ronn))
let ron_best = min(vecmin(ron), vecmin(ronn))
let leak = max(vecmax(abs(i(vbusoff))), vecmax(abs(i(vbusoffn))))
let leak_na = leak * 1e9
echo "tap_ron_ohm = $&ron_worst"
echo "tap_ron_min_ohm = $&ron_best"
echo "tap_off_leak_na = $&leak_na"

ac lin 1 10meg 10meg
let ft_db = db(v(busft))
let cnode_ff = 1e15 * abs(imag(i(vcnode))) / (2 * pi * 10e6) / 2
let cbus_ff = 1e15 * abs(imag(i(vcbus))) / (2 * pi * 10e6) / 2
echo "tap_feedthrough_db = $&ft_db"
echo "tap_cnode_off_ff = $&cnode_ff"
echo "tap_cbus_off_ff = $&cbus_ff"

ac dec 50 100k 100meg
meas ac path_pole_hz when vdb(pathout)=-3.0103
let path_pole_mhz = path_pole_hz / 1e6
echo "tap_pin_pole_mhz = $&path_pole_mhz"
.endc
.end
