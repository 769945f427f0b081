library ("no_semicolon") {
    time_unit : "1ns";
    voltage_unit : "1V"
    current_unit : "1mA";
}
