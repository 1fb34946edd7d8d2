/* Test case: pin HI of ogee__tiehi drives 1 and has no power_down_function. */
library ("ogee_small") {
    time_unit : "1ns";
    capacitive_load_unit (1.0000000000, "pf");
    voltage_map ("VGND", 0.0000000000);
    voltage_map ("VNB", 0.0000000000);
    voltage_map ("VPB", 1.8000000000);
    voltage_map ("VPWR", 1.8000000000);

    cell ("ogee__tiehi") {
        area : 5.6304000000;
        cell_leakage_power : 0.0000180000;
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            voltage_name : "VGND";
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            voltage_name : "VPWR";
        }
        pin ("HI") {
            direction : "output";
            function : "1";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
    }
}
