* cvg_a21oi_f_1 schematic
.subckt cvg_a21oi_f_1 A1 A2 B1 S VGND VNB VPB VPWR Y
XMP0 up A1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.75 l=0.15
XMP1 up A1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.75 l=0.15
XMP2 up A2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.75 l=0.15
XMP3 up A2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.75 l=0.15
XMP4 Y B1 up VPB sky130_fd_pr__pfet_01v8_hvt w=0.75 l=0.15
XMP5 Y B1 up VPB sky130_fd_pr__pfet_01v8_hvt w=0.75 l=0.15
XMN0 Y A1 mid VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN1 mid A2 foot VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN2 Y B1 foot VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMS0 foot S VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMS1 foot S VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends
