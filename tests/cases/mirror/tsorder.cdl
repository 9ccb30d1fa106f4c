* two mirrored buffers A-n1-X and B-n2-Y with undeclared inner nodes; the second stage is listed first
.SUBCKT tsorder A B X Y VGND VNB VPB VPWR
*.PININFO A:I B:I X:O Y:O VGND:G VNB:G VPB:P VPWR:P
*.MIRROR A:B X:Y
MN2 X n1 VGND VNB sky130_fd_pr__nfet_01v8 W=0.42u L=0.15u
MP2 X n1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.42u L=0.15u
MN3 Y n2 VGND VNB sky130_fd_pr__nfet_01v8 W=0.42u L=0.15u
MP3 Y n2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.42u L=0.15u
MN0 n1 A VGND VNB sky130_fd_pr__nfet_01v8 W=0.42u L=0.15u
MP0 n1 A VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.42u L=0.15u
MN1 n2 B VGND VNB sky130_fd_pr__nfet_01v8 W=0.42u L=0.15u
MP1 n2 B VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.42u L=0.15u
.ENDS
