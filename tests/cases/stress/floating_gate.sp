* inverter whose gate net is reached by no device and no port
.subckt nokit_float A VGND VNB VPB VPWR Y
X0 Y inner VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
X1 Y inner VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X2 spare A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends
