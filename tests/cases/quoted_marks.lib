/* Test case: punctuation inside quoted strings is text, not syntax. */
library ("marks") {
    marks (")", ",", "{", "}", ";");
    note : "}";
    cell (")") {
        area : 1.0;
    }
}
