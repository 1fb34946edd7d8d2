# Test case: appended to the committed block's plan, a KAPWR strap inside the core but on the first VPWR strap, centred 5.0 um from the core's left edge
set kapwr_strap_x {5.0}
