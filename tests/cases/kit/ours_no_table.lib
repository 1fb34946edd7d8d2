/* Test case: ogee__aobuf_4 has no fall_power table. */
library ("ours") {
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    capacitive_load_unit (1, "pf");
    nom_voltage : 1.8;
    nom_temperature : 25;
    voltage_map ("KAPWR", 1.8);
    voltage_map ("VGND", 0);
    input_threshold_pct_rise : 50;
    output_threshold_pct_rise : 50;
    slew_lower_threshold_pct_rise : 20;
    slew_upper_threshold_pct_rise : 80;
    input_threshold_pct_fall : 50;
    output_threshold_pct_fall : 50;
    slew_lower_threshold_pct_fall : 20;
    slew_upper_threshold_pct_fall : 80;
    slew_derate_from_library : 1;
    define (switching_power_split_model, library, string);
    switching_power_split_model : "false";
    lu_table_template ("del_3x3") {
        variable_1 : input_net_transition;
        variable_2 : total_output_net_capacitance;
        index_1 ("1, 2, 3");
        index_2 ("1, 2, 3");
    }
    power_lut_template ("power_3x3") {
        variable_1 : input_transition_time;
        variable_2 : total_output_net_capacitance;
        index_1 ("1, 2, 3");
        index_2 ("1, 2, 3");
    }
    cell ("ogee__aobuf_4") {
        area : 4.14;
        pin ("A") {
            direction : "input";
        }
        pin ("X") {
            direction : "output";
            function : "(A)";
            related_power_pin : "KAPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "A";
                timing_sense : positive_unate;
                timing_type : combinational;
                cell_rise ("del_3x3") {
                    index_1 ("0.01, 0.0531329, 0.2");
                    index_2 ("0.002, 0.02, 0.08");
                    values ("0.090, 0.110, 0.200", "0.100, 0.120, 0.210", "0.150, 0.170, 0.260");
                }
                cell_fall ("del_3x3") {
                    index_1 ("0.01, 0.0531329, 0.2");
                    index_2 ("0.002, 0.02, 0.08");
                    values ("0.100, 0.115, 0.190", "0.110, 0.125, 0.200", "0.160, 0.175, 0.250");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("power_3x3") {
                    index_1 ("0.01, 0.0531329, 0.2");
                    index_2 ("0.002, 0.02, 0.08");
                    values ("0.0180, 0.0182, 0.0186", "0.0181, 0.0183, 0.0187", "0.0190, 0.0192, 0.0196");
                }
            }
        }
    }
}
