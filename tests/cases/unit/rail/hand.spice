* rail benches' own test netlist: MOSFET instances on subnodes, resistors and capacitors
.subckt rail_cell A VGND VNB VPB VPWR Y
X0 Y.t0 A.t0 VGND.t0 VNB sky130_fd_pr__nfet_01v8 ad=0.169 pd=1.82 as=0.169 ps=1.82 w=0.65 l=0.15
X1 Y.t1 A.t1 VPWR.t0 VPB sky130_fd_pr__pfet_01v8_hvt ad=0.26 pd=2.52 as=0.26 ps=2.52 w=1 l=0.15
R0 A A.t0 158.6
R1 A A.t1 230.5
R2 VGND VGND.t0 166.9
R3 VPWR VPWR.t0 264.9
R4 Y Y.t0 152.8
R5 Y Y.t1 235.5
C0 VGND VPWR 0.034f
C1 Y VNB 0.18f
.ends
.subckt rail_diode A B
X0 A B B B sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
D0 A B diode
.ends
.subckt rail_resistor A B
X0 A B sky130_fd_pr__res_generic_po w=0.33 l=1
.ends
.subckt rail_empty A B
R0 A B 10
.ends
