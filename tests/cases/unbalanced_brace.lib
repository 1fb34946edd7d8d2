/* Test case: the group of pin A is never closed. */
library ("garbled") {
    time_unit : "1ns";
    cell ("ogee__inv_1") {
        pin ("A") {
            direction : "input";
        pin ("Y") {
            direction : "output";
            function : "(!A)";
        }
    }
}
