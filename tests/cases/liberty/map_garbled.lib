/* ----------------------------------------------------------------------------
 * map_garbled.lib
 * Truncated library with unbalanced groups
 * ------------------------------------------------------------------------- */

library ("map_garbled") {
    time_unit    : "1ns";
    voltage_unit : "1V";

    cell ("map_inv") {
        area : 2.0;
        pin ("A") {
            direction : "input";
        pin ("Y") {
            direction : "output";
            function  : "!A";
