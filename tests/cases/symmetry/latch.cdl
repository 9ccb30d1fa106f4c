.SUBCKT tslatch S R Q QB VGND VNB VPB VPWR
*.PININFO S:I R:I Q:O QB:O VGND:G VNB:G VPB:P VPWR:P
*.MIRROR S:R Q:QB
MN0 Q S n0 VNB sky130_fd_pr__nfet_01v8 W=0.65u L=0.15u
MN1 n0 QB VGND VNB sky130_fd_pr__nfet_01v8 W=0.65u L=0.15u
MP0 Q S VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.42u L=0.15u
MP1 Q QB VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.42u L=0.15u
MN2 QB R n1 VNB sky130_fd_pr__nfet_01v8 W=0.65u L=0.15u
MN3 n1 Q VGND VNB sky130_fd_pr__nfet_01v8 W=0.65u L=0.15u
MP2 QB R VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.42u L=0.15u
MP3 QB Q VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.42u L=0.15u
.ENDS
