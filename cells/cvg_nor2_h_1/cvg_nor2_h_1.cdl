* cvg_nor2_h_1 schematic
.subckt cvg_nor2_h_1 A B S_B VGND VNB VPB VPWR Y
XMP0 head S_B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XMP1 stack A head VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XMP2 Y B stack VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XMN0 Y A pull_a VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN1 pull_a A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN2 Y B pull_b VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN3 pull_b B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends
