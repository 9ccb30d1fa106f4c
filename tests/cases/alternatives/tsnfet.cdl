.SUBCKT tsnfet A Y VGND VNB
*.PININFO A:I Y:O VGND:G VNB:G
MN0 Y A VGND VNB sky130_fd_pr__nfet_01v8 W=0.42u L=0.15u
.ENDS
