.SUBCKT place_buf A X VGND VNB VPB VPWR
*.PININFO A:I X:O VGND:G VNB:G VPB:P VPWR:P
MN0 n1 A VGND VNB sky130_fd_pr__nfet_01v8 W=1.26u L=0.15u
MP0 n1 A VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.42u L=0.15u
MN1 X n1 VGND VNB sky130_fd_pr__nfet_01v8 W=1.26u L=0.15u
MP1 X n1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.42u L=0.15u
.ENDS
