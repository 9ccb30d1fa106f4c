* A and B are declared a pair, but only A drives a device
.SUBCKT tsno_image A B X VGND VNB VPB VPWR
*.PININFO A:I B:I X:O VGND:G VNB:G VPB:P VPWR:P
*.MIRROR A:B
MN0 X A VGND VNB sky130_fd_pr__nfet_01v8 W=0.42u L=0.15u
MP0 X A VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.42u L=0.15u
MN1 X B X VNB sky130_fd_pr__nfet_01v8 W=0.42u L=0.15u
.ENDS
