* pull-up and pull-down on separate inputs, so A=0 with B=1 shorts Y between the rails
.subckt nokit_contention A B VGND VNB VPB VPWR Y
X0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
X1 Y B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends
