* Behavioural stand-in for cvg_nand2_f_1: 10 kohm pull-down while A, B and S are high,
* 1 kohm pull-up while A or B is low, 1 fF to ground and 0.5 fF from each of A and B to Y
.subckt cvg_nand2_f_1 A B S VGND VNB VPB VPWR Y
bpull Y VGND i = 1e-4 * v(Y, VGND) * u(v(A, VGND) - 0.9) * u(v(B, VGND) - 0.9) * u(v(S, VGND) - 0.9)
+ + 1e-3 * v(Y, VPWR) * (1 - u(v(A, VGND) - 0.9) * u(v(B, VGND) - 0.9))
cy Y VGND 1f
cay A Y 0.5f
cby B Y 0.5f
.ends
