* made-up extraction of inv_2 in the kit's port order, with an internal net and one device without pd and ps
.subckt sky130_fd_sc_hd__inv_2 A VGND VNB VPB VPWR Y
X0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.135 pd=1.27 as=0.26 ps=2.52 w=1 l=0.15
X1 VGND A Y VNB sky130_fd_pr__nfet_01v8 ad=0.169 pd=1.82 as=0.08775 ps=0.92 w=0.65 l=0.15
X2 Y A mid VNB sky130_fd_pr__nfet_01v8 ad=0.08775 as=0.169 w=0.65 l=0.15
X3 VPWR A Y VPB sky130_fd_pr__pfet_01v8_hvt ad=0.26 pd=2.52 as=0.135 ps=1.27 w=1 l=0.15
C0 Y VPB 0.5f
C1 A Y 0.25f
C2 A VNB 1.5f
C3 mid 0 0.125f $ **FLOATING
C4 VPWR VNB 2e-15
C5 Y 0 0.0625f
.ends
