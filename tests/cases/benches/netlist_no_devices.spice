* cvg_inv_f_1 with its devices lost and its twin extracted
.subckt cvg_inv_f_1 A S VGND VNB VPB VPWR Y
Cw0 A Y 5.2e-17
.ends cvg_inv_f_1

.subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y
X0 VGND A Y VNB sky130_fd_pr__nfet_01v8 ad=0.169 pd=1.82 as=0.169 ps=1.82 w=0.65 l=0.15
X1 VPWR A Y VPB sky130_fd_pr__pfet_01v8_hvt ad=0.26 pd=2.52 as=0.26 ps=2.52 w=1 l=0.15
.ends sky130_fd_sc_hd__inv_1
