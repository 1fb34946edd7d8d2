# Test case: appended to the committed block's plan, the strap of strap_outside.tcl moved one strap pitch (20.24 um) left, into a gap inside the core
set kapwr_strap_x {120.74}
