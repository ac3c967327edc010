* Single devices behind the inverter sleep currents at @CORNER@
@MODELS@
@OPTIONS@
.temp @TEMP@

* Supply
vvdd vdd 0 @VDD@

* Twin pfet off with its drain at 0
vpfet_drain pfet_drain 0 0
xpfet pfet_drain vdd vdd vdd @PFET@

* Twin nfet off with its drain at VDD
vnfet_drain nfet_drain 0 @VDD@
vnfet_source nfet_source 0 0
xnfet nfet_drain 0 nfet_source 0 @NFET@

* Stack devices against the middle node, the footer fingers in parallel
vmiddle middle 0 0
vtop_source top_source middle 0
xtop vdd 0 top_source 0 @TOP@
vbottom_drain middle bottom_drain 0
vbottom_source bottom_source 0 0
@BOTTOM@

.control
op
let nfet_drain = -i(vnfet_drain)
echo "figure pfet_drain $&i(vpfet_drain)"
echo "figure nfet_drain $&nfet_drain"
echo "figure nfet_source $&i(vnfet_source)"

* Sweep the middle node
dc vmiddle 0 @SPAN@ @STEP@
set wr_singlescale
set wr_vecnames
wrdata @SWEEP@ i(vtop_source) i(vbottom_drain) i(vbottom_source)
quit
.endc
.end
