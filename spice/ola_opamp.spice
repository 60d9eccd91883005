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
* The vcp diode copies the fold load's source resistor and sits near the loads'
* current density, so vcp follows their vsg and IR drop. A small diode alone ran
* at an overdrive of 0.5 to 1 V, and vcp fell as ibias rose at low R.
xmnb vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; nmos reference diode, long for matching
xmcn vcn vcn vss vss sky130_fd_pr__nfet_01v8 w=1.25 l=4 nf=1 ad=0.3625 as=0.3625 pd=3.08 ps=3.08 ; long diode, sets fold nodes at 0.27 to 0.48 V
xmcps vcp vbn vss vss sky130_fd_pr__nfet_01v8 w=1.6 l=1 nf=1 ad=0.464 as=0.464 pd=3.78 ps=3.78 ; 10 uA from the vcp diode
xrcp vdd scp vss sky130_fd_pr__res_high_po_1p41 l=122 ; 6.7x xrpp at 1/5 of its current, the loads' drop plus 70 mV
xmcpd vcp vcp scp vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; loads' length at 4.4x their current density

* fold load gate
* Part of the fold load current follows the CMFB a-side, so the loads rise when the
* outputs sit high and fall when they sit low. Together with the all-CMFB sinks this
* pulls the outputs back to vcm even with the input pair cut off.
xmnf vbp vbn vss vss sky130_fd_pr__nfet_01v8 w=2.4 l=1 nf=1 ad=0.696 as=0.696 pd=5.38 ps=5.38 ; fixed part of the load diode current
xmnp vbp cma snp vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.25 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; CMFB-steered part, a-side mirror 1/11
xrnp snp vss vss sky130_fd_pr__res_high_po_1p41 l=88.2 ; degeneration scaled with xmnp
xmpd vbp vbp spd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=1 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 ; load diode, 1/2.75 of a load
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
xmncp xp vcn fp vss sky130_fd_pr__nfet_01v8 w=24 l=0.3 nf=8 ad=3.48 as=4.35 pd=26.32 ps=32.9 ; weak inversion, narrow to keep the fold pole high
xmncn xn vcn fn vss sky130_fd_pr__nfet_01v8 w=24 l=0.3 nf=8 ad=3.48 as=4.35 pd=26.32 ps=32.9 ; weak inversion, narrow to keep the fold pole high
xmpcp xp vcp up vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=0.5 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74 ; raises load impedance for gain
xmpcn xn vcp un vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=0.5 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74 ; raises load impedance for gain
xmplp up vbp spp vdd sky130_fd_pr__pfet_01v8_lvt w=44 l=1 nf=4 ad=6.38 as=9.57 pd=45.16 ps=67.74 ; about 50 uA fold current, long for 1/f, wide for vdsat
xmpln un vbp spn vdd sky130_fd_pr__pfet_01v8_lvt w=44 l=1 nf=4 ad=6.38 as=9.57 pd=45.16 ps=67.74 ; about 50 uA fold current, long for 1/f, wide for vdsat
xrpp vdd spp vss sky130_fd_pr__res_high_po_1p41 l=18.3 ; about 4.5 kOhm, sets load noise near 4kT/R
xrpn vdd spn vss sky130_fd_pr__res_high_po_1p41 l=18.3 ; about 4.5 kOhm, sets load noise near 4kT/R

* Miller compensation
* The nulling device's gate comes from a diode replica whose source is on the
* same output, so both have one threshold and the nulling overdrive is the
* replica's. That overdrive follows the output stage's, so the resistance stays
* near 5.9 / gm2 over corners and over the swing. With the gate on vdd it ran
* from 420 to 1290 Ohm with supply and temperature. At the top of the swing at
* 1.62 V the replica's current source runs out of room and the gate rises to vdd.
xccp xp zp sky130_fd_pr__cap_mim_m3_1 w=15.1 l=15.1 ; about 0.47 pF, sets GBW with gm1
xccn xn zn sky130_fd_pr__cap_mim_m3_1 w=15.1 l=15.1 ; about 0.47 pF, sets GBW with gm1
xmzp zp vzp outp vss sky130_fd_pr__nfet_01v8_lvt w=23.6 l=0.8 nf=2 ad=3.422 as=6.844 pd=24.18 ps=48.36 ; triode, about 800 Ohm at tt
xmzn zn vzn outn vss sky130_fd_pr__nfet_01v8_lvt w=23.6 l=0.8 nf=2 ad=3.422 as=6.844 pd=24.18 ps=48.36 ; triode, about 800 Ohm at tt
xmzrp vzp vzp outp vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; nulling device's length, 1/11.8 of its width
xmzrn vzn vzn outn vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; nulling device's length, 1/11.8 of its width
xmzbp vzp ibias vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 ; 10 uA, 2/5 of ref
xmzbn vzn ibias vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 ; 10 uA, 2/5 of ref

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
xrcb ctail scb vss sky130_fd_pr__res_high_po_1p41 l=12.6 ; about 3.6 kOhm, holds the CM loop's gain down for its margin at low RC
xrca ctail sca vss sky130_fd_pr__res_high_po_1p41 l=12.6 ; matches xrcb
xmcb cmg cms scb vdd sky130_fd_pr__pfet_01v8_lvt w=68.4 l=0.5 nf=6 ad=9.918 as=13.224 pd=70.14 ps=93.52 ; well on vdd and L 0.5 raise vth, for vds at ff and 1.62 V
xmca cma cmr sca vdd sky130_fd_pr__pfet_01v8_lvt w=68.4 l=0.5 nf=6 ad=9.918 as=13.224 pd=70.14 ps=93.52 ; matches xmcb
xmdb cmg cmg sdb vss sky130_fd_pr__nfet_01v8_lvt w=12.8 l=0.25 nf=2 ad=1.856 as=3.712 pd=13.38 ps=26.76 ; 1/3.75 of a sink
xmda cma cma sda vss sky130_fd_pr__nfet_01v8_lvt w=22.4 l=0.25 nf=4 ad=3.248 as=4.872 pd=23.56 ps=35.34 ; wide, keeps the a-side drain low at fast_hot
xrdb sdb vss vss sky130_fd_pr__res_high_po_1p41 l=12.7 ; 3.75x the sink resistor
xrda sda vss vss sky130_fd_pr__res_high_po_1p41 l=6.73 ; about half of xrdb for the wider diode

.ends ola_opamp
