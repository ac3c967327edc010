* extracted with the two footer fingers drawn as one device
.subckt cvg_inv_f_1 A S VGND VNB VPB VPWR Y
X0 VPWR A Y VPB sky130_fd_pr__pfet_01v8_hvt ad=0.1664 pd=1.8 as=0.1664 ps=1.8 w=0.64 l=0.15
X1 Y A foot VNB sky130_fd_pr__nfet_01v8 ad=0.1092 pd=1.36 as=0.0567 ps=0.69 w=0.42 l=0.15
X2 VGND S foot VNB sky130_fd_pr__nfet_01v8 ad=0.2184 pd=2.2 as=0.2184 ps=2.2 w=0.84 l=0.15
.ends cvg_inv_f_1
