.SUBCKT tsstacks A B Y VGND VNB
*.PININFO A:I B:I Y:O VGND:G VNB:G
* two equal series stacks from Y to VGND: swapped, they are the same placement
MN0 Y A n1 VNB sky130_fd_pr__nfet_01v8 W=0.42u L=0.15u
MN1 n1 B VGND VNB sky130_fd_pr__nfet_01v8 W=0.42u L=0.15u
MN2 Y A n2 VNB sky130_fd_pr__nfet_01v8 W=0.42u L=0.15u
MN3 n2 B VGND VNB sky130_fd_pr__nfet_01v8 W=0.42u L=0.15u
.ENDS
