/* Test case: an attribute without its colon. */
library ("garbled") {
    time_unit : "1ns";
    cell ("ogee__inv_1") {
        pin ("A") {
            direction "input";
        }
    }
}
