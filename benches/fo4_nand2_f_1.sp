* fo4_nand2_f_1: FO4 chains of cvg_nand2_f_1 and its kit twin sky130_fd_sc_hd__nand2_1

* supply and stimulus
Vdd vdd 0 {vdd}
Vin in 0 pulse(0 {vdd} 1n 100p 100p 3.9n 8n)

* gated chain, awake, timed from A: three stages, each output with four loads
xga1 in vdd vdd 0 0 vdd vdd ga1 cvg_nand2_f_1
xga2 ga1 vdd vdd 0 0 vdd vdd ga2 cvg_nand2_f_1
xga3 ga2 vdd vdd 0 0 vdd vdd ga3 cvg_nand2_f_1
xga1a ga1 vdd vdd 0 0 vdd vdd ga1a cvg_nand2_f_1
xga1b ga1 vdd vdd 0 0 vdd vdd ga1b cvg_nand2_f_1
xga1c ga1 vdd vdd 0 0 vdd vdd ga1c cvg_nand2_f_1
xga2a ga2 vdd vdd 0 0 vdd vdd ga2a cvg_nand2_f_1
xga2b ga2 vdd vdd 0 0 vdd vdd ga2b cvg_nand2_f_1
xga2c ga2 vdd vdd 0 0 vdd vdd ga2c cvg_nand2_f_1
xga3a ga3 vdd vdd 0 0 vdd vdd ga3a cvg_nand2_f_1
xga3b ga3 vdd vdd 0 0 vdd vdd ga3b cvg_nand2_f_1
xga3c ga3 vdd vdd 0 0 vdd vdd ga3c cvg_nand2_f_1
xga3d ga3 vdd vdd 0 0 vdd vdd ga3d cvg_nand2_f_1

* gated chain, awake, timed from B: three stages, each output with four loads
xgb1 vdd in vdd 0 0 vdd vdd gb1 cvg_nand2_f_1
xgb2 vdd gb1 vdd 0 0 vdd vdd gb2 cvg_nand2_f_1
xgb3 vdd gb2 vdd 0 0 vdd vdd gb3 cvg_nand2_f_1
xgb1a gb1 vdd vdd 0 0 vdd vdd gb1a cvg_nand2_f_1
xgb1b gb1 vdd vdd 0 0 vdd vdd gb1b cvg_nand2_f_1
xgb1c gb1 vdd vdd 0 0 vdd vdd gb1c cvg_nand2_f_1
xgb2a gb2 vdd vdd 0 0 vdd vdd gb2a cvg_nand2_f_1
xgb2b gb2 vdd vdd 0 0 vdd vdd gb2b cvg_nand2_f_1
xgb2c gb2 vdd vdd 0 0 vdd vdd gb2c cvg_nand2_f_1
xgb3a gb3 vdd vdd 0 0 vdd vdd gb3a cvg_nand2_f_1
xgb3b gb3 vdd vdd 0 0 vdd vdd gb3b cvg_nand2_f_1
xgb3c gb3 vdd vdd 0 0 vdd vdd gb3c cvg_nand2_f_1
xgb3d gb3 vdd vdd 0 0 vdd vdd gb3d cvg_nand2_f_1

* kit twin chain, timed from A: three stages, each output with four loads
xka1 in vdd 0 0 vdd vdd ka1 sky130_fd_sc_hd__nand2_1
xka2 ka1 vdd 0 0 vdd vdd ka2 sky130_fd_sc_hd__nand2_1
xka3 ka2 vdd 0 0 vdd vdd ka3 sky130_fd_sc_hd__nand2_1
xka1a ka1 vdd 0 0 vdd vdd ka1a sky130_fd_sc_hd__nand2_1
xka1b ka1 vdd 0 0 vdd vdd ka1b sky130_fd_sc_hd__nand2_1
xka1c ka1 vdd 0 0 vdd vdd ka1c sky130_fd_sc_hd__nand2_1
xka2a ka2 vdd 0 0 vdd vdd ka2a sky130_fd_sc_hd__nand2_1
xka2b ka2 vdd 0 0 vdd vdd ka2b sky130_fd_sc_hd__nand2_1
xka2c ka2 vdd 0 0 vdd vdd ka2c sky130_fd_sc_hd__nand2_1
xka3a ka3 vdd 0 0 vdd vdd ka3a sky130_fd_sc_hd__nand2_1
xka3b ka3 vdd 0 0 vdd vdd ka3b sky130_fd_sc_hd__nand2_1
xka3c ka3 vdd 0 0 vdd vdd ka3c sky130_fd_sc_hd__nand2_1
xka3d ka3 vdd 0 0 vdd vdd ka3d sky130_fd_sc_hd__nand2_1

* kit twin chain, timed from B: three stages, each output with four loads
xkb1 vdd in 0 0 vdd vdd kb1 sky130_fd_sc_hd__nand2_1
xkb2 vdd kb1 0 0 vdd vdd kb2 sky130_fd_sc_hd__nand2_1
xkb3 vdd kb2 0 0 vdd vdd kb3 sky130_fd_sc_hd__nand2_1
xkb1a kb1 vdd 0 0 vdd vdd kb1a sky130_fd_sc_hd__nand2_1
xkb1b kb1 vdd 0 0 vdd vdd kb1b sky130_fd_sc_hd__nand2_1
xkb1c kb1 vdd 0 0 vdd vdd kb1c sky130_fd_sc_hd__nand2_1
xkb2a kb2 vdd 0 0 vdd vdd kb2a sky130_fd_sc_hd__nand2_1
xkb2b kb2 vdd 0 0 vdd vdd kb2b sky130_fd_sc_hd__nand2_1
xkb2c kb2 vdd 0 0 vdd vdd kb2c sky130_fd_sc_hd__nand2_1
xkb3a kb3 vdd 0 0 vdd vdd kb3a sky130_fd_sc_hd__nand2_1
xkb3b kb3 vdd 0 0 vdd vdd kb3b sky130_fd_sc_hd__nand2_1
xkb3c kb3 vdd 0 0 vdd vdd kb3c sky130_fd_sc_hd__nand2_1
xkb3d kb3 vdd 0 0 vdd vdd kb3d sky130_fd_sc_hd__nand2_1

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

* time the middle stage of the cvg chain from B
meas tran gb_rise trig v(gb1) val=$&half fall=1 targ v(gb2) val=$&half rise=1 > /dev/null
meas tran gb_rise_in trig v(gb1) val=$&high fall=1 targ v(gb1) val=$&low fall=1 > /dev/null
meas tran gb_rise_out trig v(gb2) val=$&low rise=1 targ v(gb2) val=$&high rise=1 > /dev/null
echo "cvg B rise $&gb_rise $&gb_rise_in $&gb_rise_out" >> fo4.txt
meas tran gb_fall trig v(gb1) val=$&half rise=1 targ v(gb2) val=$&half fall=1 > /dev/null
meas tran gb_fall_in trig v(gb1) val=$&low rise=1 targ v(gb1) val=$&high rise=1 > /dev/null
meas tran gb_fall_out trig v(gb2) val=$&high fall=1 targ v(gb2) val=$&low fall=1 > /dev/null
echo "cvg B fall $&gb_fall $&gb_fall_in $&gb_fall_out" >> fo4.txt

* time the middle stage of the twin chain from A
meas tran ka_rise trig v(ka1) val=$&half fall=1 targ v(ka2) val=$&half rise=1 > /dev/null
meas tran ka_rise_in trig v(ka1) val=$&high fall=1 targ v(ka1) val=$&low fall=1 > /dev/null
meas tran ka_rise_out trig v(ka2) val=$&low rise=1 targ v(ka2) val=$&high rise=1 > /dev/null
echo "twin A rise $&ka_rise $&ka_rise_in $&ka_rise_out" >> fo4.txt
meas tran ka_fall trig v(ka1) val=$&half rise=1 targ v(ka2) val=$&half fall=1 > /dev/null
meas tran ka_fall_in trig v(ka1) val=$&low rise=1 targ v(ka1) val=$&high rise=1 > /dev/null
meas tran ka_fall_out trig v(ka2) val=$&high fall=1 targ v(ka2) val=$&low fall=1 > /dev/null
echo "twin A fall $&ka_fall $&ka_fall_in $&ka_fall_out" >> fo4.txt

* time the middle stage of the twin chain from B
meas tran kb_rise trig v(kb1) val=$&half fall=1 targ v(kb2) val=$&half rise=1 > /dev/null
meas tran kb_rise_in trig v(kb1) val=$&high fall=1 targ v(kb1) val=$&low fall=1 > /dev/null
meas tran kb_rise_out trig v(kb2) val=$&low rise=1 targ v(kb2) val=$&high rise=1 > /dev/null
echo "twin B rise $&kb_rise $&kb_rise_in $&kb_rise_out" >> fo4.txt
meas tran kb_fall trig v(kb1) val=$&half rise=1 targ v(kb2) val=$&half fall=1 > /dev/null
meas tran kb_fall_in trig v(kb1) val=$&low rise=1 targ v(kb1) val=$&high rise=1 > /dev/null
meas tran kb_fall_out trig v(kb2) val=$&high fall=1 targ v(kb2) val=$&low fall=1 > /dev/null
echo "twin B fall $&kb_fall $&kb_fall_in $&kb_fall_out" >> fo4.txt
.endc
.end
