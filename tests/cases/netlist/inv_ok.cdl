* tsinv_1, an inverter in the project's netlist form

.SUBCKT tsinv_1 A VGND VNB VPB VPWR Y
*.PININFO A:I Y:O VGND:G VNB:G VPB:P VPWR:P
MN1 Y A VGND VNB sky130_fd_pr__nfet_01v8 W=650n L=0.15u $ one finger
XP1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=1um
* two in parallel
+ L=0.00015m m=2 nf=2
.ENDS tsinv_1
