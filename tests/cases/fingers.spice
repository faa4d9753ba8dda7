* three fingers of one nMOS, one drawn with drain and source exchanged, a second gate, two MIM units and two wires
.subckt pair a b g h vss
X0 a g b vss sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.29 ps=2.29 w=2 l=0.15
X1 b g a vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.29 as=0.58 ps=4.58 w=2 l=0.15
X2 a g b vss sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.29 ps=2.29
+ w=2 l=0.15
X3 a h b vss sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.29 ps=2.29 w=2 l=0.15
X4 a b sky130_fd_pr__cap_mim_m3_1 l=4.86 w=4.86
X5 a b sky130_fd_pr__cap_mim_m3_1 l=4.86 w=4.86
X6 a b vss sky130_fd_pr__res_high_po_0p69 l=16.1
Cw0 a vss 1.5e-15
Cw1 vss a 2.5f
.ends pair
