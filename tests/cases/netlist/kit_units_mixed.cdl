* bare kit model names with the project's unit suffix give 0.42 pm
.SUBCKT tsinv_1 A VGND VNB VPB VPWR Y
MN1 Y A VGND VNB nfet_01v8 w=0.42u l=0.15u
MP1 Y A VPWR VPB pfet_01v8_hvt w=0.42 l=0.15
.ENDS tsinv_1
