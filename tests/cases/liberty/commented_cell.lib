/* ----------------------------------------------------------------------------
 * commented_cell.lib
 * Commented-out cells ahead of the real cell group
 * ------------------------------------------------------------------------- */

/* cell ("case_inv") { area : 9.0; } */

library ("case_commented") {
    delay_model                   : "table_lookup";
    time_unit                     : "1ns";
    voltage_unit                  : "1V";
    leakage_power_unit            : "1nW";
    current_unit                  : "1mA";
    pulling_resistance_unit       : "1kohm";
    capacitive_load_unit (1.0, "pf");
    default_max_transition        : 1.5;
    input_threshold_pct_fall      : 50.0;
    input_threshold_pct_rise      : 50.0;
    output_threshold_pct_fall     : 50.0;
    output_threshold_pct_rise     : 50.0;
    slew_derate_from_library      : 1.0;
    slew_lower_threshold_pct_fall : 20.0;
    slew_lower_threshold_pct_rise : 20.0;
    slew_upper_threshold_pct_fall : 80.0;
    slew_upper_threshold_pct_rise : 80.0;

    // cell ("case_inv") { area : 8.0; }
    /*
    cell ("case_inv") {
        area : 7.0;
        pin ("B") {
            direction : "input";
        }
    }
    */
    comment : "cell (case_inv) { area : 6.0; }";

    nom_temperature               : 25.0;
    nom_voltage                   : 1.8;

    cell ("case_inv") {
        area : 3.75;
        pin ("A") {
            direction : "input";
        }
        pin ("Y") {
            direction : "output";
            function  : "(!A)";
        }
    }

    /* cell ("case_inv") { area : 5.0; } */
}
