* inv_1 delay and transition at one table point
.lib {models} tt
.include {netlist}
.temp {temp}
{options}

xinv a 0 0 vdd vdd y ogee__inv_1
vvdd vdd 0 {vdd}
va a 0 pwl(0 0 {rise_start}n 0 {rise_end}n {vdd} {fall_start}n {vdd} {fall_end}n 0)
cload y 0 {load}p

.control
set num_threads=1
tran {step}p {stop}n 0 {step}p
meas tran cell_fall trig v(a) val={half} rise=1 targ v(y) val={half} fall=1
meas tran cell_rise trig v(a) val={half} fall=1 targ v(y) val={half} rise=1
meas tran fall_transition trig v(y) val={high} fall=1 targ v(y) val={low} fall=1
meas tran rise_transition trig v(y) val={low} rise=1 targ v(y) val={high} rise=1
echo figure cell_fall $&cell_fall
echo figure cell_rise $&cell_rise
echo figure fall_transition $&fall_transition
echo figure rise_transition $&rise_transition
.endc
.end
