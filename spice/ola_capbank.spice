* ola_capbank: switched copy of one integrating capacitor and its lead resistor, with its trim array

* side: MIM unit side in um of C_k (three square units a side, 20.47 um gives 2.55 pF)
* lead: Rz_k, lead resistor plus series switch in Ohm at tt
* The defaults are integrator 1's.
.subckt ola_capbank outp outn sump sumn en trim5 trim4 trim3 trim2 trim1 trim0 vdd vss side=20.47 lead=189

* The fixed part is 0.675 C_k, so code 26 of the trim array makes C_k. Its units go
* through the kit's MIM edge bias (sw_cap_mim_dw) so the capacitance, not the area,
* is 0.675 times, and its lead and switch are 1 / 0.675 times, so Rz C stays Rz_k C_k.
.param fixed_side={sqrt(0.675)*(side+1e6*sw_cap_mim_dw)-1e6*sw_cap_mim_dw}

* Two 5.73 um units in parallel, less the series switch's 44 Ohm. The narrow
* unit cannot go below about 1.2 kOhm, so this phase-lead resistor uses the wide one.
.param lead_length={(2*(lead-30)/0.675-72.76)/56.64}

* enable inverter
xinvn enb en vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 ; minimum, static control
xinvp enb en vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 nf=1 ad=0.377 as=0.377 pd=3.18 ps=3.18 ; twice n for a centred trip point

* p side capacitor
* The kit's extraction rule names the capm top plate first and met3 second,
* so c1 is the bottom plate and goes on the output.
xcp1 topp outp sky130_fd_pr__cap_mim_m3_1 w={fixed_side} l={fixed_side} ; a third of 0.675 C_k
xcp2 topp outp sky130_fd_pr__cap_mim_m3_1 w={fixed_side} l={fixed_side} ; a third of 0.675 C_k
xcp3 topp outp sky130_fd_pr__cap_mim_m3_1 w={fixed_side} l={fixed_side} ; a third of 0.675 C_k

* p side lead and series switch
xrp1 topp leadp vss sky130_fd_pr__res_high_po_5p73 l={lead_length} ; (Rz_k - 30) / 0.675 with its pair
xrp2 topp leadp vss sky130_fd_pr__res_high_po_5p73 l={lead_length} ; pair of xrp1
xswp sump en leadp vss sky130_fd_pr__nfet_01v8_lvt w=32.4 l=0.15 nf=12 ad=4.698 as=5.481 pd=35.88 ps=41.86 ; 44 Ohm at tt, 0.675 of 48 um, lvt for overdrive at slow_cold

* p side shorting gate
xshnp topp enb outp vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; only discharges the idle copy
xshpp topp en outp vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; covers the top of the output swing

* n side capacitor
xcn1 topn outn sky130_fd_pr__cap_mim_m3_1 w={fixed_side} l={fixed_side} ; as the p side
xcn2 topn outn sky130_fd_pr__cap_mim_m3_1 w={fixed_side} l={fixed_side} ; as the p side
xcn3 topn outn sky130_fd_pr__cap_mim_m3_1 w={fixed_side} l={fixed_side} ; as the p side

* n side lead and series switch
xrn1 topn leadn vss sky130_fd_pr__res_high_po_5p73 l={lead_length} ; as the p side
xrn2 topn leadn vss sky130_fd_pr__res_high_po_5p73 l={lead_length} ; as the p side
xswn sumn en leadn vss sky130_fd_pr__nfet_01v8_lvt w=32.4 l=0.15 nf=12 ad=4.698 as=5.481 pd=35.88 ps=41.86 ; as the p side

* n side shorting gate
xshnn topn enb outn vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; as the p side
xshpn topn en outn vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; as the p side

* trim enables, en and trim[i] (a NAND and an inverter for each bit)
xandna0 nand0 en stack0 vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 ; minimum, static control
xandnb0 stack0 trim0 vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 ; minimum, static control
xandpa0 nand0 en vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 nf=1 ad=0.377 as=0.377 pd=3.18 ps=3.18 ; as the enable inverter's p
xandpb0 nand0 trim0 vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 nf=1 ad=0.377 as=0.377 pd=3.18 ps=3.18 ; as the enable inverter's p
xandin0 on0 nand0 vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 ; minimum, static control
xandip0 on0 nand0 vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 nf=1 ad=0.377 as=0.377 pd=3.18 ps=3.18 ; twice n
xandna1 nand1 en stack1 vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 ; minimum, static control
xandnb1 stack1 trim1 vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 ; minimum, static control
xandpa1 nand1 en vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 nf=1 ad=0.377 as=0.377 pd=3.18 ps=3.18 ; as the enable inverter's p
xandpb1 nand1 trim1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 nf=1 ad=0.377 as=0.377 pd=3.18 ps=3.18 ; as the enable inverter's p
xandin1 on1 nand1 vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 ; minimum, static control
xandip1 on1 nand1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 nf=1 ad=0.377 as=0.377 pd=3.18 ps=3.18 ; twice n
xandna2 nand2 en stack2 vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 ; minimum, static control
xandnb2 stack2 trim2 vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 ; minimum, static control
xandpa2 nand2 en vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 nf=1 ad=0.377 as=0.377 pd=3.18 ps=3.18 ; as the enable inverter's p
xandpb2 nand2 trim2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 nf=1 ad=0.377 as=0.377 pd=3.18 ps=3.18 ; as the enable inverter's p
xandin2 on2 nand2 vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 ; minimum, static control
xandip2 on2 nand2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 nf=1 ad=0.377 as=0.377 pd=3.18 ps=3.18 ; twice n
xandna3 nand3 en stack3 vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 ; minimum, static control
xandnb3 stack3 trim3 vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 ; minimum, static control
xandpa3 nand3 en vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 nf=1 ad=0.377 as=0.377 pd=3.18 ps=3.18 ; as the enable inverter's p
xandpb3 nand3 trim3 vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 nf=1 ad=0.377 as=0.377 pd=3.18 ps=3.18 ; as the enable inverter's p
xandin3 on3 nand3 vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 ; minimum, static control
xandip3 on3 nand3 vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 nf=1 ad=0.377 as=0.377 pd=3.18 ps=3.18 ; twice n
xandna4 nand4 en stack4 vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 ; minimum, static control
xandnb4 stack4 trim4 vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 ; minimum, static control
xandpa4 nand4 en vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 nf=1 ad=0.377 as=0.377 pd=3.18 ps=3.18 ; as the enable inverter's p
xandpb4 nand4 trim4 vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 nf=1 ad=0.377 as=0.377 pd=3.18 ps=3.18 ; as the enable inverter's p
xandin4 on4 nand4 vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 ; minimum, static control
xandip4 on4 nand4 vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 nf=1 ad=0.377 as=0.377 pd=3.18 ps=3.18 ; twice n
xandna5 nand5 en stack5 vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 ; minimum, static control
xandnb5 stack5 trim5 vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 ; minimum, static control
xandpa5 nand5 en vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 nf=1 ad=0.377 as=0.377 pd=3.18 ps=3.18 ; as the enable inverter's p
xandpb5 nand5 trim5 vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 nf=1 ad=0.377 as=0.377 pd=3.18 ps=3.18 ; as the enable inverter's p
xandin5 on5 nand5 vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 ; minimum, static control
xandip5 on5 nand5 vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 nf=1 ad=0.377 as=0.377 pd=3.18 ps=3.18 ; twice n

* trim array
xtrim outp outn sump sumn on5 on4 on3 on2 on1 on0 vdd vss ola_trimbank side={side} lead={lead}

.ends ola_capbank
