* tsbuf, garbled: no device
.subckt tsbuf A X VGND VNB VPB VPWR
Cw0 A VGND 1e-16
Cw1 X VGND 2e-16
.ends tsbuf
