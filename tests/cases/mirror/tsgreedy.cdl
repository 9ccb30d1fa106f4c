* two mirrored AOI-like pull-downs: Y through stacks A-P and A-Q, Z through B-PP and B-QQ; the R side lists its second stack first
.SUBCKT tsgreedy A B P PP Q QQ Y Z VGND VNB VPB VPWR
*.PININFO A:I B:I P:I PP:I Q:I QQ:I Y:O Z:O VGND:G VNB:G VPB:P VPWR:P
*.MIRROR A:B P:PP Q:QQ Y:Z
MN1 Y A x1 VNB sky130_fd_pr__nfet_01v8 W=0.42u L=0.15u
MN2 x1 P VGND VNB sky130_fd_pr__nfet_01v8 W=0.42u L=0.15u
MN3 Y A x2 VNB sky130_fd_pr__nfet_01v8 W=0.42u L=0.15u
MN4 x2 Q VGND VNB sky130_fd_pr__nfet_01v8 W=0.42u L=0.15u
MP1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.42u L=0.15u
MM3 Z B y2 VNB sky130_fd_pr__nfet_01v8 W=0.42u L=0.15u
MM4 y2 QQ VGND VNB sky130_fd_pr__nfet_01v8 W=0.42u L=0.15u
MM1 Z B y1 VNB sky130_fd_pr__nfet_01v8 W=0.42u L=0.15u
MM2 y1 PP VGND VNB sky130_fd_pr__nfet_01v8 W=0.42u L=0.15u
MQ1 Z B VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.42u L=0.15u
MP2 Y P VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.42u L=0.15u
MQ2 Z PP VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.42u L=0.15u
MP3 Y Q VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.42u L=0.15u
MQ3 Z QQ VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.42u L=0.15u
.ENDS
