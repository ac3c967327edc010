* cvg_nor2_h_1 schematic
.subckt cvg_nor2_h_1 A B S_B VGND VNB VPB VPWR Y
XMP0 head S_B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XMP1 head S_B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XMP2 stack A head VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XMP3 Y B stack VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XMN0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.40
XMN1 Y B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.40
.ends
