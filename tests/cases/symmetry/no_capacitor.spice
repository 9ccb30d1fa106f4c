* devices only, as if the extraction had lost its parasitics
.subckt tsbare S R Q VGND VNB
X0 Q S R VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
.ends tsbare
