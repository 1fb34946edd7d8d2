* header_x4 leakage at DC, off and on
.lib {models} {corner}
.include {netlist}
.temp {temp}
{options}

* off: SLEEP high, switched rail held at ground
xoff kapwr_off sleep_off 0 vpwr_off ogee__header_x4
vkapwr_off kapwr_off 0 {vdd}
vsleep_off sleep_off 0 {vdd}
vvpwr_off vpwr_off 0 0

* on: SLEEP low, switched rail left open
xon kapwr_on sleep_on 0 vpwr_on ogee__header_x4
vkapwr_on kapwr_on 0 {vdd}
vsleep_on sleep_on 0 0

.control
set num_threads=1
op
let off_current = -i(vkapwr_off)
let on_current = -i(vkapwr_on)
echo figure off_current $&off_current
echo figure on_current $&on_current
.endc
.end
