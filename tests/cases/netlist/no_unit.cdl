.SUBCKT tsinv_1 A VGND VNB VPB VPWR Y
MN1 Y A VGND VNB sky130_fd_pr__nfet_01v8 W=0.42u L=0.15u
MP1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=1.26 L=0.15u
.ENDS tsinv_1
