* S and R split into pieces as parasitics = "rc" writes them
.subckt tspieces S R VGND VNB VPB VPWR
Rw0 S S__a_10_20n0 120.5
Rw1 R R__a_90_20n0 120.5
Cw0 S__a_10_20n0 VGND 4e-16
Cw1 S__a_10_20t1 VNB 1e-16
Cw2 R__a_90_20n0 VGND 4.5e-16
Cw3 x1__S VGND 7e-16
.ends tspieces
