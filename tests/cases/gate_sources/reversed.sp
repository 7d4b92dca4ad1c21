* nokit_buf_2 with two gate sources, the second written with the wrong sign (its shift set gives +0.06 V)
.subckt nokit_buf_2 A VGND VNB VPB VPWR Y
X0 m A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* A:VPWR:m
vshift_x1 shifted_gate_x1 A dc 0.03
X1 m shifted_gate_x1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
X2 Y m VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
* m:VPWR:Y
vshift_x3 shifted_gate_x3 m dc -0.06
X3 Y shifted_gate_x3 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
Cw0 Y VGND 1e-16
.ends nokit_buf_2
