* ola_trimbank: six binary MIM branches a side, each with its own lead resistor and switch

* side: MIM unit side in um of the integrator's C_k (three units a side)
* lead: the integrator's Rz_k in Ohm
* The defaults are integrator 1's.
.subckt ola_trimbank outp outn sump sumn trim5 trim4 trim3 trim2 trim1 trim0 vdd vss side=20.47 lead=189

* Branch b (1 to 32) is b C_lsb with C_lsb = 0.0125 C_k. The kit's MIM model is
* ca (w + dw)^2, so the side goes with the square root of the share through the
* edge bias sw_cap_mim_dw.
.param cap_side1={sqrt(0.0375*1)*(side+1e6*sw_cap_mim_dw)-1e6*sw_cap_mim_dw}
.param cap_side2={sqrt(0.0375*2)*(side+1e6*sw_cap_mim_dw)-1e6*sw_cap_mim_dw}
.param cap_side4={sqrt(0.0375*4)*(side+1e6*sw_cap_mim_dw)-1e6*sw_cap_mim_dw}
.param cap_side8={sqrt(0.0375*8)*(side+1e6*sw_cap_mim_dw)-1e6*sw_cap_mim_dw}
.param cap_side16={sqrt(0.0375*16)*(side+1e6*sw_cap_mim_dw)-1e6*sw_cap_mim_dw}
.param cap_side32={sqrt(0.0375*32)*(side+1e6*sw_cap_mim_dw)-1e6*sw_cap_mim_dw}

* Each branch's lead plus its switch is Rz_k / (0.0125 b), so every branch has the
* integrator's time constant. The switch is 2400 / b Ohm (0.6 b um, the capbank's
* 30 Ohm at 48 um scaled to the branch), so the poly is 80 (Rz_k - 30) / b.
* Lengths come from each unit's resistance at tt: 963.3 + 994.94 l (0p35),
* 277.88 + 230.31 l (1p41) and 72.76 + 56.64 l (5p73).
.param lead_length1={(80*(lead-30)/1-963.3)/994.94}
.param lead_length2={(80*(lead-30)/2-963.3)/994.94}
.param lead_length4={(80*(lead-30)/4-277.88)/230.31}
.param lead_length8={(80*(lead-30)/8-277.88)/230.31}
.param lead_length16={(80*(lead-30)/16-72.76)/56.64}
.param lead_length32={(2*80*(lead-30)/32-72.76)/56.64}

* branch inverters
xinvn0 off0 trim0 vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 ; minimum, static control
xinvp0 off0 trim0 vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 nf=1 ad=0.377 as=0.377 pd=3.18 ps=3.18 ; twice n for a centred trip point
xinvn1 off1 trim1 vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 ; minimum, static control
xinvp1 off1 trim1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 nf=1 ad=0.377 as=0.377 pd=3.18 ps=3.18 ; twice n
xinvn2 off2 trim2 vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 ; minimum, static control
xinvp2 off2 trim2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 nf=1 ad=0.377 as=0.377 pd=3.18 ps=3.18 ; twice n
xinvn3 off3 trim3 vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 ; minimum, static control
xinvp3 off3 trim3 vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 nf=1 ad=0.377 as=0.377 pd=3.18 ps=3.18 ; twice n
xinvn4 off4 trim4 vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 ; minimum, static control
xinvp4 off4 trim4 vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 nf=1 ad=0.377 as=0.377 pd=3.18 ps=3.18 ; twice n
xinvn5 off5 trim5 vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 ; minimum, static control
xinvp5 off5 trim5 vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 nf=1 ad=0.377 as=0.377 pd=3.18 ps=3.18 ; twice n

* p side capacitors, bottom plate on the output as in ola_capbank
xcp0 topp0 outp sky130_fd_pr__cap_mim_m3_1 w={cap_side1} l={cap_side1} ; 1 C_lsb
xcp1 topp1 outp sky130_fd_pr__cap_mim_m3_1 w={cap_side2} l={cap_side2} ; 2 C_lsb
xcp2 topp2 outp sky130_fd_pr__cap_mim_m3_1 w={cap_side4} l={cap_side4} ; 4 C_lsb
xcp3 topp3 outp sky130_fd_pr__cap_mim_m3_1 w={cap_side8} l={cap_side8} ; 8 C_lsb
xcp4 topp4 outp sky130_fd_pr__cap_mim_m3_1 w={cap_side16} l={cap_side16} ; 16 C_lsb
xcp5 topp5 outp sky130_fd_pr__cap_mim_m3_1 w={cap_side32} l={cap_side32} ; 32 C_lsb

* p side leads
xrp0 topp0 leadp0 vss sky130_fd_pr__res_high_po_0p35 l={lead_length1} ; 7.6 to 12.7 kOhm for leads of 125 to 189 Ohm, narrow unit
xrp1 topp1 leadp1 vss sky130_fd_pr__res_high_po_0p35 l={lead_length2} ; 3.8 to 6.4 kOhm, narrow unit
xrp2 topp2 leadp2 vss sky130_fd_pr__res_high_po_1p41 l={lead_length4} ; 1.9 to 3.2 kOhm, 0p35 would be 0.94 um at 125 Ohm
xrp3 topp3 leadp3 vss sky130_fd_pr__res_high_po_1p41 l={lead_length8} ; 0.95 to 1.6 kOhm
xrp4 topp4 leadp4 vss sky130_fd_pr__res_high_po_5p73 l={lead_length16} ; 0.48 to 0.8 kOhm, 1p41 would be 0.86 um at 125 Ohm
xrp5a topp5 leadp5 vss sky130_fd_pr__res_high_po_5p73 l={lead_length32} ; two in parallel, one would be 2.9 um at 125 Ohm
xrp5b topp5 leadp5 vss sky130_fd_pr__res_high_po_5p73 l={lead_length32} ; pair of xrp5a

* p side series switches, 0.6 um for each C_lsb
xswp0 sump trim0 leadp0 vss sky130_fd_pr__nfet_01v8_lvt w=0.6 l=0.15 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78 ; 2400 Ohm, the branch's share of 30 Ohm
xswp1 sump trim1 leadp1 vss sky130_fd_pr__nfet_01v8_lvt w=1.2 l=0.15 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98 ; 1200 Ohm
xswp2 sump trim2 leadp2 vss sky130_fd_pr__nfet_01v8_lvt w=2.4 l=0.15 nf=1 ad=0.696 as=0.696 pd=5.38 ps=5.38 ; 600 Ohm
xswp3 sump trim3 leadp3 vss sky130_fd_pr__nfet_01v8_lvt w=4.8 l=0.15 nf=2 ad=0.696 as=1.392 pd=5.38 ps=10.76 ; 300 Ohm
xswp4 sump trim4 leadp4 vss sky130_fd_pr__nfet_01v8_lvt w=9.6 l=0.15 nf=4 ad=1.392 as=2.088 pd=10.76 ps=16.14 ; 150 Ohm
xswp5 sump trim5 leadp5 vss sky130_fd_pr__nfet_01v8_lvt w=19.2 l=0.15 nf=8 ad=2.784 as=3.48 pd=21.52 ps=26.9 ; 75 Ohm

* p side shorting gates
xshnp0 topp0 off0 outp vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; only discharges the idle branch
xshpp0 topp0 trim0 outp vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; covers the top of the output swing
xshnp1 topp1 off1 outp vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; only discharges the idle branch
xshpp1 topp1 trim1 outp vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; top of the swing
xshnp2 topp2 off2 outp vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; only discharges the idle branch
xshpp2 topp2 trim2 outp vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; top of the swing
xshnp3 topp3 off3 outp vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; only discharges the idle branch
xshpp3 topp3 trim3 outp vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; top of the swing
xshnp4 topp4 off4 outp vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; only discharges the idle branch
xshpp4 topp4 trim4 outp vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; top of the swing
xshnp5 topp5 off5 outp vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; only discharges the idle branch
xshpp5 topp5 trim5 outp vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; top of the swing

* n side capacitors
xcn0 topn0 outn sky130_fd_pr__cap_mim_m3_1 w={cap_side1} l={cap_side1} ; 1 C_lsb
xcn1 topn1 outn sky130_fd_pr__cap_mim_m3_1 w={cap_side2} l={cap_side2} ; 2 C_lsb
xcn2 topn2 outn sky130_fd_pr__cap_mim_m3_1 w={cap_side4} l={cap_side4} ; 4 C_lsb
xcn3 topn3 outn sky130_fd_pr__cap_mim_m3_1 w={cap_side8} l={cap_side8} ; 8 C_lsb
xcn4 topn4 outn sky130_fd_pr__cap_mim_m3_1 w={cap_side16} l={cap_side16} ; 16 C_lsb
xcn5 topn5 outn sky130_fd_pr__cap_mim_m3_1 w={cap_side32} l={cap_side32} ; 32 C_lsb

* n side leads
xrn0 topn0 leadn0 vss sky130_fd_pr__res_high_po_0p35 l={lead_length1} ; as the p side
xrn1 topn1 leadn1 vss sky130_fd_pr__res_high_po_0p35 l={lead_length2} ; as the p side
xrn2 topn2 leadn2 vss sky130_fd_pr__res_high_po_1p41 l={lead_length4} ; as the p side
xrn3 topn3 leadn3 vss sky130_fd_pr__res_high_po_1p41 l={lead_length8} ; as the p side
xrn4 topn4 leadn4 vss sky130_fd_pr__res_high_po_5p73 l={lead_length16} ; as the p side
xrn5a topn5 leadn5 vss sky130_fd_pr__res_high_po_5p73 l={lead_length32} ; as the p side
xrn5b topn5 leadn5 vss sky130_fd_pr__res_high_po_5p73 l={lead_length32} ; as the p side

* n side series switches
xswn0 sumn trim0 leadn0 vss sky130_fd_pr__nfet_01v8_lvt w=0.6 l=0.15 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78 ; as the p side
xswn1 sumn trim1 leadn1 vss sky130_fd_pr__nfet_01v8_lvt w=1.2 l=0.15 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98 ; as the p side
xswn2 sumn trim2 leadn2 vss sky130_fd_pr__nfet_01v8_lvt w=2.4 l=0.15 nf=1 ad=0.696 as=0.696 pd=5.38 ps=5.38 ; as the p side
xswn3 sumn trim3 leadn3 vss sky130_fd_pr__nfet_01v8_lvt w=4.8 l=0.15 nf=2 ad=0.696 as=1.392 pd=5.38 ps=10.76 ; as the p side
xswn4 sumn trim4 leadn4 vss sky130_fd_pr__nfet_01v8_lvt w=9.6 l=0.15 nf=4 ad=1.392 as=2.088 pd=10.76 ps=16.14 ; as the p side
xswn5 sumn trim5 leadn5 vss sky130_fd_pr__nfet_01v8_lvt w=19.2 l=0.15 nf=8 ad=2.784 as=3.48 pd=21.52 ps=26.9 ; as the p side

* n side shorting gates
xshnn0 topn0 off0 outn vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; as the p side
xshpn0 topn0 trim0 outn vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; as the p side
xshnn1 topn1 off1 outn vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; as the p side
xshpn1 topn1 trim1 outn vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; as the p side
xshnn2 topn2 off2 outn vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; as the p side
xshpn2 topn2 trim2 outn vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; as the p side
xshnn3 topn3 off3 outn vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; as the p side
xshpn3 topn3 trim3 outn vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; as the p side
xshnn4 topn4 off4 outn vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; as the p side
xshpn4 topn4 trim4 outn vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; as the p side
xshnn5 topn5 off5 outn vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; as the p side
xshpn5 topn5 trim5 outn vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; as the p side

.ends ola_trimbank
