* cvg_inv_f_1 schematic
.subckt cvg_inv_f_1 A S VGND VNB VPB VPWR Y
XMP0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XMN0 Y A VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMN1 sleep_node S VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
.ends
