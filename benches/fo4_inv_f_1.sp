* fo4_inv_f_1: FO4 chains of cvg_inv_f_1 and its kit twin sky130_fd_sc_hd__inv_1

* supply and stimulus
Vdd vdd 0 {vdd}
Vin in 0 pulse(0 {vdd} 1n 100p 100p 3.9n 8n)

* gated chain, awake, timed from A: three stages, each output with four loads
xga1 in vdd 0 0 vdd vdd ga1 cvg_inv_f_1
xga2 ga1 vdd 0 0 vdd vdd ga2 cvg_inv_f_1
xga3 ga2 vdd 0 0 vdd vdd ga3 cvg_inv_f_1
xga1a ga1 vdd 0 0 vdd vdd ga1a cvg_inv_f_1
xga1b ga1 vdd 0 0 vdd vdd ga1b cvg_inv_f_1
xga1c ga1 vdd 0 0 vdd vdd ga1c cvg_inv_f_1
xga2a ga2 vdd 0 0 vdd vdd ga2a cvg_inv_f_1
xga2b ga2 vdd 0 0 vdd vdd ga2b cvg_inv_f_1
xga2c ga2 vdd 0 0 vdd vdd ga2c cvg_inv_f_1
xga3a ga3 vdd 0 0 vdd vdd ga3a cvg_inv_f_1
xga3b ga3 vdd 0 0 vdd vdd ga3b cvg_inv_f_1
xga3c ga3 vdd 0 0 vdd vdd ga3c cvg_inv_f_1
xga3d ga3 vdd 0 0 vdd vdd ga3d cvg_inv_f_1

* kit twin chain, timed from A: three stages, each output with four loads
xka1 in 0 0 vdd vdd ka1 sky130_fd_sc_hd__inv_1
xka2 ka1 0 0 vdd vdd ka2 sky130_fd_sc_hd__inv_1
xka3 ka2 0 0 vdd vdd ka3 sky130_fd_sc_hd__inv_1
xka1a ka1 0 0 vdd vdd ka1a sky130_fd_sc_hd__inv_1
xka1b ka1 0 0 vdd vdd ka1b sky130_fd_sc_hd__inv_1
xka1c ka1 0 0 vdd vdd ka1c sky130_fd_sc_hd__inv_1
xka2a ka2 0 0 vdd vdd ka2a sky130_fd_sc_hd__inv_1
xka2b ka2 0 0 vdd vdd ka2b sky130_fd_sc_hd__inv_1
xka2c ka2 0 0 vdd vdd ka2c sky130_fd_sc_hd__inv_1
xka3a ka3 0 0 vdd vdd ka3a sky130_fd_sc_hd__inv_1
xka3b ka3 0 0 vdd vdd ka3b sky130_fd_sc_hd__inv_1
xka3c ka3 0 0 vdd vdd ka3c sky130_fd_sc_hd__inv_1
xka3d ka3 0 0 vdd vdd ka3d sky130_fd_sc_hd__inv_1

.tran 5p 9n

.control
run
let supply = v(vdd)[0]
let half = 0.5*supply
let low = 0.2*supply
let high = 0.8*supply

* time the middle stage of the cvg chain from A
meas tran ga_rise trig v(ga1) val=$&half fall=1 targ v(ga2) val=$&half rise=1 > /dev/null
meas tran ga_rise_in trig v(ga1) val=$&high fall=1 targ v(ga1) val=$&low fall=1 > /dev/null
meas tran ga_rise_out trig v(ga2) val=$&low rise=1 targ v(ga2) val=$&high rise=1 > /dev/null
echo "cvg A rise $&ga_rise $&ga_rise_in $&ga_rise_out" >> fo4.txt
meas tran ga_fall trig v(ga1) val=$&half rise=1 targ v(ga2) val=$&half fall=1 > /dev/null
meas tran ga_fall_in trig v(ga1) val=$&low rise=1 targ v(ga1) val=$&high rise=1 > /dev/null
meas tran ga_fall_out trig v(ga2) val=$&high fall=1 targ v(ga2) val=$&low fall=1 > /dev/null
echo "cvg A fall $&ga_fall $&ga_fall_in $&ga_fall_out" >> fo4.txt

* time the middle stage of the twin chain from A
meas tran ka_rise trig v(ka1) val=$&half fall=1 targ v(ka2) val=$&half rise=1 > /dev/null
meas tran ka_rise_in trig v(ka1) val=$&high fall=1 targ v(ka1) val=$&low fall=1 > /dev/null
meas tran ka_rise_out trig v(ka2) val=$&low rise=1 targ v(ka2) val=$&high rise=1 > /dev/null
echo "twin A rise $&ka_rise $&ka_rise_in $&ka_rise_out" >> fo4.txt
meas tran ka_fall trig v(ka1) val=$&half rise=1 targ v(ka2) val=$&half fall=1 > /dev/null
meas tran ka_fall_in trig v(ka1) val=$&low rise=1 targ v(ka1) val=$&high rise=1 > /dev/null
meas tran ka_fall_out trig v(ka2) val=$&high fall=1 targ v(ka2) val=$&low fall=1 > /dev/null
echo "twin A fall $&ka_fall $&ka_fall_in $&ka_fall_out" >> fo4.txt
.endc
.end
