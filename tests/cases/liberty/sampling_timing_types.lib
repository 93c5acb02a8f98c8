/* ----------------------------------------------------------------------------
 * sampling_timing_types.lib
 * Timing groups that share a related pin, for the sampling check
 * ------------------------------------------------------------------------- */

/* case_tri's TE_B carries a combinational group beside its enable and
 * disable groups so that only the timing type tells them apart; the
 * combinational one has no timing_type. Each group has its own load index. */
library ("sampling_timing_types") {
    delay_model             : table_lookup;
    time_unit               : "1ns";
    voltage_unit            : "1V";
    current_unit            : "1mA";
    pulling_resistance_unit : "1kohm";
    leakage_power_unit      : "1nW";
    capacitive_load_unit (1, pf);

    lu_table_template ("delay_case_tri_TE_B_Z") {
        variable_1 : input_net_transition;
        variable_2 : total_output_net_capacitance;
        index_1 ("0.01, 1.5");
        index_2 ("0.0005, 0.002, 0.05");
    }
    lu_table_template ("delay_case_tri_TE_B_Z_three_state_enable") {
        variable_1 : input_net_transition;
        variable_2 : total_output_net_capacitance;
        index_1 ("0.01, 1.5");
        index_2 ("0.0005, 0.003, 0.06");
    }
    lu_table_template ("delay_case_tri_TE_B_Z_three_state_disable") {
        variable_1 : input_net_transition;
        variable_2 : total_output_net_capacitance;
        index_1 ("0.01, 1.5");
        index_2 ("0.0005, 0.004, 0.07");
    }
    lu_table_template ("delay_case_xor_A_Y_positive") {
        variable_1 : input_net_transition;
        variable_2 : total_output_net_capacitance;
        index_1 ("0.01, 1.5");
        index_2 ("0.0005, 0.005, 0.05");
    }
    lu_table_template ("delay_case_xor_A_Y_negative") {
        variable_1 : input_net_transition;
        variable_2 : total_output_net_capacitance;
        index_1 ("0.01, 1.5");
        index_2 ("0.0005, 0.006, 0.05");
    }

    cell ("case_tri") {
        area : 10.0;
        pin ("A") {
            direction : input;
            capacitance : 0.0017;
        }
        pin ("TE_B") {
            direction : input;
            capacitance : 0.0030;
        }
        pin ("Z") {
            direction : output;
            function : "A";
            three_state : "TE_B";
            max_capacitance : 0.05;
            timing () {
                related_pin : "TE_B";
                timing_sense : positive_unate;
                rise_transition ("delay_case_tri_TE_B_Z") {
                    values ("0.010, 0.020, 0.30", \
                            "0.050, 0.060, 0.34");
                }
                fall_transition ("delay_case_tri_TE_B_Z") {
                    values ("0.008, 0.018, 0.25", \
                            "0.040, 0.050, 0.29");
                }
            }
            timing () {
                related_pin : "TE_B";
                timing_sense : negative_unate;
                timing_type : three_state_enable;
                rise_transition ("delay_case_tri_TE_B_Z_three_state_enable") {
                    values ("0.011, 0.021, 0.31", \
                            "0.051, 0.061, 0.35");
                }
                fall_transition ("delay_case_tri_TE_B_Z_three_state_enable") {
                    values ("0.009, 0.019, 0.26", \
                            "0.041, 0.051, 0.30");
                }
            }
            timing () {
                related_pin : "TE_B";
                timing_sense : positive_unate;
                timing_type : three_state_disable;
                rise_transition ("delay_case_tri_TE_B_Z_three_state_disable") {
                    values ("0.40, 0.90, 8.0", \
                            "0.41, 0.91, 8.1");
                }
                fall_transition ("delay_case_tri_TE_B_Z_three_state_disable") {
                    values ("0.42, 0.92, 8.2", \
                            "0.43, 0.93, 8.3");
                }
            }
        }
    }

    cell ("case_xor") {
        area : 8.75;
        pin ("A") {
            direction : input;
            capacitance : 0.0024;
        }
        pin ("B") {
            direction : input;
            capacitance : 0.0024;
        }
        pin ("Y") {
            direction : output;
            function : "(A&!B) | (!A&B)";
            max_capacitance : 0.05;
            timing () {
                related_pin : "A";
                when : "!B";
                timing_sense : positive_unate;
                timing_type : combinational;
                rise_transition ("delay_case_xor_A_Y_positive") {
                    values ("0.012, 0.040, 0.33", \
                            "0.060, 0.080, 0.37");
                }
                fall_transition ("delay_case_xor_A_Y_positive") {
                    values ("0.010, 0.030, 0.27", \
                            "0.050, 0.070, 0.31");
                }
            }
            timing () {
                related_pin : "A";
                when : "B";
                timing_sense : negative_unate;
                timing_type : combinational;
                rise_transition ("delay_case_xor_A_Y_negative") {
                    values ("0.013, 0.041, 0.34", \
                            "0.061, 0.081, 0.38");
                }
                fall_transition ("delay_case_xor_A_Y_negative") {
                    values ("0.011, 0.031, 0.28", \
                            "0.051, 0.071, 0.32");
                }
            }
        }
    }
}
