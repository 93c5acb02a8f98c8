/* ----------------------------------------------------------------------------
 * sampling_case.lib
 * Inverter with a 3 by 4 index for the sampling check
 * ------------------------------------------------------------------------- */

library ("sampling_case") {
    delay_model             : table_lookup;
    time_unit               : "1ns";
    voltage_unit            : "1V";
    current_unit            : "1mA";
    pulling_resistance_unit : "1kohm";
    leakage_power_unit      : "1nW";
    capacitive_load_unit (1, pf);

    lu_table_template ("delay_case_inv_A_Y") {
        variable_1 : input_net_transition;
        variable_2 : total_output_net_capacitance;
        index_1 ("0.01, 0.1, 1.5");
        index_2 ("0.0005, 0.002, 0.01, 0.05");
    }

    cell ("case_inv") {
        area : 3.75;
        pin ("A") {
            direction : input;
            capacitance : 0.0023;
        }
        pin ("Y") {
            direction : output;
            function : "!A";
            max_capacitance : 0.05;
            timing () {
                related_pin : "A";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_rise ("delay_case_inv_A_Y") {
                    values ("0.021, 0.035, 0.090, 0.36", \
                            "0.040, 0.055, 0.115, 0.39", \
                            "0.210, 0.260, 0.340, 0.64");
                }
                rise_transition ("delay_case_inv_A_Y") {
                    values ("0.012, 0.031, 0.140, 0.71", \
                            "0.030, 0.045, 0.150, 0.72", \
                            "0.160, 0.170, 0.240, 0.73");
                }
                cell_fall ("delay_case_inv_A_Y") {
                    values ("0.011, 0.020, 0.050, 0.19", \
                            "0.025, 0.038, 0.072, 0.22", \
                            "0.070, 0.095, 0.150, 0.31");
                }
                fall_transition ("delay_case_inv_A_Y") {
                    values ("0.006, 0.015, 0.060, 0.29", \
                            "0.020, 0.026, 0.068, 0.30", \
                            "0.090, 0.098, 0.120, 0.33");
                }
            }
        }
    }
}
