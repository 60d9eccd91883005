* constant-gm bias reference for the op-amps, with VCM divider
.subckt ola_bias ib1 ib2 ib3 ib4 ib5 vcm vdd vss

* gm device width in um: the op-amp pair carries 3.9 times the reference current on
* 160 um, so 42 um puts this device at the pair's current density (0.6 uA/um)
.param gm_width = 42 gm_ratio = 8

* finger widths of the gm pair
* Each diffusion is 0.29 um long and counts its whole perimeter. The drain takes
* nf/2 diffusions and the source nf/2 + 1, with the inner ones shared.
.param finger1 = {gm_width/2} finger2 = {gm_ratio*gm_width/16}

* gm pair
xmp1 np np vdd vdd sky130_fd_pr__pfet_01v8_lvt w={gm_width} l=0.35 nf=2
+ ad={0.29*finger1} as={2*0.29*finger1} pd={2*(finger1+0.29)} ps={4*(finger1+0.29)} $ input pair device and density
xmp2 a2 np ns ns sky130_fd_pr__pfet_01v8_lvt w={gm_ratio*gm_width} l=0.35 nf=16
+ ad={8*0.29*finger2} as={9*0.29*finger2} pd={16*(finger2+0.29)} ps={18*(finger2+0.29)} $ K = 8 sets 25 uA with 5.33 kOhm

* drain matching
* At L = 0.35 the gm pair has strong DIBL, and with xmp2's drain left at the nmos diode
* the reference current followed vdd. xmc1 and xmc2 are copies of xmp1 and xmp2, so
* their sources step by the same I*R as the pair and xmp2 sits at the diode's vds.
xmc1 ncb ncb np np sky130_fd_pr__pfet_01v8_lvt w={gm_width} l=0.35 nf=2
+ ad={0.29*finger1} as={2*0.29*finger1} pd={2*(finger1+0.29)} ps={4*(finger1+0.29)} $ copy of xmp1, well on its source
xmc2 nn ncb a2 a2 sky130_fd_pr__pfet_01v8_lvt w={gm_ratio*gm_width} l=0.35 nf=16
+ ad={8*0.29*finger2} as={9*0.29*finger2} pd={16*(finger2+0.29)} ps={18*(finger2+0.29)} $ copy of xmp2, well on its source

* degeneration, three filter units in parallel
xrs1 vdd ns vss sky130_fd_pr__res_high_po_0p35 l=15.11 $ filter unit, 5.33 kOhm with two more
xrs2 vdd ns vss sky130_fd_pr__res_high_po_0p35 l=15.11 $ filter unit
xrs3 vdd ns vss sky130_fd_pr__res_high_po_0p35 l=15.11 $ filter unit

* nmos mirror
xmn3 nn nn vss vss sky130_fd_pr__nfet_01v8 w=20 l=4 nf=2
+ ad=2.9 as=5.8 pd=20.58 ps=41.16 $ L 4, ratio holds over the vds spread
xmn4 ncb nn vss vss sky130_fd_pr__nfet_01v8 w=20 l=4 nf=2
+ ad=2.9 as=5.8 pd=20.58 ps=41.16 $ matches xmn3

* op-amp current sinks, 1:1
xmo1 ib1 nn vss vss sky130_fd_pr__nfet_01v8 w=20 l=4 nf=2
+ ad=2.9 as=5.8 pd=20.58 ps=41.16 $ matches xmn3
xmo2 ib2 nn vss vss sky130_fd_pr__nfet_01v8 w=20 l=4 nf=2
+ ad=2.9 as=5.8 pd=20.58 ps=41.16 $ matches xmn3
xmo3 ib3 nn vss vss sky130_fd_pr__nfet_01v8 w=20 l=4 nf=2
+ ad=2.9 as=5.8 pd=20.58 ps=41.16 $ matches xmn3
xmo4 ib4 nn vss vss sky130_fd_pr__nfet_01v8 w=20 l=4 nf=2
+ ad=2.9 as=5.8 pd=20.58 ps=41.16 $ matches xmn3
xmo5 ib5 nn vss vss sky130_fd_pr__nfet_01v8 w=20 l=4 nf=2
+ ad=2.9 as=5.8 pd=20.58 ps=41.16 $ matches xmn3

* start-up
* The kick node is pulled high while nn is low and pulls np into nn. Once the
* reference runs, xmclr holds kick low and xmst sits at negative gate drive.
xmpu kick nn vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=10 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak, 0.2 uA idle worst case
xmclr kick nn vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1/10 of xmn3 in W/L, beats xmpu
xmst np kick nn vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small, only kicks

* vcm divider, 16 units over 9
xrv1 vdd d1 vss sky130_fd_pr__res_high_po_0p35 l=15.11
xrv2 d1 d2 vss sky130_fd_pr__res_high_po_0p35 l=15.11
xrv3 d2 d3 vss sky130_fd_pr__res_high_po_0p35 l=15.11
xrv4 d3 d4 vss sky130_fd_pr__res_high_po_0p35 l=15.11
xrv5 d4 d5 vss sky130_fd_pr__res_high_po_0p35 l=15.11
xrv6 d5 d6 vss sky130_fd_pr__res_high_po_0p35 l=15.11
xrv7 d6 d7 vss sky130_fd_pr__res_high_po_0p35 l=15.11
xrv8 d7 d8 vss sky130_fd_pr__res_high_po_0p35 l=15.11
xrv9 d8 d9 vss sky130_fd_pr__res_high_po_0p35 l=15.11
xrv10 d9 d10 vss sky130_fd_pr__res_high_po_0p35 l=15.11
xrv11 d10 d11 vss sky130_fd_pr__res_high_po_0p35 l=15.11
xrv12 d11 d12 vss sky130_fd_pr__res_high_po_0p35 l=15.11
xrv13 d12 d13 vss sky130_fd_pr__res_high_po_0p35 l=15.11
xrv14 d13 d14 vss sky130_fd_pr__res_high_po_0p35 l=15.11
xrv15 d14 d15 vss sky130_fd_pr__res_high_po_0p35 l=15.11
xrv16 d15 vcm vss sky130_fd_pr__res_high_po_0p35 l=15.11
xrv17 vcm d17 vss sky130_fd_pr__res_high_po_0p35 l=15.11
xrv18 d17 d18 vss sky130_fd_pr__res_high_po_0p35 l=15.11
xrv19 d18 d19 vss sky130_fd_pr__res_high_po_0p35 l=15.11
xrv20 d19 d20 vss sky130_fd_pr__res_high_po_0p35 l=15.11
xrv21 d20 d21 vss sky130_fd_pr__res_high_po_0p35 l=15.11
xrv22 d21 d22 vss sky130_fd_pr__res_high_po_0p35 l=15.11
xrv23 d22 d23 vss sky130_fd_pr__res_high_po_0p35 l=15.11
xrv24 d23 d24 vss sky130_fd_pr__res_high_po_0p35 l=15.11
xrv25 d24 vss vss sky130_fd_pr__res_high_po_0p35 l=15.11

* vcm decoupling, 7.2 pF
xcv1 vcm vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcv2 vcm vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcv3 vcm vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcv4 vcm vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
.ends ola_bias
