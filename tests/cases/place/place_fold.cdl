.SUBCKT place_fold A Y VGND VNB VPB VPWR
*.PININFO A:I Y:O VGND:G VNB:G VPB:P VPWR:P
* 0.66 um is past the n row as one finger and under w_min as two
MN1 Y A VGND VNB sky130_fd_pr__nfet_01v8 W=0.66u L=0.15u
MP1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.42u L=0.15u
.ENDS
