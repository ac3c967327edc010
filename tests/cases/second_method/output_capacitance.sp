* Output capacitance by AC admittance at @CORNER@
@MODELS@
.option gmin=1e-15
.temp @TEMP@
.include "@NAND2_NETLIST@"
.include "@NOR2_NETLIST@"

* Supplies
vvgnd vgnd 0 0
vvnb vnb 0 0
vvpb vpb 0 @VDD@
vvpwr vpwr 0 @VDD@

* Footer cell asleep with A=1 B=1 S=0
xnand2 @NAND2_NODES@ cvg_nand2_f_1
vnand2_a nand2_a 0 @VDD@
vnand2_b nand2_b 0 @VDD@
vnand2_s nand2_s 0 0
vnand2_y nand2_y 0 dc 0 ac @VAC@

* Header cell asleep with A=0 B=0 S_B=1
xnor2 @NOR2_NODES@ cvg_nor2_h_1
vnor2_a nor2_a 0 0
vnor2_b nor2_b 0 0
vnor2_s_b nor2_s_b 0 @VDD@
vnor2_y nor2_y 0 dc 0 ac @VAC@

.control
set num_threads=1

* Step the bias of Y over the swing
foreach bias @BIASES@
  alter @vnand2_y[dc] = $bias
  alter @vnor2_y[dc] = $bias
  ac lin 1 @FREQUENCY@ @FREQUENCY@
  let c_nand2 = -imag(i(vnand2_y)) / (2 * pi * @FREQUENCY@ * @VAC@)
  let c_nor2 = -imag(i(vnor2_y)) / (2 * pi * @FREQUENCY@ * @VAC@)
  echo "capacitance cvg_nand2_f_1 $bias $&c_nand2"
  echo "capacitance cvg_nor2_h_1 $bias $&c_nor2"
  destroy all
end
quit
.endc
.end
