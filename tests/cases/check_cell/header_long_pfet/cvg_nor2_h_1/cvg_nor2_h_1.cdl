* cvg_nor2_h_1 with long pull-down channels
.subckt cvg_nor2_h_1 A B S_B VGND VNB VPB VPWR Y
XMH0 head S_B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XMPA stack A head VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XMPB Y B stack VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.4
XMNA Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.4
XMNB Y B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.4
.ends
