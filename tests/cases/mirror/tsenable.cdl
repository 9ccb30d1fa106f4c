* two mirrored NAND2 gates Y = NAND(A, E) and Z = NAND(B, E) with a shared enable E, whose pfets fold into two fingers
.SUBCKT tsenable A B E Y Z VGND VNB VPB VPWR
*.PININFO A:I B:I E:I Y:O Z:O VGND:G VNB:G VPB:P VPWR:P
*.MIRROR A:B Y:Z
MNA0 Y A xa VNB sky130_fd_pr__nfet_01v8 W=0.42u L=0.15u
MNA1 xa E VGND VNB sky130_fd_pr__nfet_01v8 W=0.42u L=0.15u
MPA0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.42u L=0.15u
MPA1 Y E VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=1.68u L=0.15u
MNB0 Z B xb VNB sky130_fd_pr__nfet_01v8 W=0.42u L=0.15u
MNB1 xb E VGND VNB sky130_fd_pr__nfet_01v8 W=0.42u L=0.15u
MPB0 Z B VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.42u L=0.15u
MPB1 Z E VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=1.68u L=0.15u
.ENDS
