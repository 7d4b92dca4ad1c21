* two-input NOR: the lower pull-up pMOS (gate B) is stressed only while A and B are both 0
.subckt nokit_nor2 A B VGND VNB VPB VPWR Y
X0 mid A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
X1 Y B mid VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
X2 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X3 VGND B Y VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
.ends
