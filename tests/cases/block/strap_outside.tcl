# Test case: appended to the committed block's plan, a KAPWR strap centred 0.7 um from the core's left edge, so its 1.6 um reaches 0.1 um past it
set kapwr_strap_x {0.7}
