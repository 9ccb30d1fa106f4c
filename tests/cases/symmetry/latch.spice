* tslatch in the form that sign-off's extraction writes
.subckt pufarb_sr_wn S R Q QB VGND VNB VPB VPWR
X0 Q S n0 VNB sky130_fd_pr__nfet_01v8 ad=0.08505 pd=0.9 as=0.08505 ps=0.9 w=0.65 l=0.15
X1 n0 QB VGND VNB sky130_fd_pr__nfet_01v8 ad=0.08505 pd=0.9 as=0.08505 ps=0.9 w=0.65 l=0.15
X2 QB R n1 VNB sky130_fd_pr__nfet_01v8 ad=0.08505 pd=0.9 as=0.08505 ps=0.9 w=0.65 l=0.15
X3 n1 Q VGND VNB sky130_fd_pr__nfet_01v8 ad=0.08505 pd=0.9 as=0.08505 ps=0.9 w=0.65 l=0.15
Cw0 S VGND 3.1e-16
Cw1 R VGND 3.2e-16
Cw2 Q QB 1.2e-16
Cw3 Q VNB
+ 2.0e-16
Cw4 QB VNB 1.98e-16 $ **FLOATING
Cw5 S Q 5e-17
Cw6 R QB 5e-17
.ends pufarb_sr_wn
