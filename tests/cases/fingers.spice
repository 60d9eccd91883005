* three fingers of one pfet, one of them drawn turned round, a dummy, a resistor and a capacitor
.subckt pair a b g vdd vss
X0 a g vdd vdd sky130_fd_pr__pfet_01v8 ad=1.45 pd=10.29 as=2.9 ps=20.58 w=10 l=1
X1 vdd g a vdd sky130_fd_pr__pfet_01v8 ad=0 pd=0 as=1.45 ps=10.29 w=10 l=1
X2 a g vdd vdd sky130_fd_pr__pfet_01v8 ad=1.45 pd=10.29 as=0 ps=0 w=10 l=1
X3 b g vdd vdd sky130_fd_pr__pfet_01v8 ad=1.45 pd=10.29 as=1.45 ps=10.29 w=10 l=0.5
X4 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8 ad=1.45 pd=10.29 as=5 ps=30 w=10 l=1
X5 a b vss sky130_fd_pr__res_high_po_1p41 l=4.2
C0 a vss 1.5f
C1 b g 0.25f
.ends pair
