* schematic of the finger case: the pair's load and a second device, named as a designer names them
.subckt pair a b g vdd vss
xmload a g vdd vdd sky130_fd_pr__pfet_01v8 w=30 l=1 nf=3 ; three fingers
xmside b g vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=1
xr a b vss sky130_fd_pr__res_high_po_1p41 l=4.2
.ends pair
