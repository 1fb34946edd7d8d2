/* Test case: the kit stand-in holds clkbufkapwr_2 but not clkbufkapwr_4. */
library ("kit") {
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    capacitive_load_unit (1.0000000000, "pf");
    nom_voltage : 1.8000000000;
    nom_temperature : 25.000000000;
    voltage_map ("KAPWR", 1.8000000000);
    voltage_map ("VGND", 0.0000000000);
    define (switching_power_split_model, library, string);
    input_threshold_pct_fall : 50.000000000;
    input_threshold_pct_rise : 50.000000000;
    output_threshold_pct_fall : 50.000000000;
    output_threshold_pct_rise : 50.000000000;
    slew_derate_from_library : 1.0000000000;
    slew_lower_threshold_pct_fall : 20.000000000;
    slew_lower_threshold_pct_rise : 20.000000000;
    slew_upper_threshold_pct_fall : 80.000000000;
    slew_upper_threshold_pct_rise : 80.000000000;
    switching_power_split_model : "true";
    power_lut_template ("power_outputs_1") {
        variable_1 : "input_transition_time";
        variable_2 : "total_output_net_capacitance";
        index_1 ("1, 2, 3");
        index_2 ("1, 2, 3");
    }
    lu_table_template ("del_1_7_7") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("1, 2, 3");
        index_2 ("1, 2, 3");
    }
    cell ("sky130_fd_sc_hd__lpflow_clkbufkapwr_2") {
        always_on : "true";
        area : 7.5072000000;
        pin ("A") {
            direction : "input";
        }
        pin ("X") {
            direction : "output";
            function : "(A)";
            internal_power () {
                fall_power ("power_outputs_1") {
                    index_1 ("0.02, 0.1, 0.5");
                    index_2 ("0.001, 0.01, 0.1");
                    values ("0.0234, 0.0088, -0.1370", "0.0238, 0.0092, -0.1365", "0.0250, 0.0100, -0.1350");
                }
                related_pin : "A";
                rise_power ("power_outputs_1") {
                    index_1 ("0.02, 0.1, 0.5");
                    index_2 ("0.001, 0.01, 0.1");
                    values ("0.0216, 0.0362, 0.1820", "0.0220, 0.0366, 0.1830", "0.0240, 0.0380, 0.1850");
                }
            }
            related_ground_pin : "VGND";
            related_power_pin : "KAPWR";
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1 ("0.02, 0.1, 0.5");
                    index_2 ("0.001, 0.01, 0.1");
                    values ("0.110, 0.125, 0.260", "0.150, 0.170, 0.300", "0.380, 0.400, 0.550");
                }
                cell_rise ("del_1_7_7") {
                    index_1 ("0.02, 0.1, 0.5");
                    index_2 ("0.001, 0.01, 0.1");
                    values ("0.100, 0.120, 0.300", "0.140, 0.200, 0.380", "0.400, 0.450, 0.700");
                }
                related_pin : "A";
                timing_sense : "positive_unate";
                timing_type : "combinational";
            }
        }
    }
}
