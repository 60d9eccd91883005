* ola_gainbank: one-hot input strings into the first integrator's summing nodes

.subckt ola_gainbank inp inn sump sumn g0 g1 g2 g3 vdd vss

* Switch widths go 1:2:4:8 with the string conductance, so their spread over
* corners cancels in each 6 dB step. They sit at the virtual ground and need
* no complement, so this cell has no inverter.

* p side, 0 dB string
xrp0_1 inp sp0 vss sky130_fd_pr__res_high_po_0p35 l=15.11 ; 16 kOhm filter unit
xrp0_2 inp sp0 vss sky130_fd_pr__res_high_po_0p35 l=15.11
xrp0_3 inp sp0 vss sky130_fd_pr__res_high_po_0p35 l=15.11
xrp0_trim inp sp0 vss sky130_fd_pr__res_high_po_0p35 l=11.594 ; shorter unit takes out the switch and the driver's 25 Ohm
xswp0 sump g0 sp0 vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16 ; 3 um fingers, count follows the string conductance

* p side, 6 dB string
xrp1_1 inp sp1 vss sky130_fd_pr__res_high_po_0p35 l=15.11 ; 16 kOhm filter unit
xrp1_2 inp sp1 vss sky130_fd_pr__res_high_po_0p35 l=15.11
xrp1_3 inp sp1 vss sky130_fd_pr__res_high_po_0p35 l=15.11
xrp1_4 inp sp1 vss sky130_fd_pr__res_high_po_0p35 l=15.11
xrp1_5 inp sp1 vss sky130_fd_pr__res_high_po_0p35 l=15.11
xrp1_6 inp sp1 vss sky130_fd_pr__res_high_po_0p35 l=15.11
xrp1_7 inp sp1 vss sky130_fd_pr__res_high_po_0p35 l=15.11
xrp1_trim inp sp1 vss sky130_fd_pr__res_high_po_0p35 l=8.971 ; shorter unit takes out the switch and the driver's 25 Ohm
xswp1 sump g1 sp1 vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 nf=4 ad=1.74 as=2.61 pd=13.16 ps=19.74 ; 12 um, 118 Ohm at tt, 140 mV overdrive at slow_cold

* p side, 12 dB string
xrp2_1 inp sp2 vss sky130_fd_pr__res_high_po_0p35 l=15.11 ; 16 kOhm filter unit
xrp2_2 inp sp2 vss sky130_fd_pr__res_high_po_0p35 l=15.11
xrp2_3 inp sp2 vss sky130_fd_pr__res_high_po_0p35 l=15.11
xrp2_4 inp sp2 vss sky130_fd_pr__res_high_po_0p35 l=15.11
xrp2_5 inp sp2 vss sky130_fd_pr__res_high_po_0p35 l=15.11
xrp2_6 inp sp2 vss sky130_fd_pr__res_high_po_0p35 l=15.11
xrp2_7 inp sp2 vss sky130_fd_pr__res_high_po_0p35 l=15.11
xrp2_8 inp sp2 vss sky130_fd_pr__res_high_po_0p35 l=15.11
xrp2_9 inp sp2 vss sky130_fd_pr__res_high_po_0p35 l=15.11
xrp2_10 inp sp2 vss sky130_fd_pr__res_high_po_0p35 l=15.11
xrp2_11 inp sp2 vss sky130_fd_pr__res_high_po_0p35 l=15.11
xrp2_12 inp sp2 vss sky130_fd_pr__res_high_po_0p35 l=15.11
xrp2_13 inp sp2 vss sky130_fd_pr__res_high_po_0p35 l=15.11
xrp2_14 inp sp2 vss sky130_fd_pr__res_high_po_0p35 l=15.11
xrp2_15 inp sp2 vss sky130_fd_pr__res_high_po_0p35 l=15.11
xrp2_16 inp sp2 vss sky130_fd_pr__res_high_po_0p35 l=15.11
xrp2_trim inp sp2 vss sky130_fd_pr__res_high_po_0p35 l=9.964 ; shorter unit takes out the switch and the driver's 25 Ohm
xswp2 sump g2 sp2 vss sky130_fd_pr__nfet_01v8_lvt w=24 l=0.15 nf=8 ad=3.48 as=4.35 pd=26.32 ps=32.9 ; 24 um, 59 Ohm at tt, 140 mV overdrive at slow_cold

* p side, 18 dB string
xrp3_1 inp sp3 vss sky130_fd_pr__res_high_po_0p35 l=15.11 ; 16 kOhm filter unit
xrp3_2 inp sp3 vss sky130_fd_pr__res_high_po_0p35 l=15.11
xrp3_3 inp sp3 vss sky130_fd_pr__res_high_po_0p35 l=15.11
xrp3_4 inp sp3 vss sky130_fd_pr__res_high_po_0p35 l=15.11
xrp3_5 inp sp3 vss sky130_fd_pr__res_high_po_0p35 l=15.11
xrp3_6 inp sp3 vss sky130_fd_pr__res_high_po_0p35 l=15.11
xrp3_7 inp sp3 vss sky130_fd_pr__res_high_po_0p35 l=15.11
xrp3_8 inp sp3 vss sky130_fd_pr__res_high_po_0p35 l=15.11
xrp3_9 inp sp3 vss sky130_fd_pr__res_high_po_0p35 l=15.11
xrp3_10 inp sp3 vss sky130_fd_pr__res_high_po_0p35 l=15.11
xrp3_11 inp sp3 vss sky130_fd_pr__res_high_po_0p35 l=15.11
xrp3_12 inp sp3 vss sky130_fd_pr__res_high_po_0p35 l=15.11
xrp3_13 inp sp3 vss sky130_fd_pr__res_high_po_0p35 l=15.11
xrp3_14 inp sp3 vss sky130_fd_pr__res_high_po_0p35 l=15.11
xrp3_15 inp sp3 vss sky130_fd_pr__res_high_po_0p35 l=15.11
xrp3_16 inp sp3 vss sky130_fd_pr__res_high_po_0p35 l=15.11
xrp3_17 inp sp3 vss sky130_fd_pr__res_high_po_0p35 l=15.11
xrp3_18 inp sp3 vss sky130_fd_pr__res_high_po_0p35 l=15.11
xrp3_19 inp sp3 vss sky130_fd_pr__res_high_po_0p35 l=15.11
xrp3_20 inp sp3 vss sky130_fd_pr__res_high_po_0p35 l=15.11
xrp3_21 inp sp3 vss sky130_fd_pr__res_high_po_0p35 l=15.11
xrp3_22 inp sp3 vss sky130_fd_pr__res_high_po_0p35 l=15.11
xrp3_23 inp sp3 vss sky130_fd_pr__res_high_po_0p35 l=15.11
xrp3_24 inp sp3 vss sky130_fd_pr__res_high_po_0p35 l=15.11
xrp3_25 inp sp3 vss sky130_fd_pr__res_high_po_0p35 l=15.11
xrp3_26 inp sp3 vss sky130_fd_pr__res_high_po_0p35 l=15.11
xrp3_27 inp sp3 vss sky130_fd_pr__res_high_po_0p35 l=15.11
xrp3_28 inp sp3 vss sky130_fd_pr__res_high_po_0p35 l=15.11
xrp3_29 inp sp3 vss sky130_fd_pr__res_high_po_0p35 l=15.11
xrp3_30 inp sp3 vss sky130_fd_pr__res_high_po_0p35 l=15.11
xrp3_31 inp sp3 vss sky130_fd_pr__res_high_po_0p35 l=15.11
xrp3_32 inp sp3 vss sky130_fd_pr__res_high_po_0p35 l=15.11
xrp3_33 inp sp3 vss sky130_fd_pr__res_high_po_0p35 l=15.11
xrp3_34 inp sp3 vss sky130_fd_pr__res_high_po_0p35 l=15.11
xrp3_trim inp sp3 vss sky130_fd_pr__res_high_po_0p35 l=7.394 ; shorter unit takes out the switch and the driver's 25 Ohm
xswp3 sump g3 sp3 vss sky130_fd_pr__nfet_01v8_lvt w=48 l=0.15 nf=16 ad=6.96 as=7.83 pd=52.64 ps=59.22 ; 48 um, 30 Ohm at tt, 140 mV overdrive at slow_cold

* n side, 0 dB string
xrn0_1 inn sn0 vss sky130_fd_pr__res_high_po_0p35 l=15.11 ; 16 kOhm filter unit
xrn0_2 inn sn0 vss sky130_fd_pr__res_high_po_0p35 l=15.11
xrn0_3 inn sn0 vss sky130_fd_pr__res_high_po_0p35 l=15.11
xrn0_trim inn sn0 vss sky130_fd_pr__res_high_po_0p35 l=11.594
xswn0 sumn g0 sn0 vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16

* n side, 6 dB string
xrn1_1 inn sn1 vss sky130_fd_pr__res_high_po_0p35 l=15.11 ; 16 kOhm filter unit
xrn1_2 inn sn1 vss sky130_fd_pr__res_high_po_0p35 l=15.11
xrn1_3 inn sn1 vss sky130_fd_pr__res_high_po_0p35 l=15.11
xrn1_4 inn sn1 vss sky130_fd_pr__res_high_po_0p35 l=15.11
xrn1_5 inn sn1 vss sky130_fd_pr__res_high_po_0p35 l=15.11
xrn1_6 inn sn1 vss sky130_fd_pr__res_high_po_0p35 l=15.11
xrn1_7 inn sn1 vss sky130_fd_pr__res_high_po_0p35 l=15.11
xrn1_trim inn sn1 vss sky130_fd_pr__res_high_po_0p35 l=8.971
xswn1 sumn g1 sn1 vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 nf=4 ad=1.74 as=2.61 pd=13.16 ps=19.74

* n side, 12 dB string
xrn2_1 inn sn2 vss sky130_fd_pr__res_high_po_0p35 l=15.11 ; 16 kOhm filter unit
xrn2_2 inn sn2 vss sky130_fd_pr__res_high_po_0p35 l=15.11
xrn2_3 inn sn2 vss sky130_fd_pr__res_high_po_0p35 l=15.11
xrn2_4 inn sn2 vss sky130_fd_pr__res_high_po_0p35 l=15.11
xrn2_5 inn sn2 vss sky130_fd_pr__res_high_po_0p35 l=15.11
xrn2_6 inn sn2 vss sky130_fd_pr__res_high_po_0p35 l=15.11
xrn2_7 inn sn2 vss sky130_fd_pr__res_high_po_0p35 l=15.11
xrn2_8 inn sn2 vss sky130_fd_pr__res_high_po_0p35 l=15.11
xrn2_9 inn sn2 vss sky130_fd_pr__res_high_po_0p35 l=15.11
xrn2_10 inn sn2 vss sky130_fd_pr__res_high_po_0p35 l=15.11
xrn2_11 inn sn2 vss sky130_fd_pr__res_high_po_0p35 l=15.11
xrn2_12 inn sn2 vss sky130_fd_pr__res_high_po_0p35 l=15.11
xrn2_13 inn sn2 vss sky130_fd_pr__res_high_po_0p35 l=15.11
xrn2_14 inn sn2 vss sky130_fd_pr__res_high_po_0p35 l=15.11
xrn2_15 inn sn2 vss sky130_fd_pr__res_high_po_0p35 l=15.11
xrn2_16 inn sn2 vss sky130_fd_pr__res_high_po_0p35 l=15.11
xrn2_trim inn sn2 vss sky130_fd_pr__res_high_po_0p35 l=9.964
xswn2 sumn g2 sn2 vss sky130_fd_pr__nfet_01v8_lvt w=24 l=0.15 nf=8 ad=3.48 as=4.35 pd=26.32 ps=32.9

* n side, 18 dB string
xrn3_1 inn sn3 vss sky130_fd_pr__res_high_po_0p35 l=15.11 ; 16 kOhm filter unit
xrn3_2 inn sn3 vss sky130_fd_pr__res_high_po_0p35 l=15.11
xrn3_3 inn sn3 vss sky130_fd_pr__res_high_po_0p35 l=15.11
xrn3_4 inn sn3 vss sky130_fd_pr__res_high_po_0p35 l=15.11
xrn3_5 inn sn3 vss sky130_fd_pr__res_high_po_0p35 l=15.11
xrn3_6 inn sn3 vss sky130_fd_pr__res_high_po_0p35 l=15.11
xrn3_7 inn sn3 vss sky130_fd_pr__res_high_po_0p35 l=15.11
xrn3_8 inn sn3 vss sky130_fd_pr__res_high_po_0p35 l=15.11
xrn3_9 inn sn3 vss sky130_fd_pr__res_high_po_0p35 l=15.11
xrn3_10 inn sn3 vss sky130_fd_pr__res_high_po_0p35 l=15.11
xrn3_11 inn sn3 vss sky130_fd_pr__res_high_po_0p35 l=15.11
xrn3_12 inn sn3 vss sky130_fd_pr__res_high_po_0p35 l=15.11
xrn3_13 inn sn3 vss sky130_fd_pr__res_high_po_0p35 l=15.11
xrn3_14 inn sn3 vss sky130_fd_pr__res_high_po_0p35 l=15.11
xrn3_15 inn sn3 vss sky130_fd_pr__res_high_po_0p35 l=15.11
xrn3_16 inn sn3 vss sky130_fd_pr__res_high_po_0p35 l=15.11
xrn3_17 inn sn3 vss sky130_fd_pr__res_high_po_0p35 l=15.11
xrn3_18 inn sn3 vss sky130_fd_pr__res_high_po_0p35 l=15.11
xrn3_19 inn sn3 vss sky130_fd_pr__res_high_po_0p35 l=15.11
xrn3_20 inn sn3 vss sky130_fd_pr__res_high_po_0p35 l=15.11
xrn3_21 inn sn3 vss sky130_fd_pr__res_high_po_0p35 l=15.11
xrn3_22 inn sn3 vss sky130_fd_pr__res_high_po_0p35 l=15.11
xrn3_23 inn sn3 vss sky130_fd_pr__res_high_po_0p35 l=15.11
xrn3_24 inn sn3 vss sky130_fd_pr__res_high_po_0p35 l=15.11
xrn3_25 inn sn3 vss sky130_fd_pr__res_high_po_0p35 l=15.11
xrn3_26 inn sn3 vss sky130_fd_pr__res_high_po_0p35 l=15.11
xrn3_27 inn sn3 vss sky130_fd_pr__res_high_po_0p35 l=15.11
xrn3_28 inn sn3 vss sky130_fd_pr__res_high_po_0p35 l=15.11
xrn3_29 inn sn3 vss sky130_fd_pr__res_high_po_0p35 l=15.11
xrn3_30 inn sn3 vss sky130_fd_pr__res_high_po_0p35 l=15.11
xrn3_31 inn sn3 vss sky130_fd_pr__res_high_po_0p35 l=15.11
xrn3_32 inn sn3 vss sky130_fd_pr__res_high_po_0p35 l=15.11
xrn3_33 inn sn3 vss sky130_fd_pr__res_high_po_0p35 l=15.11
xrn3_34 inn sn3 vss sky130_fd_pr__res_high_po_0p35 l=15.11
xrn3_trim inn sn3 vss sky130_fd_pr__res_high_po_0p35 l=7.394
xswn3 sumn g3 sn3 vss sky130_fd_pr__nfet_01v8_lvt w=48 l=0.15 nf=16 ad=6.96 as=7.83 pd=52.64 ps=59.22

.ends ola_gainbank
