* ola_capbank: switched copy of one integrating capacitor and its lead resistor

* side: MIM unit side in um (three square units a side, 20.47 um gives 2.55 pF)
* lead: lead resistor plus series switch in Ohm at tt
* The defaults are integrator 1's.
.subckt ola_capbank outp outn sump sumn en vdd vss side=20.47 lead=189

* Two 5.73 um units in parallel, less the series switch's 30 Ohm. The narrow
* unit cannot go below about 1.2 kOhm, so this phase-lead resistor uses the wide one.
.param lead_length={(2*(lead-30)-72.76)/56.64}

* enable inverter
xinvn enb en vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 ; minimum, static control
xinvp enb en vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 nf=1 ad=0.377 as=0.377 pd=3.18 ps=3.18 ; twice n for a centred trip point

* p side capacitor
* The kit's extraction rule names the capm top plate first and met3 second,
* so c1 is the bottom plate and goes on the output.
xcp1 topp outp sky130_fd_pr__cap_mim_m3_1 w={side} l={side}
xcp2 topp outp sky130_fd_pr__cap_mim_m3_1 w={side} l={side}
xcp3 topp outp sky130_fd_pr__cap_mim_m3_1 w={side} l={side}

* p side lead and series switch
xrp1 topp leadp vss sky130_fd_pr__res_high_po_5p73 l={lead_length}
xrp2 topp leadp vss sky130_fd_pr__res_high_po_5p73 l={lead_length}
xswp sump en leadp vss sky130_fd_pr__nfet_01v8_lvt w=48 l=0.15 nf=16 ad=6.96 as=7.83 pd=52.64 ps=59.22 ; 30 Ohm at tt, lvt for overdrive at slow_cold

* p side shorting gate
xshnp topp enb outp vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; only discharges the idle copy
xshpp topp en outp vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; covers the top of the output swing

* n side capacitor
xcn1 topn outn sky130_fd_pr__cap_mim_m3_1 w={side} l={side}
xcn2 topn outn sky130_fd_pr__cap_mim_m3_1 w={side} l={side}
xcn3 topn outn sky130_fd_pr__cap_mim_m3_1 w={side} l={side}

* n side lead and series switch
xrn1 topn leadn vss sky130_fd_pr__res_high_po_5p73 l={lead_length}
xrn2 topn leadn vss sky130_fd_pr__res_high_po_5p73 l={lead_length}
xswn sumn en leadn vss sky130_fd_pr__nfet_01v8_lvt w=48 l=0.15 nf=16 ad=6.96 as=7.83 pd=52.64 ps=59.22

* n side shorting gate
xshnn topn enb outn vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xshpn topn en outn vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

.ends ola_capbank
