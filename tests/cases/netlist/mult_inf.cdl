.SUBCKT tsmult A Y VGND VNB VPB VPWR
MN0 Y A VGND VNB nfet_01v8 w=0.65 l=0.15 m=inf
MP0 Y A VPWR VPB pfet_01v8_hvt w=1 l=0.15 m=1
.ENDS
