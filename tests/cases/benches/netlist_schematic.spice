* cvg_inv_f_1 schematic
.subckt cvg_inv_f_1 A S VGND VNB VPB VPWR Y
XMP0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
XMN0 Y A foot VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN1 foot S VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends

* sky130_fd_sc_hd__inv_1 from the kit
.subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y
X0 VGND A Y VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X1 VPWR A Y VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
.ends
