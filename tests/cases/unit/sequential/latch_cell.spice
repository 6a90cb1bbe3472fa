* a test input written for urrail's tests: a hand netlist whose internal nodes are listed
.subckt seq_cell CLK D VGND VNB VPB VPWR Q
X0 net_a CLK VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X1 net_a CLK VPWR VPB sky130_fd_pr__pfet_01v8_hvt
+ w=0.64 l=0.15
* a comment between devices
X2 Q net_b VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
C0 net_b VGND 0.2f
R0 net_c net_b 12
.ends
.subckt seq_unknown A Y
Q0 Y A 0 npn
.ends
.subckt seq_bare A Y
X0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends
