* Output capacitance by AC admittance at @CORNER@
@MODELS@
.option gmin=1e-15
.temp @TEMP@
@INCLUDES@

* Supplies
vvgnd vgnd 0 0
vvnb vnb 0 0
vvpb vpb 0 @VDD@
vvpwr vpwr 0 @VDD@

* Cells asleep in their named floating states, Y driven by the AC source
@CIRCUITS@

.control
set num_threads=1

* Step the bias of Y over the swing
foreach bias @BIASES@
@ALTERS@
  ac lin 1 @FREQUENCY@ @FREQUENCY@
@MEASURES@
  destroy all
end
quit
.endc
.end
