* arcs1-0 at tt, 1.8 V, 25 C
.param vdd=1.8
.subckt cvg_inv_f_1 a s vgnd vnb vpb vpwr y
bdrive drive vgnd v=v(s,vgnd)*(1.8-v(a,vgnd))/1.8
rout drive y 20k
.ends
xdut a s vgnd vnb vpb vpwr y cvg_inv_f_1
vvgnd vgnd 0 0
vvnb vnb 0 0
vvpb vpb 0 1.8
vvpwr vpwr 0 1.8

va a 0 pwl(0 0
+ 1000 0)
vs s 0 pwl(0 1.8
+ 1000 1.8)
cload_y y 0 1f
.option noinit reltol=1e-4
.control
set wr_singlescale
save v(a) v(s) v(y)
alter @va[pwl] = [ 0 0 1e-10 0 1.08333333e-10 1.8 1000 1.8 ]
alter cload_y = 1e-14
tran 2e-13 1.2e-09 0 2e-13
wrdata arcs1-0.0.txt v(a) v(s) v(y)
destroy all
alter @va[pwl] = [ 0 1.8 1e-10 1.8 1.08333333e-10 0 1000 0 ]
alter cload_y = 1e-14
tran 2e-13 1.2e-09 0 2e-13
wrdata arcs1-0.1.txt v(a) v(s) v(y)
destroy all
alter @va[pwl] = [ 0 0 1e-10 0 1.08333333e-10 1.8 1000 1.8 ]
alter cload_y = 5e-15
tran 2e-13 1.2e-09 0 2e-13
wrdata arcs1-0.2.txt v(a) v(s) v(y)
destroy all
alter @va[pwl] = [ 0 0 1e-10 0 1.08333333e-10 1.8 6e-10 1.8 6.08333333e-10 0 1000 0 ]
alter cload_y = 5e-15
tran 2e-13 1.4e-09 5e-10 2e-13
wrdata arcs1-0.3.txt v(a) v(s) v(y)
destroy all
alter @va[pwl] = [ 0 1.8 1e-10 1.8 1.08333333e-10 0 1000 0 ]
alter @vs[pwl] = [ 0 0 1000 0 ]
alter cload_y = 1e-14
tran 2e-13 1.2e-09 0 2e-13
wrdata arcs1-0.4.txt v(a) v(s) v(y)
destroy all
alter @va[pwl] = [ 0 1.8 1e-10 1.8 1.83333333e-10 0 1000 0 ]
alter @vs[pwl] = [ 0 1.8 1000 1.8 ]
alter cload_y = 1e-14
tran 2e-13 1.2e-09 0 2e-13
wrdata arcs1-0.5.txt v(a) v(s) v(y)
destroy all
quit
.endc
.end
