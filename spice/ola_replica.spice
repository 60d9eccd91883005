* ola_replica: replica RC of integrator 1 with its trial-code capacitor

.subckt ola_replica clk rst charge trial5 trial4 trial3 trial2 trial1 trial0 above vdd vss

* MIM sides in um, solved at tt for C_k = 2.55 pF (three units of 20.47 um)
* C_fixed = 0.675 C_k as two units, less 1.8 fF of the plate parasitics that the
* off branches add, and branch i = 2^i 0.0125 C_k as one unit
.param side_fixed=20.588
.param side0=3.835 side1=5.489 side2=7.829 side3=11.138 side4=15.819 side5=22.439

* string, divider, switches and comparator
xcharge clk rst charge node above vdd vss ola_replica_charge

* fixed part, bottom plate on vss
* The kit names the capm top plate first, so c1, the bottom plate, never sees the node.
xcf1 node vss sky130_fd_pr__cap_mim_m3_1 w={side_fixed} l={side_fixed} ; 0.3375 C_k
xcf2 node vss sky130_fd_pr__cap_mim_m3_1 w={side_fixed} l={side_fixed}

* binary branches, each switched at its bottom plate
* trial high connects the branch. The switch's source stays at vss, so it has the
* full gate drive when the node is at the threshold.
xcb5 node bot5 sky130_fd_pr__cap_mim_m3_1 w={side5} l={side5} ; 32 LSB
xsw5 bot5 trial5 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; about 2 kOhm at slow_cold, against 0.5 fF off
xcb4 node bot4 sky130_fd_pr__cap_mim_m3_1 w={side4} l={side4}
xsw4 bot4 trial4 vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 ; scaled with the branch
xcb3 node bot3 sky130_fd_pr__cap_mim_m3_1 w={side3} l={side3}
xsw3 bot3 trial3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, little off-state junction
xcb2 node bot2 sky130_fd_pr__cap_mim_m3_1 w={side2} l={side2}
xsw2 bot2 trial2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcb1 node bot1 sky130_fd_pr__cap_mim_m3_1 w={side1} l={side1}
xsw1 bot1 trial1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcb0 node bot0 sky130_fd_pr__cap_mim_m3_1 w={side0} l={side0}
xsw0 bot0 trial0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* estimated wire loads, branch plates to their switches
cw_bot5 bot5 vss 0.5f
cw_bot4 bot4 vss 0.5f
cw_bot3 bot3 vss 0.5f
cw_bot2 bot2 vss 0.5f
cw_bot1 bot1 vss 0.5f
cw_bot0 bot0 vss 0.5f

.ends ola_replica


* charging string, switched threshold divider and comparator of the replica
* The unit counts below are the instance counts of each group, one unit an instance.
.subckt ola_replica_charge clk rst charge node above vdd vss
.param string_units=12 divider_top=29 divider_bottom=48

* charge inverter
xinvn chargeb charge vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 ; minimum, drives one switch gate
xinvp chargeb charge vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 nf=1 ad=0.377 as=0.377 pd=3.18 ps=3.18 ; twice n for a centred trip point

* charge switch from vdd into the string
xchsw top chargeb vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=4.58 ps=9.16 ; about 200 Ohm, 0.1% of the string

* charging string, the filter's 16 kOhm unit
xrs1 top s1 vss sky130_fd_pr__res_high_po_0p35 l=15.11 ; the filter's unit, so R follows the filter's
xrs2 s1 s2 vss sky130_fd_pr__res_high_po_0p35 l=15.11
xrs3 s2 s3 vss sky130_fd_pr__res_high_po_0p35 l=15.11
xrs4 s3 s4 vss sky130_fd_pr__res_high_po_0p35 l=15.11
xrs5 s4 s5 vss sky130_fd_pr__res_high_po_0p35 l=15.11
xrs6 s5 s6 vss sky130_fd_pr__res_high_po_0p35 l=15.11
xrs7 s6 s7 vss sky130_fd_pr__res_high_po_0p35 l=15.11
xrs8 s7 s8 vss sky130_fd_pr__res_high_po_0p35 l=15.11
xrs9 s8 s9 vss sky130_fd_pr__res_high_po_0p35 l=15.11
xrs10 s9 s10 vss sky130_fd_pr__res_high_po_0p35 l=15.11
xrs11 s10 s11 vss sky130_fd_pr__res_high_po_0p35 l=15.11
xrs12 s11 node vss sky130_fd_pr__res_high_po_0p35 l=15.11

* reset switch
xrst node rst vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; empties code 63 well inside the 4 reset periods at slow_cold

* reset inverter
xrinvn rstb rst vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 ; minimum, drives the two divider resets
xrinvp rstb rst vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 nf=1 ad=0.377 as=0.377 pd=3.18 ps=3.18 ; twice n for a centred trip point

* threshold divider from vdd, 48 of 77 units below the tap, switched at its foot
xrdt1 vdd d1 vss sky130_fd_pr__res_high_po_0p35 l=15.11 ; 77 units hold the ratio to 0.2% of the corner
xrdt2 d1 d2 vss sky130_fd_pr__res_high_po_0p35 l=15.11
xrdt3 d2 d3 vss sky130_fd_pr__res_high_po_0p35 l=15.11
xrdt4 d3 d4 vss sky130_fd_pr__res_high_po_0p35 l=15.11
xrdt5 d4 d5 vss sky130_fd_pr__res_high_po_0p35 l=15.11
xrdt6 d5 d6 vss sky130_fd_pr__res_high_po_0p35 l=15.11
xrdt7 d6 d7 vss sky130_fd_pr__res_high_po_0p35 l=15.11
xrdt8 d7 d8 vss sky130_fd_pr__res_high_po_0p35 l=15.11
xrdt9 d8 d9 vss sky130_fd_pr__res_high_po_0p35 l=15.11
xrdt10 d9 d10 vss sky130_fd_pr__res_high_po_0p35 l=15.11
xrdt11 d10 d11 vss sky130_fd_pr__res_high_po_0p35 l=15.11
xrdt12 d11 d12 vss sky130_fd_pr__res_high_po_0p35 l=15.11
xrdt13 d12 d13 vss sky130_fd_pr__res_high_po_0p35 l=15.11
xrdt14 d13 d14 vss sky130_fd_pr__res_high_po_0p35 l=15.11
xrdt15 d14 d15 vss sky130_fd_pr__res_high_po_0p35 l=15.11
xrdt16 d15 d16 vss sky130_fd_pr__res_high_po_0p35 l=15.11
xrdt17 d16 d17 vss sky130_fd_pr__res_high_po_0p35 l=15.11
xrdt18 d17 d18 vss sky130_fd_pr__res_high_po_0p35 l=15.11
xrdt19 d18 d19 vss sky130_fd_pr__res_high_po_0p35 l=15.11
xrdt20 d19 d20 vss sky130_fd_pr__res_high_po_0p35 l=15.11
xrdt21 d20 d21 vss sky130_fd_pr__res_high_po_0p35 l=15.11
xrdt22 d21 d22 vss sky130_fd_pr__res_high_po_0p35 l=15.11
xrdt23 d22 d23 vss sky130_fd_pr__res_high_po_0p35 l=15.11
xrdt24 d23 d24 vss sky130_fd_pr__res_high_po_0p35 l=15.11
xrdt25 d24 d25 vss sky130_fd_pr__res_high_po_0p35 l=15.11
xrdt26 d25 d26 vss sky130_fd_pr__res_high_po_0p35 l=15.11
xrdt27 d26 d27 vss sky130_fd_pr__res_high_po_0p35 l=15.11
xrdt28 d27 d28 vss sky130_fd_pr__res_high_po_0p35 l=15.11
xrdt29 d28 tap vss sky130_fd_pr__res_high_po_0p35 l=15.11
xrdb1 tap e1 vss sky130_fd_pr__res_high_po_0p35 l=15.11
xrdb2 e1 e2 vss sky130_fd_pr__res_high_po_0p35 l=15.11
xrdb3 e2 e3 vss sky130_fd_pr__res_high_po_0p35 l=15.11
xrdb4 e3 e4 vss sky130_fd_pr__res_high_po_0p35 l=15.11
xrdb5 e4 e5 vss sky130_fd_pr__res_high_po_0p35 l=15.11
xrdb6 e5 e6 vss sky130_fd_pr__res_high_po_0p35 l=15.11
xrdb7 e6 e7 vss sky130_fd_pr__res_high_po_0p35 l=15.11
xrdb8 e7 e8 vss sky130_fd_pr__res_high_po_0p35 l=15.11
xrdb9 e8 e9 vss sky130_fd_pr__res_high_po_0p35 l=15.11
xrdb10 e9 e10 vss sky130_fd_pr__res_high_po_0p35 l=15.11
xrdb11 e10 e11 vss sky130_fd_pr__res_high_po_0p35 l=15.11
xrdb12 e11 e12 vss sky130_fd_pr__res_high_po_0p35 l=15.11
xrdb13 e12 e13 vss sky130_fd_pr__res_high_po_0p35 l=15.11
xrdb14 e13 e14 vss sky130_fd_pr__res_high_po_0p35 l=15.11
xrdb15 e14 e15 vss sky130_fd_pr__res_high_po_0p35 l=15.11
xrdb16 e15 e16 vss sky130_fd_pr__res_high_po_0p35 l=15.11
xrdb17 e16 e17 vss sky130_fd_pr__res_high_po_0p35 l=15.11
xrdb18 e17 e18 vss sky130_fd_pr__res_high_po_0p35 l=15.11
xrdb19 e18 e19 vss sky130_fd_pr__res_high_po_0p35 l=15.11
xrdb20 e19 e20 vss sky130_fd_pr__res_high_po_0p35 l=15.11
xrdb21 e20 e21 vss sky130_fd_pr__res_high_po_0p35 l=15.11
xrdb22 e21 e22 vss sky130_fd_pr__res_high_po_0p35 l=15.11
xrdb23 e22 e23 vss sky130_fd_pr__res_high_po_0p35 l=15.11
xrdb24 e23 e24 vss sky130_fd_pr__res_high_po_0p35 l=15.11
xrdb25 e24 e25 vss sky130_fd_pr__res_high_po_0p35 l=15.11
xrdb26 e25 e26 vss sky130_fd_pr__res_high_po_0p35 l=15.11
xrdb27 e26 e27 vss sky130_fd_pr__res_high_po_0p35 l=15.11
xrdb28 e27 e28 vss sky130_fd_pr__res_high_po_0p35 l=15.11
xrdb29 e28 e29 vss sky130_fd_pr__res_high_po_0p35 l=15.11
xrdb30 e29 e30 vss sky130_fd_pr__res_high_po_0p35 l=15.11
xrdb31 e30 e31 vss sky130_fd_pr__res_high_po_0p35 l=15.11
xrdb32 e31 e32 vss sky130_fd_pr__res_high_po_0p35 l=15.11
xrdb33 e32 e33 vss sky130_fd_pr__res_high_po_0p35 l=15.11
xrdb34 e33 e34 vss sky130_fd_pr__res_high_po_0p35 l=15.11
xrdb35 e34 e35 vss sky130_fd_pr__res_high_po_0p35 l=15.11
xrdb36 e35 e36 vss sky130_fd_pr__res_high_po_0p35 l=15.11
xrdb37 e36 e37 vss sky130_fd_pr__res_high_po_0p35 l=15.11
xrdb38 e37 e38 vss sky130_fd_pr__res_high_po_0p35 l=15.11
xrdb39 e38 e39 vss sky130_fd_pr__res_high_po_0p35 l=15.11
xrdb40 e39 e40 vss sky130_fd_pr__res_high_po_0p35 l=15.11
xrdb41 e40 e41 vss sky130_fd_pr__res_high_po_0p35 l=15.11
xrdb42 e41 e42 vss sky130_fd_pr__res_high_po_0p35 l=15.11
xrdb43 e42 e43 vss sky130_fd_pr__res_high_po_0p35 l=15.11
xrdb44 e43 e44 vss sky130_fd_pr__res_high_po_0p35 l=15.11
xrdb45 e44 e45 vss sky130_fd_pr__res_high_po_0p35 l=15.11
xrdb46 e45 e46 vss sky130_fd_pr__res_high_po_0p35 l=15.11
xrdb47 e46 e47 vss sky130_fd_pr__res_high_po_0p35 l=15.11
xrdb48 e47 foot vss sky130_fd_pr__res_high_po_0p35 l=15.11

xfoot foot charge vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=2.58 ps=5.16 ; about 100 Ohm, stiff under the comparator's kick

* divider compensation
* The comparator's pair pulls tens of femtocoulombs from each input as it
* evaluates. The tap gets capacitors in the divider's own ratio (one unit per
* resistor, the other way up), to vdd above and to the foot below, so it
* steps to the threshold as the foot falls and holds about the node's
* capacitance at c_x against the kick. Both ends are stiff nodes. A top end
* on a switched node took twice the node's dip and moved the decision by 15 mV.
xcdt1 tap vdd sky130_fd_pr__cap_mim_m3_1 w=3.885 l=3.885 ; 32.7 fF, 77 units give the node's 2.52 pF
xcdt2 tap vdd sky130_fd_pr__cap_mim_m3_1 w=3.885 l=3.885
xcdt3 tap vdd sky130_fd_pr__cap_mim_m3_1 w=3.885 l=3.885
xcdt4 tap vdd sky130_fd_pr__cap_mim_m3_1 w=3.885 l=3.885
xcdt5 tap vdd sky130_fd_pr__cap_mim_m3_1 w=3.885 l=3.885
xcdt6 tap vdd sky130_fd_pr__cap_mim_m3_1 w=3.885 l=3.885
xcdt7 tap vdd sky130_fd_pr__cap_mim_m3_1 w=3.885 l=3.885
xcdt8 tap vdd sky130_fd_pr__cap_mim_m3_1 w=3.885 l=3.885
xcdt9 tap vdd sky130_fd_pr__cap_mim_m3_1 w=3.885 l=3.885
xcdt10 tap vdd sky130_fd_pr__cap_mim_m3_1 w=3.885 l=3.885
xcdt11 tap vdd sky130_fd_pr__cap_mim_m3_1 w=3.885 l=3.885
xcdt12 tap vdd sky130_fd_pr__cap_mim_m3_1 w=3.885 l=3.885
xcdt13 tap vdd sky130_fd_pr__cap_mim_m3_1 w=3.885 l=3.885
xcdt14 tap vdd sky130_fd_pr__cap_mim_m3_1 w=3.885 l=3.885
xcdt15 tap vdd sky130_fd_pr__cap_mim_m3_1 w=3.885 l=3.885
xcdt16 tap vdd sky130_fd_pr__cap_mim_m3_1 w=3.885 l=3.885
xcdt17 tap vdd sky130_fd_pr__cap_mim_m3_1 w=3.885 l=3.885
xcdt18 tap vdd sky130_fd_pr__cap_mim_m3_1 w=3.885 l=3.885
xcdt19 tap vdd sky130_fd_pr__cap_mim_m3_1 w=3.885 l=3.885
xcdt20 tap vdd sky130_fd_pr__cap_mim_m3_1 w=3.885 l=3.885
xcdt21 tap vdd sky130_fd_pr__cap_mim_m3_1 w=3.885 l=3.885
xcdt22 tap vdd sky130_fd_pr__cap_mim_m3_1 w=3.885 l=3.885
xcdt23 tap vdd sky130_fd_pr__cap_mim_m3_1 w=3.885 l=3.885
xcdt24 tap vdd sky130_fd_pr__cap_mim_m3_1 w=3.885 l=3.885
xcdt25 tap vdd sky130_fd_pr__cap_mim_m3_1 w=3.885 l=3.885
xcdt26 tap vdd sky130_fd_pr__cap_mim_m3_1 w=3.885 l=3.885
xcdt27 tap vdd sky130_fd_pr__cap_mim_m3_1 w=3.885 l=3.885
xcdt28 tap vdd sky130_fd_pr__cap_mim_m3_1 w=3.885 l=3.885
xcdt29 tap vdd sky130_fd_pr__cap_mim_m3_1 w=3.885 l=3.885
xcdt30 tap vdd sky130_fd_pr__cap_mim_m3_1 w=3.885 l=3.885
xcdt31 tap vdd sky130_fd_pr__cap_mim_m3_1 w=3.885 l=3.885
xcdt32 tap vdd sky130_fd_pr__cap_mim_m3_1 w=3.885 l=3.885
xcdt33 tap vdd sky130_fd_pr__cap_mim_m3_1 w=3.885 l=3.885
xcdt34 tap vdd sky130_fd_pr__cap_mim_m3_1 w=3.885 l=3.885
xcdt35 tap vdd sky130_fd_pr__cap_mim_m3_1 w=3.885 l=3.885
xcdt36 tap vdd sky130_fd_pr__cap_mim_m3_1 w=3.885 l=3.885
xcdt37 tap vdd sky130_fd_pr__cap_mim_m3_1 w=3.885 l=3.885
xcdt38 tap vdd sky130_fd_pr__cap_mim_m3_1 w=3.885 l=3.885
xcdt39 tap vdd sky130_fd_pr__cap_mim_m3_1 w=3.885 l=3.885
xcdt40 tap vdd sky130_fd_pr__cap_mim_m3_1 w=3.885 l=3.885
xcdt41 tap vdd sky130_fd_pr__cap_mim_m3_1 w=3.885 l=3.885
xcdt42 tap vdd sky130_fd_pr__cap_mim_m3_1 w=3.885 l=3.885
xcdt43 tap vdd sky130_fd_pr__cap_mim_m3_1 w=3.885 l=3.885
xcdt44 tap vdd sky130_fd_pr__cap_mim_m3_1 w=3.885 l=3.885
xcdt45 tap vdd sky130_fd_pr__cap_mim_m3_1 w=3.885 l=3.885
xcdt46 tap vdd sky130_fd_pr__cap_mim_m3_1 w=3.885 l=3.885
xcdt47 tap vdd sky130_fd_pr__cap_mim_m3_1 w=3.885 l=3.885
xcdt48 tap vdd sky130_fd_pr__cap_mim_m3_1 w=3.885 l=3.885
xcdb1 tap foot sky130_fd_pr__cap_mim_m3_1 w=3.885 l=3.885
xcdb2 tap foot sky130_fd_pr__cap_mim_m3_1 w=3.885 l=3.885
xcdb3 tap foot sky130_fd_pr__cap_mim_m3_1 w=3.885 l=3.885
xcdb4 tap foot sky130_fd_pr__cap_mim_m3_1 w=3.885 l=3.885
xcdb5 tap foot sky130_fd_pr__cap_mim_m3_1 w=3.885 l=3.885
xcdb6 tap foot sky130_fd_pr__cap_mim_m3_1 w=3.885 l=3.885
xcdb7 tap foot sky130_fd_pr__cap_mim_m3_1 w=3.885 l=3.885
xcdb8 tap foot sky130_fd_pr__cap_mim_m3_1 w=3.885 l=3.885
xcdb9 tap foot sky130_fd_pr__cap_mim_m3_1 w=3.885 l=3.885
xcdb10 tap foot sky130_fd_pr__cap_mim_m3_1 w=3.885 l=3.885
xcdb11 tap foot sky130_fd_pr__cap_mim_m3_1 w=3.885 l=3.885
xcdb12 tap foot sky130_fd_pr__cap_mim_m3_1 w=3.885 l=3.885
xcdb13 tap foot sky130_fd_pr__cap_mim_m3_1 w=3.885 l=3.885
xcdb14 tap foot sky130_fd_pr__cap_mim_m3_1 w=3.885 l=3.885
xcdb15 tap foot sky130_fd_pr__cap_mim_m3_1 w=3.885 l=3.885
xcdb16 tap foot sky130_fd_pr__cap_mim_m3_1 w=3.885 l=3.885
xcdb17 tap foot sky130_fd_pr__cap_mim_m3_1 w=3.885 l=3.885
xcdb18 tap foot sky130_fd_pr__cap_mim_m3_1 w=3.885 l=3.885
xcdb19 tap foot sky130_fd_pr__cap_mim_m3_1 w=3.885 l=3.885
xcdb20 tap foot sky130_fd_pr__cap_mim_m3_1 w=3.885 l=3.885
xcdb21 tap foot sky130_fd_pr__cap_mim_m3_1 w=3.885 l=3.885
xcdb22 tap foot sky130_fd_pr__cap_mim_m3_1 w=3.885 l=3.885
xcdb23 tap foot sky130_fd_pr__cap_mim_m3_1 w=3.885 l=3.885
xcdb24 tap foot sky130_fd_pr__cap_mim_m3_1 w=3.885 l=3.885
xcdb25 tap foot sky130_fd_pr__cap_mim_m3_1 w=3.885 l=3.885
xcdb26 tap foot sky130_fd_pr__cap_mim_m3_1 w=3.885 l=3.885
xcdb27 tap foot sky130_fd_pr__cap_mim_m3_1 w=3.885 l=3.885
xcdb28 tap foot sky130_fd_pr__cap_mim_m3_1 w=3.885 l=3.885
xcdb29 tap foot sky130_fd_pr__cap_mim_m3_1 w=3.885 l=3.885

* divider reset to vdd
* Both ends of every compensation capacitor sit at vdd before charge rises, so
* each trial starts from the same state.
xtrst tap rstb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; settles the tap in the 4 reset periods
xfrst foot rstb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* comparator clock, fref only while charge is high
* The gate's latch is open while clk is low, so charge falling just after the
* last rising edge still lets that edge through.
xgate clk charge vss vss vdd vdd gclk sky130_fd_sc_hd__dlclkp_1
xcomp gclk node tap above vdd vss ola_comparator

* estimated wire loads
cw_node node vss 5f
cw_tap tap vss 5f
cw_gclk gclk vss 3f
cw_top top vss 3f
cw_foot foot vss 3f

.ends ola_replica_charge
