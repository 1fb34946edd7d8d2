/* Test case: a table that takes its indices from its template. */
library ("template") {
    time_unit : "1ns";
    lu_table_template ("del_1_3_2") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("0.01, 0.05, 0.28");
        index_2("0.0005, 0.0254");
    }
    cell ("ogee__inv_1") {
        pin ("Y") {
            direction : "output";
            timing () {
                related_pin : "A";
                cell_rise ("del_1_3_2") {
                    values("0.027, 0.172", "0.032, 0.188", "0.123, 0.267");
                }
                cell_fall ("del_1_3_2") {
                    index_2("0.0010, 0.0300");
                    values("0.019, 0.104", "0.022, 0.107", "0.087, 0.172");
                }
            }
        }
    }
}
