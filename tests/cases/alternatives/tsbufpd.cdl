.SUBCKT tsbufpd A X VGND VNB VPB VPWR
*.PININFO A:I X:O VGND:G VNB:G VPB:P VPWR:P
* a buffer whose input also pulls its output down
MN0 Ab A VGND VNB sky130_fd_pr__nfet_01v8 W=0.42u L=0.15u
MN1 X Ab VGND VNB sky130_fd_pr__nfet_01v8 W=0.42u L=0.15u
MP0 Ab A VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.42u L=0.15u
MP1 X Ab VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.42u L=0.15u
MN2 X A VGND VNB sky130_fd_pr__nfet_01v8 W=0.42u L=0.15u
.ENDS
