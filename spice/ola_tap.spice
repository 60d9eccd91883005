* ola_tap: isolation resistor and transmission gate from an integrator node to the test bus

.subckt ola_tap nodep noden busp busn en vdd vss

* enable inverter
xinvn enb en vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 ; minimum, static control
xinvp enb en vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 nf=1 ad=0.377 as=0.377 pd=3.18 ps=3.18 ; twice n for a centred trip point

* p side isolation, three 16 kOhm res_high_po_1p41 units in parallel. The wide
* body (96 um2 a unit, 18 times the filter's 0p35 unit) keeps the tap-to-tap
* mismatch of the band-edge reading small; its 15 fF or so to substrate is
* nothing against the integrator's picofarads.
xrp1 nodep midp vss sky130_fd_pr__res_high_po_1p41 l=68.25 ; 5.33 kOhm, pin pole near 3 MHz
xrp2 nodep midp vss sky130_fd_pr__res_high_po_1p41 l=68.25
xrp3 nodep midp vss sky130_fd_pr__res_high_po_1p41 l=68.25

* p side gate
xnp midp en busp vss sky130_fd_pr__nfet_01v8_lvt w=30 l=0.15 nf=6 ad=4.35 as=5.8 pd=31.74 ps=42.32 ; carries the lower half of the swing
xpp midp enb busp vdd sky130_fd_pr__pfet_01v8_lvt w=60 l=0.35 nf=12 ad=8.7 as=10.15 pd=63.48 ps=74.06 ; carries the top, weakest near VCM + 0.3 V at slow_cold

* n side isolation
xrn1 noden midn vss sky130_fd_pr__res_high_po_1p41 l=68.25
xrn2 noden midn vss sky130_fd_pr__res_high_po_1p41 l=68.25
xrn3 noden midn vss sky130_fd_pr__res_high_po_1p41 l=68.25

* n side gate
xnn midn en busn vss sky130_fd_pr__nfet_01v8_lvt w=30 l=0.15 nf=6 ad=4.35 as=5.8 pd=31.74 ps=42.32
xpn midn enb busn vdd sky130_fd_pr__pfet_01v8_lvt w=60 l=0.35 nf=12 ad=8.7 as=10.15 pd=63.48 ps=74.06

* estimated wire loads, isolation resistors to the gate, about 20 um
cw_midp midp vss 2f
cw_midn midn vss 2f

.ends ola_tap
