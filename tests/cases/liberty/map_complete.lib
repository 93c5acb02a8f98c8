/* ----------------------------------------------------------------------------
 * map_complete.lib
 * Inverter, buffer and 2-input NAND for mapping tests
 * ------------------------------------------------------------------------- */

library ("map_complete") {
    delay_model             : "table_lookup";
    time_unit               : "1ns";
    voltage_unit            : "1V";
    current_unit            : "1mA";
    pulling_resistance_unit : "1kohm";
    leakage_power_unit      : "1nW";
    capacitive_load_unit (1, pf);

    cell ("map_inv") {
        area : 2.0;
        pin ("A") {
            direction   : "input";
            capacitance : 0.002;
        }
        pin ("Y") {
            direction : "output";
            function  : "!A";
        }
    }

    cell ("map_buf") {
        area : 3.0;
        pin ("A") {
            direction   : "input";
            capacitance : 0.002;
        }
        pin ("X") {
            direction : "output";
            function  : "A";
        }
    }

    cell ("map_nand2") {
        area : 3.0;
        pin ("A") {
            direction   : "input";
            capacitance : 0.002;
        }
        pin ("B") {
            direction   : "input";
            capacitance : 0.002;
        }
        pin ("Y") {
            direction : "output";
            function  : "!(A&B)";
        }
    }
}
