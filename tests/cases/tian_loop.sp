Single loop with a known return ratio, for the Tian loop-gain measurement
* The transconductor drives 10k || 1p and the 10k divider with 1p at its tap.
* cf makes the feedback network bilateral.
g1 out 0 in 0 4m
rout out 0 10k
cout out 0 1p
vprobe out x dc 0 ac 0
iprobe 0 x dc 0 ac 0
r1 x in 10k
cf x in 0.5p
r2 in 0 10k
cin in 0 1p
.control
set wr_singlescale
set wr_vecnames
alter vprobe acmag = 1
alter iprobe acmag = 0
ac dec 20 1meg 10g
wrdata tian_voltage.dat real(v(x)) imag(v(x)) real(i(vprobe)) imag(i(vprobe))
alter vprobe acmag = 0
alter iprobe acmag = 1
ac dec 20 1meg 10g
wrdata tian_current.dat real(v(x)) imag(v(x)) real(i(vprobe)) imag(i(vprobe))
.endc
.end
