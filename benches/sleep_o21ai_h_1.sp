* sleep_o21ai_h_1: cvg_o21ai_h_1 asleep beside sky130_fd_sc_hd__o21ai_1, each into a nor2_1 held at 1

.include $ROOT/tests/cases/vectors/sleep_o21ai_h_1.sp

* supplies of the gated cell, the twin and the receivers
Vdut_vpwr dut_vpwr 0 {vdd}
Vdut_vpb dut_vpb 0 {vdd}
Vdut_vgnd dut_vgnd 0 0
Vdut_vnb dut_vnb 0 0
Vtwin_vpwr twin_vpwr 0 {vdd}
Vtwin_vpb twin_vpb 0 {vdd}
Vtwin_vgnd twin_vgnd 0 0
Vtwin_vnb twin_vnb 0 0
Vrec_vpwr rec_vpwr 0 {vdd}
Vrec_vgnd rec_vgnd 0 0

* sleep net, at the receivers' controlling value
Vsleep sleep 0 {vdd}

xdut a1 a2 b1 sleep dut_vgnd dut_vnb dut_vpb dut_vpwr y_dut cvg_o21ai_h_1
xtwin a1 a2 b1 twin_vgnd twin_vnb twin_vpb twin_vpwr y_twin sky130_fd_sc_hd__o21ai_1
xrdut y_dut sleep rec_vgnd rec_vgnd rec_vpwr rec_vpwr r_dut sky130_fd_sc_hd__nor2_1
xrtwin y_twin sleep rec_vgnd rec_vgnd rec_vpwr rec_vpwr r_twin sky130_fd_sc_hd__nor2_1

* Backward Euler, so that the current summed over the time steps is exactly the
* charge drawn; trapezoidal steps left about 0.4 nA of error from the input edges,
* more than a sleeping cell draws
.option maxord=1
.tran 10p 4000n 0 200p

.control
run
let period = 20n
let count = 200

* record the receiver's swing and the data inputs in each vector
let k = 0
while k < count
  let start = k*period
  let stop = start + period
  let late = stop - 1n
  meas tran rmin min v(r_dut) from=$&start to=$&stop > /dev/null
  meas tran rmax max v(r_dut) from=$&start to=$&stop > /dev/null
  meas tran in_a1 find v(a1) at=$&late > /dev/null
  meas tran in_a2 find v(a2) at=$&late > /dev/null
  meas tran in_b1 find v(b1) at=$&late > /dev/null
  echo "window $&k $&rmin $&rmax $&in_a1 $&in_a2 $&in_b1" >> sleep.txt
  unlet rmin rmax in_a1 in_a2 in_b1
  let k = k + 1
end

* record the mean supply currents over the whole set
let points = length(time)
let step = time[1,points-1] - time[0,points-2]
let span = time[points-1] - time[0]
let dut_vpwr = mean(i(vdut_vpwr)[1,points-1]*step)*(points-1)/span
let dut_vpb = mean(i(vdut_vpb)[1,points-1]*step)*(points-1)/span
let twin_vpwr = mean(i(vtwin_vpwr)[1,points-1]*step)*(points-1)/span
let twin_vpb = mean(i(vtwin_vpb)[1,points-1]*step)*(points-1)/span
echo "mean $&dut_vpwr $&dut_vpb $&twin_vpwr $&twin_vpb" >> sleep.txt

* solve each vector at DC and record every supply current
let k = 0
while k < count
  setplot tran1
  let late = (k+1)*period - 1n
  meas tran in_a1 find v(a1) at=$&late > /dev/null
  meas tran in_a2 find v(a2) at=$&late > /dev/null
  meas tran in_b1 find v(b1) at=$&late > /dev/null
  set vector = "$&k"
  alter va1 dc = $&in_a1
  alter va2 dc = $&in_a2
  alter vb1 dc = $&in_b1
  unlet in_a1 in_a2 in_b1
  op
  echo "dc $vector $&i(vdut_vpwr) $&i(vdut_vpb) $&i(vdut_vgnd) $&i(vdut_vnb) $&i(vtwin_vpwr) $&i(vtwin_vpb) $&i(vtwin_vgnd) $&i(vtwin_vnb) $&v(r_dut)" >> sleep.txt
  destroy
  let k = k + 1
end
.endc
.end
