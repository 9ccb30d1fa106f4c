.SUBCKT tsstale A Y VGND VNB VPB VPWR
*.PININFO A:I Y:O VGND:G VNB:G VPB:P VPWR:P
MN0 Y A VGND VNB sky130_fd_pr__nfet_01v8 W=2.0u L=0.15u
MP0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.42u L=0.15u
.ENDS
