* hand check: S and R with coupling, ground and unrelated capacitors
.subckt tshand S R VGND VNB VPB VPWR
Cc0 S R 0.5f
Cg0 S VGND 1.2F
Cg1 R VGND 1100a
Cg2 S VPWR 0.0003p
Cu0 R x1/S 2.5e-16
Cu1 x1/S VGND 9f
Cu2 S_b VGND
+ 4f
.ends tshand
