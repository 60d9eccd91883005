* OLA Leapfrog filter core: five integrators, banks, taps and bias
.subckt ola_filter inp inn outp outn tp tn vcm bw5 g0 g1 g2 g3 tap1 tap2 tap3 tap4 tap5 tap6 bus_off trim5 trim4 trim3 trim2 trim1 trim0 vdd vss

* capacitor unit side in um, three MIM units per side, and lead resistor in Ohm
* C_k = g_k / (w_p R) scaled once so the simulated corner at tt is 9.82 MHz, and
* Rz_k = 1 / (2 pi 330 MHz C_k) from the in-place crossover of the op-amps. Rz_3
* is 125 rather than 109: the 18 dB string lowers op-amp 1's loop gain, and 109
* left 0.507 dB of ripple at 18 dB at fast_hot. Integrator 3's extra lead lifts
* the band edge to 0.453 dB, where raising Rz_1 to 270 moved op-amp 1's crossover
* between the settings past 15 % at code 0 (ac18 and stability benches, design
* notes, Leads for the 18 dB setting and the crossover shift).
.param side1=20.47 lead1=189 $ 2.55 pF, L1
.param side2=22.41 lead2=158 $ 3.05 pF, C2
.param side3=26.92 lead3=125 $ 4.40 pF, L3
.param side4=22.41 lead4=158 $ 3.05 pF, C4
.param side5=20.47 lead5=189 $ 2.55 pF, L5

* Filter resistors are two 16 kOhm res_high_po_0p35 units (l = 15.11 um) in parallel, 8 kOhm.

* bias and common mode
xbias ib1 ib2 ib3 ib4 ib5 vcm vdd vss ola_bias

* input gain bank into integrator 1
xgain inp inn s1p s1n g0 g1 g2 g3 vdd vss ola_gainbank

* integrator 1 (L1 = 1.14681, lossy)
xint1 s1p s1n o1p o1n vcm ib1 bw5 trim5 trim4 trim3 trim2 trim1 trim0 vdd vss ola_integrator side={side1} lead={lead1}
xr12pa o2n s1p vss sky130_fd_pr__res_high_po_0p35 l=15.11
xr12pb o2n s1p vss sky130_fd_pr__res_high_po_0p35 l=15.11
xr12na o2p s1n vss sky130_fd_pr__res_high_po_0p35 l=15.11
xr12nb o2p s1n vss sky130_fd_pr__res_high_po_0p35 l=15.11
xr11pa o1n s1p vss sky130_fd_pr__res_high_po_0p35 l=15.11
xr11pb o1n s1p vss sky130_fd_pr__res_high_po_0p35 l=15.11
xr11na o1p s1n vss sky130_fd_pr__res_high_po_0p35 l=15.11
xr11nb o1p s1n vss sky130_fd_pr__res_high_po_0p35 l=15.11

* integrator 2 (C2 = 1.37121)
xint2 s2p s2n o2p o2n vcm ib2 bw5 trim5 trim4 trim3 trim2 trim1 trim0 vdd vss ola_integrator side={side2} lead={lead2}
xr21pa o1p s2p vss sky130_fd_pr__res_high_po_0p35 l=15.11
xr21pb o1p s2p vss sky130_fd_pr__res_high_po_0p35 l=15.11
xr21na o1n s2n vss sky130_fd_pr__res_high_po_0p35 l=15.11
xr21nb o1n s2n vss sky130_fd_pr__res_high_po_0p35 l=15.11
xr23pa o3n s2p vss sky130_fd_pr__res_high_po_0p35 l=15.11
xr23pb o3n s2p vss sky130_fd_pr__res_high_po_0p35 l=15.11
xr23na o3p s2n vss sky130_fd_pr__res_high_po_0p35 l=15.11
xr23nb o3p s2n vss sky130_fd_pr__res_high_po_0p35 l=15.11

* integrator 3 (L3 = 1.975)
xint3 s3p s3n o3p o3n vcm ib3 bw5 trim5 trim4 trim3 trim2 trim1 trim0 vdd vss ola_integrator side={side3} lead={lead3}
xr32pa o2p s3p vss sky130_fd_pr__res_high_po_0p35 l=15.11
xr32pb o2p s3p vss sky130_fd_pr__res_high_po_0p35 l=15.11
xr32na o2n s3n vss sky130_fd_pr__res_high_po_0p35 l=15.11
xr32nb o2n s3n vss sky130_fd_pr__res_high_po_0p35 l=15.11
xr34pa o4n s3p vss sky130_fd_pr__res_high_po_0p35 l=15.11
xr34pb o4n s3p vss sky130_fd_pr__res_high_po_0p35 l=15.11
xr34na o4p s3n vss sky130_fd_pr__res_high_po_0p35 l=15.11
xr34nb o4p s3n vss sky130_fd_pr__res_high_po_0p35 l=15.11

* integrator 4 (C4 = 1.37121)
xint4 s4p s4n o4p o4n vcm ib4 bw5 trim5 trim4 trim3 trim2 trim1 trim0 vdd vss ola_integrator side={side4} lead={lead4}
xr43pa o3p s4p vss sky130_fd_pr__res_high_po_0p35 l=15.11
xr43pb o3p s4p vss sky130_fd_pr__res_high_po_0p35 l=15.11
xr43na o3n s4n vss sky130_fd_pr__res_high_po_0p35 l=15.11
xr43nb o3n s4n vss sky130_fd_pr__res_high_po_0p35 l=15.11
xr45pa outn s4p vss sky130_fd_pr__res_high_po_0p35 l=15.11
xr45pb outn s4p vss sky130_fd_pr__res_high_po_0p35 l=15.11
xr45na outp s4n vss sky130_fd_pr__res_high_po_0p35 l=15.11
xr45nb outp s4n vss sky130_fd_pr__res_high_po_0p35 l=15.11

* integrator 5 (L5 = 1.14681, lossy)
xint5 s5p s5n outp outn vcm ib5 bw5 trim5 trim4 trim3 trim2 trim1 trim0 vdd vss ola_integrator side={side5} lead={lead5}
xr54pa o4p s5p vss sky130_fd_pr__res_high_po_0p35 l=15.11
xr54pb o4p s5p vss sky130_fd_pr__res_high_po_0p35 l=15.11
xr54na o4n s5n vss sky130_fd_pr__res_high_po_0p35 l=15.11
xr54nb o4n s5n vss sky130_fd_pr__res_high_po_0p35 l=15.11
xr55pa outn s5p vss sky130_fd_pr__res_high_po_0p35 l=15.11
xr55pb outn s5p vss sky130_fd_pr__res_high_po_0p35 l=15.11
xr55na outp s5n vss sky130_fd_pr__res_high_po_0p35 l=15.11
xr55nb outp s5n vss sky130_fd_pr__res_high_po_0p35 l=15.11

* test taps, input tap and bus hold
xtap1 o1p o1n tp tn tap1 vdd vss ola_tap
xtap2 o2p o2n tp tn tap2 vdd vss ola_tap
xtap3 o3p o3n tp tn tap3 vdd vss ola_tap
xtap4 o4p o4n tp tn tap4 vdd vss ola_tap
xtap5 outp outn tp tn tap5 vdd vss ola_tap
xtap6 inp inn tp tn tap6 vdd vss ola_tap
xhold vcm vcm tp tn bus_off vdd vss ola_tap

* estimated wire loads between cells
cw_s1p s1p vss 15f
cw_o1p o1p vss 30f
cw_s1n s1n vss 15f
cw_o1n o1n vss 30f
cw_s2p s2p vss 15f
cw_o2p o2p vss 30f
cw_s2n s2n vss 15f
cw_o2n o2n vss 30f
cw_s3p s3p vss 15f
cw_o3p o3p vss 30f
cw_s3n s3n vss 15f
cw_o3n o3n vss 30f
cw_s4p s4p vss 15f
cw_o4p o4p vss 30f
cw_s4n s4n vss 15f
cw_o4n o4n vss 30f
cw_s5p s5p vss 15f
cw_o5p outp vss 30f
cw_s5n s5n vss 15f
cw_o5n outn vss 30f
cw_tp tp vss 100f
cw_tn tn vss 100f

* The bias currents and vcm run to all five op-amps, about 400 and 600 um of metal 2.
cw_ib1 ib1 vss 40f
cw_ib2 ib2 vss 40f
cw_ib3 ib3 vss 40f
cw_ib4 ib4 vss 40f
cw_ib5 ib5 vss 40f
cw_vcm vcm vss 60f
.ends ola_filter
