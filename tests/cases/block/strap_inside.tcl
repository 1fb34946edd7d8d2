# Test case: appended to the committed block's plan, the strap of strap_outside.tcl moved 0.2 um right, so its left edge lies 0.1 um inside the core
set kapwr_strap_x {0.9}
