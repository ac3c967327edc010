* cvg_inv_f_1, extracted by Magic
.subckt cvg_inv_f_1 A S VGND VNB VPB VPWR Y
X0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.227 pd=2.22 as=0.227 ps=2.22 w=0.84 l=0.15
X1 Y A foot VNB sky130_fd_pr__nfet_01v8 ad=0.109 pd=1.36 as=0.057 ps=0.69 w=0.42 l=0.15
X2 foot S VGND VNB sky130_fd_pr__nfet_01v8 ad=0.057 pd=0.69 as=0.109 ps=1.36 w=0.42 l=0.15
Cw0 A Y 5.2e-17
.ends cvg_inv_f_1

* sky130_fd_sc_hd__inv_1, extracted by Magic
.subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y
X0 VGND A Y VNB sky130_fd_pr__nfet_01v8 ad=0.169 pd=1.82 as=0.169 ps=1.82 w=0.65 l=0.15
X1 VPWR A Y VPB sky130_fd_pr__pfet_01v8_hvt ad=0.26 pd=2.52 as=0.26 ps=2.52 w=1 l=0.15
.ends sky130_fd_sc_hd__inv_1
