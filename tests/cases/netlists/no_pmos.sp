* pull-down only, no pMOS
.subckt nokit_pulldown_1 A VGND VNB Y
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
.ends nokit_pulldown_1
