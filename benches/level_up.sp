level_up delay, skew and idle current

* supplies
vavdd avdd 0 {vdd}
vdvdd dvdd 0 {dvdd}

* input at dvdd level, 80 ps edges behind 200 ohm
va src 0 pwl(0 0 2n 0 2.08n {dvdd} 7n {dvdd} 7.08n 0 20n 0 20.08n {dvdd})
ra src a 200

xdut a y y_n dvdd avdd 0 level_up

* sequencer inputs
cy y 0 20f
cyn y_n 0 10f

.control
set num_threads=1
save v(a) v(y) v(avdd) v(dvdd) i(vavdd) i(vdvdd)
tran 2p 40n
let half_a = v(avdd)[0] / 2
let half_d = v(dvdd)[0] / 2

meas tran t_rise trig v(a) val=$&half_d rise=1 targ v(y) val=$&half_a rise=1
meas tran t_fall trig v(a) val=$&half_d fall=1 targ v(y) val=$&half_a fall=1
let supply = -i(vavdd) - i(vdvdd)
meas tran i_low avg supply from=15n to=19.9n
meas tran i_high avg supply from=32n to=40n

let rise_ns = t_rise * 1e9
let fall_ns = t_fall * 1e9
let skew_ns = abs(rise_ns - fall_ns)
let idle_na = (abs(i_low) + abs(i_high) + abs(abs(i_low) - abs(i_high))) / 2 * 1e9
print rise_ns fall_ns skew_ns idle_na
.endc
.end
