* constant-gm bias reference for the op-amps, with VCM divider
.subckt ola_bias ib1 ib2 ib3 ib4 ib5 vcm vdd vss

* gm device width in um: the op-amp pair carries 3.8 times the reference current on
* 160 um, so 42 um puts this device at the pair's current density (0.65 uA/um)
.param wgm = 42

* gm pair
xmp1 np np vdd vdd sky130_fd_pr__pfet_01v8_lvt w={wgm} l=0.35 nf=2
+ ad={0.29*wgm} as={0.29*wgm} pd={2*(wgm+2*0.29)} ps={2*(wgm+2*0.29)} $ input pair device and density
xmp2 nn np ns ns sky130_fd_pr__pfet_01v8_lvt w={4*wgm} l=0.35 nf=8
+ ad={0.29*4*wgm} as={0.29*4*wgm} pd={2*(4*wgm+8*0.29)} ps={2*(4*wgm+8*0.29)} $ K = 4 sets 25 uA with 5.33 kOhm

* degeneration, three filter units in parallel
xrs1 vdd ns vss sky130_fd_pr__res_high_po_0p35 l=15.1 $ filter unit, 5.33 kOhm with two more
xrs2 vdd ns vss sky130_fd_pr__res_high_po_0p35 l=15.1 $ filter unit
xrs3 vdd ns vss sky130_fd_pr__res_high_po_0p35 l=15.1 $ filter unit

* nmos mirror
xmn3 nn nn vss vss sky130_fd_pr__nfet_01v8 w=10 l=2 nf=2
+ ad=2.9 as=2.9 pd=21.16 ps=21.16 $ long for ro, 0.2 V vdsat
xmn4 np nn vss vss sky130_fd_pr__nfet_01v8 w=10 l=2 nf=2
+ ad=2.9 as=2.9 pd=21.16 ps=21.16 $ matches xmn3

* op-amp current sinks, 1:1
xmo1 ib1 nn vss vss sky130_fd_pr__nfet_01v8 w=10 l=2 nf=2
+ ad=2.9 as=2.9 pd=21.16 ps=21.16 $ matches xmn3
xmo2 ib2 nn vss vss sky130_fd_pr__nfet_01v8 w=10 l=2 nf=2
+ ad=2.9 as=2.9 pd=21.16 ps=21.16 $ matches xmn3
xmo3 ib3 nn vss vss sky130_fd_pr__nfet_01v8 w=10 l=2 nf=2
+ ad=2.9 as=2.9 pd=21.16 ps=21.16 $ matches xmn3
xmo4 ib4 nn vss vss sky130_fd_pr__nfet_01v8 w=10 l=2 nf=2
+ ad=2.9 as=2.9 pd=21.16 ps=21.16 $ matches xmn3
xmo5 ib5 nn vss vss sky130_fd_pr__nfet_01v8 w=10 l=2 nf=2
+ ad=2.9 as=2.9 pd=21.16 ps=21.16 $ matches xmn3

* start-up
* The kick node is pulled high while nn is low and pulls np into nn. Once the
* reference runs, xmclr holds kick low and xmst sits at negative gate drive.
xmpu kick nn vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=10 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak, 0.2 uA idle worst case
xmclr kick nn vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1/10 of xmn3, beats xmpu
xmst np kick nn vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small, only kicks

* vcm divider, 16 units over 9
xrv1 vdd d1 vss sky130_fd_pr__res_high_po_0p35 l=15.1
xrv2 d1 d2 vss sky130_fd_pr__res_high_po_0p35 l=15.1
xrv3 d2 d3 vss sky130_fd_pr__res_high_po_0p35 l=15.1
xrv4 d3 d4 vss sky130_fd_pr__res_high_po_0p35 l=15.1
xrv5 d4 d5 vss sky130_fd_pr__res_high_po_0p35 l=15.1
xrv6 d5 d6 vss sky130_fd_pr__res_high_po_0p35 l=15.1
xrv7 d6 d7 vss sky130_fd_pr__res_high_po_0p35 l=15.1
xrv8 d7 d8 vss sky130_fd_pr__res_high_po_0p35 l=15.1
xrv9 d8 d9 vss sky130_fd_pr__res_high_po_0p35 l=15.1
xrv10 d9 d10 vss sky130_fd_pr__res_high_po_0p35 l=15.1
xrv11 d10 d11 vss sky130_fd_pr__res_high_po_0p35 l=15.1
xrv12 d11 d12 vss sky130_fd_pr__res_high_po_0p35 l=15.1
xrv13 d12 d13 vss sky130_fd_pr__res_high_po_0p35 l=15.1
xrv14 d13 d14 vss sky130_fd_pr__res_high_po_0p35 l=15.1
xrv15 d14 d15 vss sky130_fd_pr__res_high_po_0p35 l=15.1
xrv16 d15 vcm vss sky130_fd_pr__res_high_po_0p35 l=15.1
xrv17 vcm d17 vss sky130_fd_pr__res_high_po_0p35 l=15.1
xrv18 d17 d18 vss sky130_fd_pr__res_high_po_0p35 l=15.1
xrv19 d18 d19 vss sky130_fd_pr__res_high_po_0p35 l=15.1
xrv20 d19 d20 vss sky130_fd_pr__res_high_po_0p35 l=15.1
xrv21 d20 d21 vss sky130_fd_pr__res_high_po_0p35 l=15.1
xrv22 d21 d22 vss sky130_fd_pr__res_high_po_0p35 l=15.1
xrv23 d22 d23 vss sky130_fd_pr__res_high_po_0p35 l=15.1
xrv24 d23 d24 vss sky130_fd_pr__res_high_po_0p35 l=15.1
xrv25 d24 vss vss sky130_fd_pr__res_high_po_0p35 l=15.1

* vcm decoupling, 7.2 pF
xcv1 vcm vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcv2 vcm vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcv3 vcm vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcv4 vcm vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
.ends ola_bias
