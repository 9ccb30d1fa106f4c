.SUBCKT tsbuf A X VGND VNB VPB VPWR
*.PININFO A:I X:O VGND:G VNB:G VPB:P VPWR:P
MN0 mid A VGND VNB sky130_fd_pr__nfet_01v8 W=0.42u L=0.15u
MP0 mid A VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.42u L=0.15u
MN1 X mid VGND VNB sky130_fd_pr__nfet_01v8 W=0.42u L=0.15u
MP1 X mid VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.42u L=0.15u
.ENDS
