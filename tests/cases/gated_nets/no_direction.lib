/* A pin without a direction */
library (case) {
    cell (cvg_inv_f_1) {
        pin (A) { capacitance : 0.002; }
    }
}
