header_x4 switch bench

* feed the switches
VKAPWR KAPWR 0 {vdd}
VON SLEEP_ON 0 0
VOFF SLEEP_OFF 0 {vdd}

* load the on switch with the rated 0.3 mA
XON KAPWR SLEEP_ON 0 VPWR_ON ogee__header_x4
ILOAD VPWR_ON 0 0.3m

* hold the off switch's VPWR at 0 V
XOFF KAPWR SLEEP_OFF 0 VPWR_OFF ogee__header_x4
VHOLD VPWR_OFF 0 0

.control
set num_threads=1
op

* report drop and off current
let drop_frac = (v(KAPWR) - v(VPWR_ON)) / v(KAPWR)
let off_current_a = i(VHOLD)
let on_off = 0.3e-3 / off_current_a
print drop_frac off_current_a on_off
.endc
.end
