* fo4_a21oi_f_1: FO4 chains of cvg_a21oi_f_1 and its kit twin sky130_fd_sc_hd__a21oi_1

* supply and stimulus
Vdd vdd 0 {vdd}
Vin in 0 pulse(0 {vdd} 1n 100p 100p 3.9n 8n)

* gated chain, awake, timed from A1: three stages, each output with four loads
xga1_1 in vdd 0 vdd 0 0 vdd vdd ga1_1 cvg_a21oi_f_1
xga1_1a ga1_1 vdd 0 vdd 0 0 vdd vdd ga1_1a cvg_a21oi_f_1
xga1_1b ga1_1 vdd 0 vdd 0 0 vdd vdd ga1_1b cvg_a21oi_f_1
xga1_1c ga1_1 vdd 0 vdd 0 0 vdd vdd ga1_1c cvg_a21oi_f_1
xga1_2 ga1_1 vdd 0 vdd 0 0 vdd vdd ga1_2 cvg_a21oi_f_1
xga1_2a ga1_2 vdd 0 vdd 0 0 vdd vdd ga1_2a cvg_a21oi_f_1
xga1_2b ga1_2 vdd 0 vdd 0 0 vdd vdd ga1_2b cvg_a21oi_f_1
xga1_2c ga1_2 vdd 0 vdd 0 0 vdd vdd ga1_2c cvg_a21oi_f_1
xga1_3 ga1_2 vdd 0 vdd 0 0 vdd vdd ga1_3 cvg_a21oi_f_1
xga1_3a ga1_3 vdd 0 vdd 0 0 vdd vdd ga1_3a cvg_a21oi_f_1
xga1_3b ga1_3 vdd 0 vdd 0 0 vdd vdd ga1_3b cvg_a21oi_f_1
xga1_3c ga1_3 vdd 0 vdd 0 0 vdd vdd ga1_3c cvg_a21oi_f_1
xga1_3d ga1_3 vdd 0 vdd 0 0 vdd vdd ga1_3d cvg_a21oi_f_1

* gated chain, awake, timed from A2: three stages, each output with four loads
xga2_1 vdd in 0 vdd 0 0 vdd vdd ga2_1 cvg_a21oi_f_1
xga2_1a ga2_1 vdd 0 vdd 0 0 vdd vdd ga2_1a cvg_a21oi_f_1
xga2_1b ga2_1 vdd 0 vdd 0 0 vdd vdd ga2_1b cvg_a21oi_f_1
xga2_1c ga2_1 vdd 0 vdd 0 0 vdd vdd ga2_1c cvg_a21oi_f_1
xga2_2 vdd ga2_1 0 vdd 0 0 vdd vdd ga2_2 cvg_a21oi_f_1
xga2_2a ga2_2 vdd 0 vdd 0 0 vdd vdd ga2_2a cvg_a21oi_f_1
xga2_2b ga2_2 vdd 0 vdd 0 0 vdd vdd ga2_2b cvg_a21oi_f_1
xga2_2c ga2_2 vdd 0 vdd 0 0 vdd vdd ga2_2c cvg_a21oi_f_1
xga2_3 vdd ga2_2 0 vdd 0 0 vdd vdd ga2_3 cvg_a21oi_f_1
xga2_3a ga2_3 vdd 0 vdd 0 0 vdd vdd ga2_3a cvg_a21oi_f_1
xga2_3b ga2_3 vdd 0 vdd 0 0 vdd vdd ga2_3b cvg_a21oi_f_1
xga2_3c ga2_3 vdd 0 vdd 0 0 vdd vdd ga2_3c cvg_a21oi_f_1
xga2_3d ga2_3 vdd 0 vdd 0 0 vdd vdd ga2_3d cvg_a21oi_f_1

* gated chain, awake, timed from B1: three stages, each output with four loads
xgb1_1 vdd 0 in vdd 0 0 vdd vdd gb1_1 cvg_a21oi_f_1
xgb1_1a gb1_1 vdd 0 vdd 0 0 vdd vdd gb1_1a cvg_a21oi_f_1
xgb1_1b gb1_1 vdd 0 vdd 0 0 vdd vdd gb1_1b cvg_a21oi_f_1
xgb1_1c gb1_1 vdd 0 vdd 0 0 vdd vdd gb1_1c cvg_a21oi_f_1
xgb1_2 vdd 0 gb1_1 vdd 0 0 vdd vdd gb1_2 cvg_a21oi_f_1
xgb1_2a gb1_2 vdd 0 vdd 0 0 vdd vdd gb1_2a cvg_a21oi_f_1
xgb1_2b gb1_2 vdd 0 vdd 0 0 vdd vdd gb1_2b cvg_a21oi_f_1
xgb1_2c gb1_2 vdd 0 vdd 0 0 vdd vdd gb1_2c cvg_a21oi_f_1
xgb1_3 vdd 0 gb1_2 vdd 0 0 vdd vdd gb1_3 cvg_a21oi_f_1
xgb1_3a gb1_3 vdd 0 vdd 0 0 vdd vdd gb1_3a cvg_a21oi_f_1
xgb1_3b gb1_3 vdd 0 vdd 0 0 vdd vdd gb1_3b cvg_a21oi_f_1
xgb1_3c gb1_3 vdd 0 vdd 0 0 vdd vdd gb1_3c cvg_a21oi_f_1
xgb1_3d gb1_3 vdd 0 vdd 0 0 vdd vdd gb1_3d cvg_a21oi_f_1

* kit twin chain, timed from A1: three stages, each output with four loads
xka1_1 in vdd 0 0 0 vdd vdd ka1_1 sky130_fd_sc_hd__a21oi_1
xka1_1a ka1_1 vdd 0 0 0 vdd vdd ka1_1a sky130_fd_sc_hd__a21oi_1
xka1_1b ka1_1 vdd 0 0 0 vdd vdd ka1_1b sky130_fd_sc_hd__a21oi_1
xka1_1c ka1_1 vdd 0 0 0 vdd vdd ka1_1c sky130_fd_sc_hd__a21oi_1
xka1_2 ka1_1 vdd 0 0 0 vdd vdd ka1_2 sky130_fd_sc_hd__a21oi_1
xka1_2a ka1_2 vdd 0 0 0 vdd vdd ka1_2a sky130_fd_sc_hd__a21oi_1
xka1_2b ka1_2 vdd 0 0 0 vdd vdd ka1_2b sky130_fd_sc_hd__a21oi_1
xka1_2c ka1_2 vdd 0 0 0 vdd vdd ka1_2c sky130_fd_sc_hd__a21oi_1
xka1_3 ka1_2 vdd 0 0 0 vdd vdd ka1_3 sky130_fd_sc_hd__a21oi_1
xka1_3a ka1_3 vdd 0 0 0 vdd vdd ka1_3a sky130_fd_sc_hd__a21oi_1
xka1_3b ka1_3 vdd 0 0 0 vdd vdd ka1_3b sky130_fd_sc_hd__a21oi_1
xka1_3c ka1_3 vdd 0 0 0 vdd vdd ka1_3c sky130_fd_sc_hd__a21oi_1
xka1_3d ka1_3 vdd 0 0 0 vdd vdd ka1_3d sky130_fd_sc_hd__a21oi_1

* kit twin chain, timed from A2: three stages, each output with four loads
xka2_1 vdd in 0 0 0 vdd vdd ka2_1 sky130_fd_sc_hd__a21oi_1
xka2_1a ka2_1 vdd 0 0 0 vdd vdd ka2_1a sky130_fd_sc_hd__a21oi_1
xka2_1b ka2_1 vdd 0 0 0 vdd vdd ka2_1b sky130_fd_sc_hd__a21oi_1
xka2_1c ka2_1 vdd 0 0 0 vdd vdd ka2_1c sky130_fd_sc_hd__a21oi_1
xka2_2 vdd ka2_1 0 0 0 vdd vdd ka2_2 sky130_fd_sc_hd__a21oi_1
xka2_2a ka2_2 vdd 0 0 0 vdd vdd ka2_2a sky130_fd_sc_hd__a21oi_1
xka2_2b ka2_2 vdd 0 0 0 vdd vdd ka2_2b sky130_fd_sc_hd__a21oi_1
xka2_2c ka2_2 vdd 0 0 0 vdd vdd ka2_2c sky130_fd_sc_hd__a21oi_1
xka2_3 vdd ka2_2 0 0 0 vdd vdd ka2_3 sky130_fd_sc_hd__a21oi_1
xka2_3a ka2_3 vdd 0 0 0 vdd vdd ka2_3a sky130_fd_sc_hd__a21oi_1
xka2_3b ka2_3 vdd 0 0 0 vdd vdd ka2_3b sky130_fd_sc_hd__a21oi_1
xka2_3c ka2_3 vdd 0 0 0 vdd vdd ka2_3c sky130_fd_sc_hd__a21oi_1
xka2_3d ka2_3 vdd 0 0 0 vdd vdd ka2_3d sky130_fd_sc_hd__a21oi_1

* kit twin chain, timed from B1: three stages, each output with four loads
xkb1_1 vdd 0 in 0 0 vdd vdd kb1_1 sky130_fd_sc_hd__a21oi_1
xkb1_1a kb1_1 vdd 0 0 0 vdd vdd kb1_1a sky130_fd_sc_hd__a21oi_1
xkb1_1b kb1_1 vdd 0 0 0 vdd vdd kb1_1b sky130_fd_sc_hd__a21oi_1
xkb1_1c kb1_1 vdd 0 0 0 vdd vdd kb1_1c sky130_fd_sc_hd__a21oi_1
xkb1_2 vdd 0 kb1_1 0 0 vdd vdd kb1_2 sky130_fd_sc_hd__a21oi_1
xkb1_2a kb1_2 vdd 0 0 0 vdd vdd kb1_2a sky130_fd_sc_hd__a21oi_1
xkb1_2b kb1_2 vdd 0 0 0 vdd vdd kb1_2b sky130_fd_sc_hd__a21oi_1
xkb1_2c kb1_2 vdd 0 0 0 vdd vdd kb1_2c sky130_fd_sc_hd__a21oi_1
xkb1_3 vdd 0 kb1_2 0 0 vdd vdd kb1_3 sky130_fd_sc_hd__a21oi_1
xkb1_3a kb1_3 vdd 0 0 0 vdd vdd kb1_3a sky130_fd_sc_hd__a21oi_1
xkb1_3b kb1_3 vdd 0 0 0 vdd vdd kb1_3b sky130_fd_sc_hd__a21oi_1
xkb1_3c kb1_3 vdd 0 0 0 vdd vdd kb1_3c sky130_fd_sc_hd__a21oi_1
xkb1_3d kb1_3 vdd 0 0 0 vdd vdd kb1_3d sky130_fd_sc_hd__a21oi_1

.tran 5p 9n

.control
run
let supply = v(vdd)[0]
let half = 0.5*supply
let low = 0.2*supply
let high = 0.8*supply

* time the middle stage of the cvg chain from A1
meas tran ga1_rise trig v(ga1_1) val=$&half fall=1 targ v(ga1_2) val=$&half rise=1 > /dev/null
meas tran ga1_rise_in trig v(ga1_1) val=$&high fall=1 targ v(ga1_1) val=$&low fall=1 > /dev/null
meas tran ga1_rise_out trig v(ga1_2) val=$&low rise=1 targ v(ga1_2) val=$&high rise=1 > /dev/null
echo "cvg A1 rise $&ga1_rise $&ga1_rise_in $&ga1_rise_out" >> fo4.txt
meas tran ga1_fall trig v(ga1_1) val=$&half rise=1 targ v(ga1_2) val=$&half fall=1 > /dev/null
meas tran ga1_fall_in trig v(ga1_1) val=$&low rise=1 targ v(ga1_1) val=$&high rise=1 > /dev/null
meas tran ga1_fall_out trig v(ga1_2) val=$&high fall=1 targ v(ga1_2) val=$&low fall=1 > /dev/null
echo "cvg A1 fall $&ga1_fall $&ga1_fall_in $&ga1_fall_out" >> fo4.txt

* time the middle stage of the cvg chain from A2
meas tran ga2_rise trig v(ga2_1) val=$&half fall=1 targ v(ga2_2) val=$&half rise=1 > /dev/null
meas tran ga2_rise_in trig v(ga2_1) val=$&high fall=1 targ v(ga2_1) val=$&low fall=1 > /dev/null
meas tran ga2_rise_out trig v(ga2_2) val=$&low rise=1 targ v(ga2_2) val=$&high rise=1 > /dev/null
echo "cvg A2 rise $&ga2_rise $&ga2_rise_in $&ga2_rise_out" >> fo4.txt
meas tran ga2_fall trig v(ga2_1) val=$&half rise=1 targ v(ga2_2) val=$&half fall=1 > /dev/null
meas tran ga2_fall_in trig v(ga2_1) val=$&low rise=1 targ v(ga2_1) val=$&high rise=1 > /dev/null
meas tran ga2_fall_out trig v(ga2_2) val=$&high fall=1 targ v(ga2_2) val=$&low fall=1 > /dev/null
echo "cvg A2 fall $&ga2_fall $&ga2_fall_in $&ga2_fall_out" >> fo4.txt

* time the middle stage of the cvg chain from B1
meas tran gb1_rise trig v(gb1_1) val=$&half fall=1 targ v(gb1_2) val=$&half rise=1 > /dev/null
meas tran gb1_rise_in trig v(gb1_1) val=$&high fall=1 targ v(gb1_1) val=$&low fall=1 > /dev/null
meas tran gb1_rise_out trig v(gb1_2) val=$&low rise=1 targ v(gb1_2) val=$&high rise=1 > /dev/null
echo "cvg B1 rise $&gb1_rise $&gb1_rise_in $&gb1_rise_out" >> fo4.txt
meas tran gb1_fall trig v(gb1_1) val=$&half rise=1 targ v(gb1_2) val=$&half fall=1 > /dev/null
meas tran gb1_fall_in trig v(gb1_1) val=$&low rise=1 targ v(gb1_1) val=$&high rise=1 > /dev/null
meas tran gb1_fall_out trig v(gb1_2) val=$&high fall=1 targ v(gb1_2) val=$&low fall=1 > /dev/null
echo "cvg B1 fall $&gb1_fall $&gb1_fall_in $&gb1_fall_out" >> fo4.txt

* time the middle stage of the twin chain from A1
meas tran ka1_rise trig v(ka1_1) val=$&half fall=1 targ v(ka1_2) val=$&half rise=1 > /dev/null
meas tran ka1_rise_in trig v(ka1_1) val=$&high fall=1 targ v(ka1_1) val=$&low fall=1 > /dev/null
meas tran ka1_rise_out trig v(ka1_2) val=$&low rise=1 targ v(ka1_2) val=$&high rise=1 > /dev/null
echo "twin A1 rise $&ka1_rise $&ka1_rise_in $&ka1_rise_out" >> fo4.txt
meas tran ka1_fall trig v(ka1_1) val=$&half rise=1 targ v(ka1_2) val=$&half fall=1 > /dev/null
meas tran ka1_fall_in trig v(ka1_1) val=$&low rise=1 targ v(ka1_1) val=$&high rise=1 > /dev/null
meas tran ka1_fall_out trig v(ka1_2) val=$&high fall=1 targ v(ka1_2) val=$&low fall=1 > /dev/null
echo "twin A1 fall $&ka1_fall $&ka1_fall_in $&ka1_fall_out" >> fo4.txt

* time the middle stage of the twin chain from A2
meas tran ka2_rise trig v(ka2_1) val=$&half fall=1 targ v(ka2_2) val=$&half rise=1 > /dev/null
meas tran ka2_rise_in trig v(ka2_1) val=$&high fall=1 targ v(ka2_1) val=$&low fall=1 > /dev/null
meas tran ka2_rise_out trig v(ka2_2) val=$&low rise=1 targ v(ka2_2) val=$&high rise=1 > /dev/null
echo "twin A2 rise $&ka2_rise $&ka2_rise_in $&ka2_rise_out" >> fo4.txt
meas tran ka2_fall trig v(ka2_1) val=$&half rise=1 targ v(ka2_2) val=$&half fall=1 > /dev/null
meas tran ka2_fall_in trig v(ka2_1) val=$&low rise=1 targ v(ka2_1) val=$&high rise=1 > /dev/null
meas tran ka2_fall_out trig v(ka2_2) val=$&high fall=1 targ v(ka2_2) val=$&low fall=1 > /dev/null
echo "twin A2 fall $&ka2_fall $&ka2_fall_in $&ka2_fall_out" >> fo4.txt

* time the middle stage of the twin chain from B1
meas tran kb1_rise trig v(kb1_1) val=$&half fall=1 targ v(kb1_2) val=$&half rise=1 > /dev/null
meas tran kb1_rise_in trig v(kb1_1) val=$&high fall=1 targ v(kb1_1) val=$&low fall=1 > /dev/null
meas tran kb1_rise_out trig v(kb1_2) val=$&low rise=1 targ v(kb1_2) val=$&high rise=1 > /dev/null
echo "twin B1 rise $&kb1_rise $&kb1_rise_in $&kb1_rise_out" >> fo4.txt
meas tran kb1_fall trig v(kb1_1) val=$&half rise=1 targ v(kb1_2) val=$&half fall=1 > /dev/null
meas tran kb1_fall_in trig v(kb1_1) val=$&low rise=1 targ v(kb1_1) val=$&high rise=1 > /dev/null
meas tran kb1_fall_out trig v(kb1_2) val=$&high fall=1 targ v(kb1_2) val=$&low fall=1 > /dev/null
echo "twin B1 fall $&kb1_fall $&kb1_fall_in $&kb1_fall_out" >> fo4.txt
.endc
.end
