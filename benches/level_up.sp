level_up delay, skew and idle current

* supplies
vavdd avdd 0 {vdd}
vdvdd dvdd 0 {dvdd}

* input at dvdd level, 80 ps edges behind 200 ohm
va src 0 pwl(0 0 2n 0 2.08n {dvdd} 7n {dvdd} 7.08n 0 20n 0 20.08n {dvdd})
ra src a 200

xdut a y y_n dvdd avdd 0 level_up

* next stage: the sequencer's din input, biased from the bias block on supplies of their own
vssup ssup 0 {vdd}
ibias ssup ibias 5u
xbias ibias osc_en drv_en vbn_osc vbn_drv vbn_dly vbn_lim ssup 0 bias
xseq y pol cal tx_en vbn_dly osc_en hold eq inj_p inj_n well_hold drv_en load cnt_en ssup 0 sequencer
.nodeset v(ibias)=0.9 v(vbn_dly)=0.7 v(load)={vdd} v(osc_en)=0 v(hold)=0 v(drv_en)=0 v(cnt_en)=0 v(eq)=0

* the other sequencer inputs at avdd level, tx_en high so the bit passes
vtx tx_s 0 pwl(0 0 1n 0 1.08n {vdd})
rtx tx_s tx_en 1k
rpol pol 0 1k
rcal cal 0 1k

* wire loads, and the strobes' loads in osc_core, driver and limiter
xw_y y 0 cparasitic c=15f
xw_yn y_n 0 cparasitic c=5f
xl_osc osc_en 0 cparasitic c=200f
xl_eq eq 0 cparasitic c=25f
xl_hold hold 0 cparasitic c=80f
xl_well well_hold 0 cparasitic c=10f
xl_drv drv_en 0 cparasitic c=150f
xl_injp inj_p 0 cparasitic c=50f
xl_injn inj_n 0 cparasitic c=50f
xl_load load 0 cparasitic c=100f
xl_cnt cnt_en 0 cparasitic c=10f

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
