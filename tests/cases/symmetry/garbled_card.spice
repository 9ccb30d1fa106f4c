.subckt tsgarbled S R VGND
Cw0 S VGND 3.1e-16
Cw1 R VGND
.ends tsgarbled
