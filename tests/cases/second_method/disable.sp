* Disable arcs of cvg_nand2_f_1 by transient at @CORNER@
@MODELS@
.option gmin=1e-15
.temp @TEMP@
.include "@NETLIST@"

* Supplies
vvgnd vgnd 0 0
vvnb vnb 0 0
vvpb vpb 0 @VDD@
vvpwr vpwr 0 @VDD@

* S falling with A=1 B=1: Y leaves 0 and is pulled toward VPWR
xsleep @SLEEP_NODES@ cvg_nand2_f_1
vsleep_a sleep_a 0 @VDD@
vsleep_b sleep_b 0 @VDD@
vsleep_s sleep_s 0 pwl(0 @VDD@ @START@ @VDD@ @END@ 0)
csleep_y sleep_y 0 @LOAD@
isleep_y 0 sleep_y @PULL@

* A rising with B=1 S=0: Y leaves 1 and is pulled toward VGND
xdata @DATA_NODES@ cvg_nand2_f_1
vdata_a data_a 0 pwl(0 0 @START@ 0 @END@ @VDD@)
vdata_b data_b 0 @VDD@
vdata_s data_s 0 0
cdata_y data_y 0 @LOAD@
idata_y data_y 0 @PULL@

.control
set num_threads=1
tran @STEP@ @STOP@ 0 @STEP@

* Time S to Y moving a tenth of the supply from its level at the ramp start
meas tran sleep_in when v(sleep_s)=@HALF@ fall=1
meas tran sleep_level find v(sleep_y) at=@START@
let sleep_target = sleep_level + @TENTH@
meas tran sleep_out when v(sleep_y)=$&sleep_target rise=1 td=@START@
meas tran sleep_low when v(sleep_y)=@LOW@ rise=1 td=@START@
meas tran sleep_high when v(sleep_y)=@HIGH@ rise=1 td=@START@
let sleep_delay = sleep_out - sleep_in
let sleep_slew = sleep_high - sleep_low

* Time A the same way, toward the other rail
meas tran data_in when v(data_a)=@HALF@ rise=1
meas tran data_level find v(data_y) at=@START@
let data_target = data_level - @TENTH@
meas tran data_out when v(data_y)=$&data_target fall=1 td=@START@
meas tran data_high when v(data_y)=@HIGH@ fall=1 td=@START@
meas tran data_low when v(data_y)=@LOW@ fall=1 td=@START@
let data_delay = data_out - data_in
let data_slew = data_low - data_high

echo "figure sleep_level $&sleep_level"
echo "figure sleep_delay $&sleep_delay"
echo "figure sleep_slew $&sleep_slew"
echo "figure data_level $&data_level"
echo "figure data_delay $&data_delay"
echo "figure data_slew $&data_slew"
quit
.endc
.end
