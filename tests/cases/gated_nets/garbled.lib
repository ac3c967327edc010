/* A library group that is never closed */
library (case) {
    cell (cvg_inv_f_1) {
        pin (A) { direction : input; }
