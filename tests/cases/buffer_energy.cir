* aobuf_4 energy from its supplies over each output edge, at one table point
.lib {models} tt
.include {netlist}
.temp {temp}
{options}

xbuf a kapwr 0 vpwr x ogee__aobuf_4
vkapwr kapwr 0 {vdd}
vvpwr vpwr 0 {vdd}
va a 0 pwl(0 0 {rise_start}n 0 {rise_end}n {vdd} {fall_start}n {vdd} {fall_end}n 0)
cload x 0 {load}p

.control
set num_threads=1
tran {step}p {stop}n 0 {step}p
meas tran q_rise integ i(vkapwr) from={rise_start}n to={fall_start}n
meas tran q_fall integ i(vkapwr) from={fall_start}n to={stop}n
meas tran x_high find v(x) at={fall_start}n
meas tran x_low find v(x) at={stop}n
echo figure q_rise $&q_rise
echo figure q_fall $&q_fall
echo figure x_high $&x_high
echo figure x_low $&x_low
.endc
.end
