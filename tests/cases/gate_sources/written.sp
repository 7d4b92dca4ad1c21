* nokit_nand2_2 with a series gate source on every pMOS, in the form the netlist writer uses
.subckt nokit_nand2_2 A B VGND VNB VPB VPWR Y
X0 a_1_1 A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X1 Y B a_1_1 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
* A:VPWR:Y
vshift_x2 shifted_gate_x2 A dc 0.0692872804
X2 Y shifted_gate_x2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.135 pd=1.27
+ as=0.27 ps=2.54 w=1 l=0.15
* B:VPWR:Y
vshift_x3 shifted_gate_x3 B dc 0.025
X3 VPWR shifted_gate_x3 Y VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
* B:VPWR:Y#2
vshift_x4 shifted_gate_x4 B dc -0.01
X4 Y shifted_gate_x4 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.3
Cw0 Y VGND 1e-16
.ends nokit_nand2_2
