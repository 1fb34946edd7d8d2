# Test case: appended to a generated plan, three logic rows, which leave the switch row MX
set logic_rows 3
