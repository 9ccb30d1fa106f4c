* tspair_1, two inverters drawn as mirror images

.subckt tspair_1 A B VGND VNB VPB VPWR X Y
*.PININFO A:I B:Q
*.MIRROR A:B X:Y
MN1 X A VGND VNB sky130_fd_pr__nfet_01v8 W=0.42u L=0.15u
MN2 Y B VGND VNB sky130_fd_pr__nfet_01v8 W=0.42u L=0.15u
MP1 X A VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.42u L=0.15u
MP2 Y B VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.42u L=0.15u
.ends
