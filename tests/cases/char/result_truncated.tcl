set result {cell cvg_inv_f_1 corner tt_025C_1v80 loads {0.0005 0.00116575
