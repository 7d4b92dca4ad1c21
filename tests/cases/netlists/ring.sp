* three inverters in a ring, enabled by EN through a NAND in place of the first inverter
.subckt nokit_ring EN VGND VNB VPB VPWR Y
X0 n1 EN VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
X1 n1 Y VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
X2 n1 EN m1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X3 m1 Y VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X4 n2 n1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
X5 n2 n1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X6 Y n2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
X7 Y n2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends
