/* cvg_inv_f_1 with its Y pin changed: both levels */
library (case) {
    cell (cvg_inv_f_1) {
        pin (A) { direction : input; }
        pin (S) { direction : input; }
        pin (Y) {
            direction : output;
            function : "!A";
            three_state : "A";
        }
    }
}
