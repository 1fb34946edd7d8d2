# Test case: appended to a generated plan, two logic rows, which leave the switch row R0
set logic_rows 2
