* two inverters, the first pull-up with VPWR on its source, the second with VPWR on its drain
.subckt nokit_inverters A B VGND VNB VPB VPWR Y Z
X0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
X1 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X2 VPWR B Z VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
X3 VGND B Z VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
.ends
