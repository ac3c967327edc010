* cvg_nand2_f_1 schematic
.subckt cvg_nand2_f_1 A B S VGND VNB VPB VPWR Y
XMP0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XMP1 Y B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XMN0 Y A stack VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN1 stack B foot VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN2 foot S VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends
