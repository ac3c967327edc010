/* Hand-made snippet of a characterised library */
library ("cvg_snippet") {
    time_unit : "1ns";
    capacitive_load_unit (1.0, "pf");
    /* a comment between attributes,
       with "quotes" and { braces } */
    cell ("cvg_nand2_f_1") {
        area : 6.256;
        pin ("A") {
            direction : "input";
        }
        pin ("Y") {
            direction : "output";
            function : "!(A&B)";
            three_state : "A&B&!S";
            timing () {
                /* awake arc */
                related_pin : "A";
                timing_type : combinational;
                cell_rise ("delay_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00116575, 0.00271794, 0.00633687, 0.0147743, 0.0344461, 0.08");
                    values ("0.11, 0.12, 0.13, 0.14, 0.15, 0.16, 0.17", \
                        "0.21, 0.22, 0.23, 0.24, 0.25, 0.26, 0.27", \
                        "0.31, 0.32, 0.33, 0.34, 0.35, 0.36, 0.37", \
                        "0.41, 0.42, 0.43, 0.44, 0.45, 0.46, 0.47", \
                        "0.51, 0.52, 0.53, 0.54, 0.55, 0.56, 0.57", \
                        "0.61, 0.62, 0.63, 0.64, 0.65, 0.66, 0.67", \
                        "0.71, 0.72, 0.73, 0.74, 0.75, 0.76, 0.77");
                }
                cell_fall ("delay_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00116575, 0.00271794, 0.00633687, 0.0147743, 0.0344461, 0.08");
                    values ("1.11, 1.12, 1.13, 1.14, 1.15, 1.16, 1.17", \
                        "1.21, 1.22, 1.23, 1.24, 1.25, 1.26, 1.27", \
                        "1.31, 1.32, 1.33, 1.34, 1.35, 1.36, 1.37", \
                        "1.41, 1.42, 1.43, 1.44, 1.45, 1.46, 1.47", \
                        "1.51, 1.52, 1.53, 1.54, 1.55, 1.56, 1.57", \
                        "1.61, 1.62, 1.63, 1.64, 1.65, 1.66, 1.67", \
                        "1.71, 1.72, 1.73, 1.74, 1.75, 1.76, 1.77");
                }
            }
            timing () {
                related_pin : "A";
                timing_type : "three_state_enable";
                cell_rise ("delay_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00116575, 0.00271794, 0.00633687, 0.0147743, 0.0344461, 0.08");
                    values ("2.11, 2.12, 2.13, 2.14, 2.15, 2.16, 2.17", \
                        "2.21, 2.22, 2.23, 2.24, 2.25, 2.26, 2.27", \
                        "2.31, 2.32, 2.33, 2.34, 2.35, 2.36, 2.37", \
                        "2.41, 2.42, 2.43, 2.44, 2.45, 2.46, 2.47", \
                        "2.51, 2.52, 2.53, 2.54, 2.55, 2.56, 2.57", \
                        "2.61, 2.62, 2.63, 2.64, 2.65, 2.66, 2.67", \
                        "2.71, 2.72, 2.73, 2.74, 2.75, 2.76, 2.77");
                }
            }
            timing () {
                related_pin : "A";
                timing_type : "three_state_disable";
                cell_fall ("delay_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00116575, 0.00271794, 0.00633687, 0.0147743, 0.0344461, 0.08");
                    values ("3.11, 3.12, 3.13, 3.14, 3.15, 3.16, 3.17", \
                        "3.21, 3.22, 3.23, 3.24, 3.25, 3.26, 3.27", \
                        "3.31, 3.32, 3.33, 3.34, 3.35, 3.36, 3.37", \
                        "3.41, 3.42, 3.43, 3.44, 3.45, 3.46, 3.47", \
                        "3.51, 3.52, 3.53, 3.54, 3.55, 3.56, 3.57", \
                        "3.61, 3.62, 3.63, 3.64, 3.65, 3.66, 3.67", \
                        "3.71, 3.72, 3.73, 3.74, 3.75, 3.76, 3.77");
                }
            }
            timing () {
                related_pin : "S";
                timing_type : "three_state_enable";
                cell_fall ("delay_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00116575, 0.00271794, 0.00633687, 0.0147743, 0.0344461, 0.08");
                    values ("4.11, 4.12, 4.13, 4.14, 4.15, 4.16, 4.17", \
                        "4.21, 4.22, 4.23, 4.24, 4.25, 4.26, 4.27", \
                        "4.31, 4.32, 4.33, 4.34, 4.35, 4.36, 4.37", \
                        "4.41, 4.42, 4.43, 4.44, 4.45, 4.46, 4.47", \
                        "4.51, 4.52, 4.53, 4.54, 4.55, 4.56, 4.57", \
                        "4.61, 4.62, 4.63, 4.64, 4.65, 4.66, 4.67", \
                        "4.71, 4.72, 4.73, 4.74, 4.75, 4.76, 4.77");
                }
            }
            timing () {
                related_pin : "S";
                timing_type : "three_state_disable";
                cell_rise ("delay_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00116575, 0.00271794, 0.00633687, 0.0147743, 0.0344461, 0.08");
                    values ("5.11, 5.12, 5.13, 5.14, 5.15, 5.16, 5.17", \
                        "5.21, 5.22, 5.23, 5.24, 5.25, 5.26, 5.27", \
                        "5.31, 5.32, 5.33, 5.34, 5.35, 5.36, 5.37", \
