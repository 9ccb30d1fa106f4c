.SUBCKT place_axis A0 A1 C Y0 Y1 VGND VNB VPB VPWR
*.PININFO A0:I A1:I C:I Y0:O Y1:O VGND:G VNB:G VPB:P VPWR:P
*.MIRROR A0:A1 Y0:Y1
MN0 Y0 A0 VGND VNB sky130_fd_pr__nfet_01v8 W=0.42u L=0.15u
MP0 Y0 A0 VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.42u L=0.15u
MN1 Y1 A1 VGND VNB sky130_fd_pr__nfet_01v8 W=0.42u L=0.15u
MP1 Y1 A1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.42u L=0.15u
MNC CB C VGND VNB sky130_fd_pr__nfet_01v8 W=0.42u L=0.15u
MPC CB C VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.42u L=0.15u
.ENDS
