* cvg_o21ai_h_1 schematic
.subckt cvg_o21ai_h_1 A1 A2 B1 S_B VGND VNB VPB VPWR Y
XMS0 head S_B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XMS1 head S_B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XMS2 head S_B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XMPA1 mid A1 head VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XMPA2 Y A2 mid VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XMPB1 Y B1 head VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XMNA1 low A1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.40
XMNA2 low A2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.40
XMNB1 Y B1 low VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.40
.ends
