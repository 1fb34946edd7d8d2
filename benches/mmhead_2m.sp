mmhead_2m switch bench

* feed the switch with both mode devices off
VKAPWR KAPWR 0 {vdd}
VSLEEP SLEEP 0 0
VMODE0 MODE0B 0 {vdd}
VMODE1 MODE1B 0 {vdd}

* load the main switch with the rated 0.3 mA
XDUT KAPWR MODE0B MODE1B SLEEP 0 VPWR ogee__mmhead_2m
ILOAD VPWR 0 0.3m

.control
set num_threads=1
op

* report the drop
let drop_frac = (v(KAPWR) - v(VPWR)) / v(KAPWR)
print drop_frac
.endc
.end
