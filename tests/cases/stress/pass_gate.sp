* transmission gate from D to Y, enabled by EN, with an inverter making EN_N
.subckt nokit_pass D EN VGND VNB VPB VPWR Y
X0 en_n EN VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
X1 en_n EN VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X2 Y en_n D VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
X3 Y EN D VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends
