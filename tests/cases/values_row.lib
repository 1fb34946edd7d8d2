/* Test case: values row 1 has two numbers where the index has three points. */
library ("garbled") {
    time_unit : "1ns";
    capacitive_load_unit (1, "pf");
    cell ("ogee__inv_1") {
        pin ("A") {
            direction : "input";
        }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
            timing () {
                related_pin : "A";
                cell_rise ("del_1_3_3") {
                    index_1("0.01, 0.05, 0.28");
                    index_2("0.0005, 0.0036, 0.0254");
                    values("0.027, 0.045, 0.172", \
                        "0.032, 0.060", \
                        "0.123, 0.140, 0.267");
                }
            }
        }
    }
}
