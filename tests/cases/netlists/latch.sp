* latch transparent while G is high: an input transmission gate, two inverters and a feedback transmission gate
.subckt nokit_latch_1 D G VGND VNB VPB VPWR Q
X0 GN G VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
X1 GN G VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X2 n1 G D VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X3 n1 GN D VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
X4 nq n1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
X5 nq n1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X6 Q nq VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
X7 Q nq VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X8 n1 GN Q VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X9 n1 G Q VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
.ends nokit_latch_1
