.SUBCKT pufarb_sr_wn S R Q QB VGND VNB VPB VPWR
*.PININFO S:I R:I Q:O QB:O VGND:G VNB:G VPB:P VPWR:P
*.MIRROR S:R Q:QB a:b
* SR-latch arbiter: latch nodes a = NAND(S, b) and b = NAND(R, a), outputs Q = not a and
* QB = not b. Idle (S = R = 0) gives Q = QB = 0; the first input to rise wins, S first gives Q = 1.
* Wn = 1.26u holds until the Wn study sets it. Each NAND's nfets are two parallel stacks of
* 0.63u, one per finger, so that a stack's inner node is one shared diffusion. The output
* inverters are minimum size.
MNA0 a b na0 VNB sky130_fd_pr__nfet_01v8 W=0.63u L=0.15u
MNA1 na0 S VGND VNB sky130_fd_pr__nfet_01v8 W=0.63u L=0.15u
MNA2 a b na1 VNB sky130_fd_pr__nfet_01v8 W=0.63u L=0.15u
MNA3 na1 S VGND VNB sky130_fd_pr__nfet_01v8 W=0.63u L=0.15u
MPA0 a S VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.42u L=0.15u
MPA1 a b VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.42u L=0.15u
MNB0 b a nb0 VNB sky130_fd_pr__nfet_01v8 W=0.63u L=0.15u
MNB1 nb0 R VGND VNB sky130_fd_pr__nfet_01v8 W=0.63u L=0.15u
MNB2 b a nb1 VNB sky130_fd_pr__nfet_01v8 W=0.63u L=0.15u
MNB3 nb1 R VGND VNB sky130_fd_pr__nfet_01v8 W=0.63u L=0.15u
MPB0 b R VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.42u L=0.15u
MPB1 b a VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.42u L=0.15u
MNQ Q a VGND VNB sky130_fd_pr__nfet_01v8 W=0.42u L=0.15u
MPQ Q a VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.42u L=0.15u
MNQB QB b VGND VNB sky130_fd_pr__nfet_01v8 W=0.42u L=0.15u
MPQB QB b VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.42u L=0.15u
.ENDS
