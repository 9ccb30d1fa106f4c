* tsbuf, garbled: no ends
.subckt tsbuf A X VGND VNB VPB VPWR
X0 mid A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X1 mid A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
X2 X mid VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X3 X mid VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
Cw0 A VGND 1e-16
Cw1 X VGND 2e-16
