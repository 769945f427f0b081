library ("unclosed") {
    time_unit : "1ns";
    cell ("inverter") {
        area : 3.75;
        pin ("A") {
            direction : "input";
        }
}
