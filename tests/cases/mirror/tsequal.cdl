* two mirrored inverters with an equaliser between their outputs, gated by a self-mirrored EQ
.SUBCKT tsequal A B EQ X Y VGND VNB VPB VPWR
*.PININFO A:I B:I EQ:I X:O Y:O VGND:G VNB:G VPB:P VPWR:P
*.MIRROR A:B X:Y
MN0 X A VGND VNB sky130_fd_pr__nfet_01v8 W=0.42u L=0.15u
MP0 X A VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.42u L=0.15u
MN1 Y B VGND VNB sky130_fd_pr__nfet_01v8 W=0.42u L=0.15u
MP1 Y B VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.42u L=0.15u
MNE X EQ Y VNB sky130_fd_pr__nfet_01v8 W=0.84u L=0.15u
.ENDS
