/* A kit NAND whose function cannot be parsed, and cvg_inv_f_1 as drawn */
library (case) {
    cell (sky130_fd_sc_hd__nand2_1) {
        pin (A) { direction : input; }
        pin (B) { direction : input; }
        pin (Y) { direction : output; function : "!(A&B"; }
    }
    cell (cvg_inv_f_1) {
        pin (A) { direction : input; }
        pin (S) { direction : input; }
        pin (Y) { direction : output; function : "!A"; three_state : "A&!S"; }
    }
}
