* ola_opamp: folded-cascode first stage with Miller second stage and resistive-sense CMFB

.subckt ola_opamp inp inn outp outn vcm ibias vdd vss

* reference mirror
* These are regular pfets at L = 1. The lvt copies at L = 0.5 lost a quarter of
* their ratio to DIBL between the corners, since each sits at its own vds and the
* tail alone moves from 0.5 to 1 V. The regular device keeps 2% over that range.
xmref ibias ibias vdd vdd sky130_fd_pr__pfet_01v8 w=50 l=1 nf=5 ad=8.7 as=8.7 pd=61.74 ps=61.74 ; diode for ibias, 10 um fingers like every copy
xmtail tail ibias vdd vdd sky130_fd_pr__pfet_01v8 w=400 l=1 nf=40 ad=58 as=60.9 pd=411.6 ps=432.2 ; 200 uA tail, 8x ref
xmcmt ctail ibias vdd vdd sky130_fd_pr__pfet_01v8 w=180 l=1 nf=18 ad=26.1 as=29 pd=185.2 ps=205.8 ; about 90 uA for the CMFB pair
xmbn vbn ibias vdd vdd sky130_fd_pr__pfet_01v8 w=50 l=1 nf=5 ad=8.7 as=8.7 pd=61.74 ps=61.74 ; 25 uA into the nmos reference
xmbc vcn ibias vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 ; 10 uA into the vcn diode
xm11p outp ibias vdd vdd sky130_fd_pr__pfet_01v8 w=1000 l=1 nf=100 ad=145 as=147.9 pd=1029 ps=1050 ; about 0.5 mA, 20x ref
xm11n outn ibias vdd vdd sky130_fd_pr__pfet_01v8 w=1000 l=1 nf=100 ad=145 as=147.9 pd=1029 ps=1050 ; about 0.5 mA, 20x ref

* nmos reference and cascode gates
xmnb vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; nmos reference diode, long for matching
xmcn vcn vcn vss vss sky130_fd_pr__nfet_01v8 w=1.25 l=4 nf=1 ad=0.3625 as=0.3625 pd=3.08 ps=3.08 ; long diode, sets fold nodes at 0.27 to 0.48 V
xmcps vcp vbn vss vss sky130_fd_pr__nfet_01v8 w=1.6 l=1 nf=1 ad=0.464 as=0.464 pd=3.78 ps=3.78 ; 10 uA from the vcp diode
xmcpd vcp vcp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=1 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; at the loads' length, so vcp follows their vsg over corners

* fold load gate
* Part of the fold load current follows the CMFB a-side, so the loads rise when the
* outputs sit high and fall when they sit low. Together with the all-CMFB sinks this
* pulls the outputs back to vcm even with the input pair cut off.
xmnf vbp vbn vss vss sky130_fd_pr__nfet_01v8 w=2.4 l=1 nf=1 ad=0.696 as=0.696 pd=5.38 ps=5.38 ; fixed part of the load diode current
xmnp vbp cma snp vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.25 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; CMFB-steered part, a-side mirror 1/11
xrnp snp vss vss sky130_fd_pr__res_high_po_1p41 l=88.2 ; degeneration scaled with xmnp
xmpd vbp vbp spd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; load diode, 1/2.75 of a load
xrpd vdd spd vss sky130_fd_pr__res_high_po_1p41 l=52.6 ; degeneration 2.75x the load resistor

* input pair, n-well on the common source
xm1p fp inp tail tail sky130_fd_pr__pfet_01v8_lvt w=160 l=0.35 nf=16 ad=23.2 as=26.1 pd=164.6 ps=185.2 ; L 0.35 for the bias gm replica, area for 1/f
xm1n fn inn tail tail sky130_fd_pr__pfet_01v8_lvt w=160 l=0.35 nf=16 ad=23.2 as=26.1 pd=164.6 ps=185.2 ; L 0.35 for the bias gm replica, area for 1/f

* folding sinks, set only by the CMFB
xmsp fp cmg ssp vss sky130_fd_pr__nfet_01v8_lvt w=48 l=0.25 nf=8 ad=6.96 as=8.7 pd=50.32 ps=62.9 ; pair plus fold current, lvt for low cmg
xmsn fn cmg ssn vss sky130_fd_pr__nfet_01v8_lvt w=48 l=0.25 nf=8 ad=6.96 as=8.7 pd=50.32 ps=62.9 ; pair plus fold current, lvt for low cmg
xrsp ssp vss vss sky130_fd_pr__res_high_po_1p41 l=2.5 ; about 0.85 kOhm, suppresses sink 1/f
xrsn ssn vss vss sky130_fd_pr__res_high_po_1p41 l=2.5 ; about 0.85 kOhm, suppresses sink 1/f

* cascodes and fold loads
xmncp xp vcn fp vss sky130_fd_pr__nfet_01v8 w=40 l=0.4 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9 ; L 0.4 for gain, gm keeps the fold pole past 1 GHz
xmncn xn vcn fn vss sky130_fd_pr__nfet_01v8 w=40 l=0.4 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9 ; L 0.4 for gain, gm keeps the fold pole past 1 GHz
xmpcp xp vcp up vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=0.5 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74 ; raises load impedance for gain
xmpcn xn vcp un vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=0.5 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74 ; raises load impedance for gain
xmplp up vbp spp vdd sky130_fd_pr__pfet_01v8_lvt w=22 l=1 nf=2 ad=3.19 as=6.38 pd=22.58 ps=45.16 ; about 50 uA fold current, long for 1/f
xmpln un vbp spn vdd sky130_fd_pr__pfet_01v8_lvt w=22 l=1 nf=2 ad=3.19 as=6.38 pd=22.58 ps=45.16 ; about 50 uA fold current, long for 1/f
xrpp vdd spp vss sky130_fd_pr__res_high_po_1p41 l=18.3 ; about 4.5 kOhm, sets load noise near 4kT/R
xrpn vdd spn vss sky130_fd_pr__res_high_po_1p41 l=18.3 ; about 4.5 kOhm, sets load noise near 4kT/R

* Miller compensation
* The nulling device sits on the output side, where its gate drive follows vcm
* instead of the x node. At L = 0.5 its threshold is about 0.1 V below that at
* L = 0.15, so it stays on at the top of the output swing at slow_cold, and its
* resistance spreads only 7% over corners.
xccp xp zp sky130_fd_pr__cap_mim_m3_1 w=15.1 l=15.1 ; about 0.47 pF, sets GBW with gm1
xccn xn zn sky130_fd_pr__cap_mim_m3_1 w=15.1 l=15.1 ; about 0.47 pF, sets GBW with gm1
xmzp zp vdd outp vss sky130_fd_pr__nfet_01v8_lvt w=4.8 l=0.5 nf=1 ad=1.392 as=1.392 pd=10.18 ps=10.18 ; triode nulling resistor, 740 to 790 Ohm
xmzn zn vdd outn vss sky130_fd_pr__nfet_01v8_lvt w=4.8 l=0.5 nf=1 ad=1.392 as=1.392 pd=10.18 ps=10.18 ; triode nulling resistor, 740 to 790 Ohm

* output stage
xm9p outp xp vss vss sky130_fd_pr__nfet_01v8 w=80 l=0.3 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9 ; gm2 about 7 mS at 0.5 mA
xm9n outn xn vss vss sky130_fd_pr__nfet_01v8 w=80 l=0.3 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9 ; gm2 about 7 mS at 0.5 mA

* common-mode sense
xrsnp outp cms vss sky130_fd_pr__res_high_po_0p35 l=215 ; about 200 kOhm sense
xrsnn outn cms vss sky130_fd_pr__res_high_po_0p35 l=215 ; about 200 kOhm sense
xcsp outp cms sky130_fd_pr__cap_mim_m3_1 w=6.2 l=6.2 ; about 80 fF across the sense resistor
xcsn outn cms sky130_fd_pr__cap_mim_m3_1 w=6.2 l=6.2 ; about 80 fF across the sense resistor
xcsg cms vss sky130_fd_pr__cap_mim_m3_1 w=8.8 l=8.8 ; about 160 fF, sense divider drops to 0.4 above 10 MHz

* reference filter
* We pass vcm through a copy of the sense network so that both CMFB inputs see the
* same transfer. It draws no DC current from the vcm pin.
xrref vcm cmr vss sky130_fd_pr__res_high_po_0p35 l=107.4 ; copy of the sense network on the vcm side
xcrp vcm cmr sky130_fd_pr__cap_mim_m3_1 w=6.2 l=6.2 ; copy of xcsp
xcrn vcm cmr sky130_fd_pr__cap_mim_m3_1 w=6.2 l=6.2 ; copy of xcsn
xcrg cmr vss sky130_fd_pr__cap_mim_m3_1 w=8.8 l=8.8 ; copy of xcsg

* common-mode error amplifier
xrcb ctail scb vss sky130_fd_pr__res_high_po_1p41 l=4.2 ; about 1.2 kOhm, lowers CMFB gm
xrca ctail sca vss sky130_fd_pr__res_high_po_1p41 l=4.2 ; about 1.2 kOhm, lowers CMFB gm
xmcb cmg cms scb ctail sky130_fd_pr__pfet_01v8_lvt w=48 l=0.35 nf=6 ad=6.96 as=9.28 pd=49.74 ps=66.32 ; 1.5x the input pair's current density, which raises its vds at fast_hot
xmca cma cmr sca ctail sky130_fd_pr__pfet_01v8_lvt w=48 l=0.35 nf=6 ad=6.96 as=9.28 pd=49.74 ps=66.32 ; matches xmcb
xmdb cmg cmg sdb vss sky130_fd_pr__nfet_01v8_lvt w=12.8 l=0.25 nf=2 ad=1.856 as=3.712 pd=13.38 ps=26.76 ; 1/3.75 of a sink
xmda cma cma sda vss sky130_fd_pr__nfet_01v8_lvt w=22.4 l=0.25 nf=4 ad=3.248 as=4.872 pd=23.56 ps=35.34 ; wide, keeps the a-side drain low at fast_hot
xrdb sdb vss vss sky130_fd_pr__res_high_po_1p41 l=12.7 ; 3.75x the sink resistor
xrda sda vss vss sky130_fd_pr__res_high_po_1p41 l=6.73 ; about half of xrdb for the wider diode

.ends ola_opamp
