* cvg_inv_f_1 schematic
.subckt cvg_inv_f_1 A S VGND VNB VPB VPWR Y
XMP0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
XMP1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
XMN0 Y A foot VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMS0 foot S VGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XMS1 foot S VGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XMS2 foot S VGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
.ends
