library ("cvg_tt_025C_1v80") {
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    capacitive_load_unit (1.0000000000, "pf");
    input_threshold_pct_rise : 50.000000000;
    input_threshold_pct_fall : 50.000000000;
    output_threshold_pct_rise : 50.000000000;
    output_threshold_pct_fall : 50.000000000;
    slew_lower_threshold_pct_rise : 20.000000000;
    slew_lower_threshold_pct_fall : 20.000000000;
    slew_upper_threshold_pct_rise : 80.00000000;
    slew_upper_threshold_pct_fall : 80.00000000;
    nom_voltage : 1.8000000000;
    default_operating_conditions : "tt_025C_1v80";
    operating_conditions ("tt_025C_1v80") {
        process : 1.0000000000;
        voltage : 1.8000000000;
        temperature : 25.000000000;
    }
    lu_table_template ("delay_2x2") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("1, 2");
        index_2 ("1, 2");
    }

    cell ("cvg_inv_f_1") {
        pin ("A") {
            direction : "input";
            capacitance : 0.002418;
        }
        pin ("S") {
            direction : "input";
            capacitance : 0.002381;
        }
        pin ("Y") {
            direction : "output";
            function : "!A";
            three_state : "A&!S";
            capacitance : 0.004;
            timing () {
                related_pin : "A";
                timing_type : "combinational";
                timing_sense : "negative_unate";
                when : "S";
                cell_rise ("delay_2x2") {
                    index_1 ("0.005, 0.05");
                    index_2 ("0.005, 0.01");
                    values ("0.0140074, 0.0832018", \
                        "0.0266748, 0.0855793");
                }
                rise_transition ("delay_2x2") {
                    index_1 ("0.005, 0.05");
                    index_2 ("0.005, 0.01");
                    values ("0.0277259, 0.166355", \
                        "0.0277259, 0.166355");
                }
                cell_fall ("delay_2x2") {
                    index_1 ("0.005, 0.05");
                    index_2 ("0.005, 0.01");
                    values ("0.0140074, 0.0832018", \
                        "0.0266748, 0.0855793");
                }
                fall_transition ("delay_2x2") {
                    index_1 ("0.005, 0.05");
                    index_2 ("0.005, 0.01");
                    values ("0.0277259, 0.166355", \
                        "0.0277259, 0.166355");
                }
            }
        }
    }
}
