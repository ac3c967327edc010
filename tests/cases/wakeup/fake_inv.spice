* Behavioural stand-in for cvg_inv_f_1: 10 kohm pull-down while A and S are high,
* 1 kohm pull-up while A is low, 1.5 fF to ground and 0.5 fF from A to Y
.subckt cvg_inv_f_1 A S VGND VNB VPB VPWR Y
bpull Y VGND i = 1e-4 * v(Y, VGND) * u(v(A, VGND) - 0.9) * u(v(S, VGND) - 0.9)
+ + 1e-3 * v(Y, VPWR) * u(0.9 - v(A, VGND))
cy Y VGND 1.5f
cay A Y 0.5f
.ends
