* a minimum SR latch of two cross-coupled NAND2, whose latch nodes cross the axis
.SUBCKT tslatch S R a b VGND VNB VPB VPWR
*.PININFO S:I R:I a:O b:O VGND:G VNB:G VPB:P VPWR:P
*.MIRROR S:R a:b
MNA0 a b na VNB sky130_fd_pr__nfet_01v8 W=0.42u L=0.15u
MNA1 na S VGND VNB sky130_fd_pr__nfet_01v8 W=0.42u L=0.15u
MPA0 a S VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.42u L=0.15u
MPA1 a b VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.42u L=0.15u
MNB0 b a nb VNB sky130_fd_pr__nfet_01v8 W=0.42u L=0.15u
MNB1 nb R VGND VNB sky130_fd_pr__nfet_01v8 W=0.42u L=0.15u
MPB0 b R VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.42u L=0.15u
MPB1 b a VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.42u L=0.15u
.ENDS
