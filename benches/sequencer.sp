sequencer strobe timing, blocking and idle current

vavdd avdd 0 {vdd}

* delay bias from the bias block on its own supply, its hold strobes on the sequencer's outputs
vbsup bsup 0 {vdd}
ibias bsup ibias 5u
xbias ibias osc_en drv_en vbn_osc vbn_drv vbn vbn_lim bsup 0 bias

* idle states, since the operating point does not converge at ss 0 C without them
.nodeset v(ibias)=0.9 v(vbn)=0.7 v(load)={vdd} v(osc_en)=0 v(hold)=0 v(drv_en)=0 v(cnt_en)=0 v(eq)=0

* inputs at avdd level from level_up outputs, 80 ps edges
vdin din_s 0 pwl(0 0 5n 0 5.08n {vdd} 7.5n {vdd} 7.58n 0
+ 21n 0 21.08n {vdd} 23.5n {vdd} 23.58n 0
+ 31n 0 31.08n {vdd} 33.5n {vdd} 33.58n 0)
vpol pol_s 0 pwl(0 0 20n 0 20.08n {vdd} 30n {vdd} 30.08n 0)
vtx tx_s 0 pwl(0 0 15n 0 15.08n {vdd} 40n {vdd} 40.08n 0)
vcal cal_s 0 pwl(0 0 45n 0 45.08n {vdd} 295n {vdd} 295.08n 0)
rdin din_s din 1k
rpol pol_s pol 1k
rtx tx_s tx_en 1k
rcal cal_s cal 1k

xdut din pol cal tx_en vbn osc_en hold eq inj_p inj_n well_hold drv_en load cnt_en avdd 0 sequencer

* loads of osc_core, driver and limiter
cosc osc_en 0 200f
ceq eq 0 25f
chold hold 0 80f
cwell well_hold 0 10f
cdrv drv_en 0 150f
cinjp inj_p 0 50f
cinjn inj_n 0 50f
cload load 0 100f
ccnt cnt_en 0 10f



.control
set num_threads=1
option rshunt=1e12
save v(avdd) v(din) v(cal) v(osc_en) v(hold) v(eq) v(inj_p) v(inj_n) v(well_hold) v(drv_en) v(load) v(cnt_en) i(vavdd)
tran 5p 330n
let half = v(avdd)[0] / 2

* timing of the two bits, positive then negative
meas tran din_w1 trig v(din) val=$&half rise=2 targ v(din) val=$&half fall=2
meas tran osc_w1 trig v(osc_en) val=$&half rise=1 targ v(osc_en) val=$&half fall=1
meas tran din_w2 trig v(din) val=$&half rise=3 targ v(din) val=$&half fall=3
meas tran osc_w2 trig v(osc_en) val=$&half rise=2 targ v(osc_en) val=$&half fall=2
meas tran setup1 trig v(din) val=$&half rise=2 targ v(osc_en) val=$&half rise=1
meas tran setup2 trig v(din) val=$&half rise=3 targ v(osc_en) val=$&half rise=2
meas tran hold1 trig v(osc_en) val=$&half fall=1 targ v(hold) val=$&half fall=1
meas tran hold2 trig v(osc_en) val=$&half fall=2 targ v(hold) val=$&half fall=2
meas tran well1 trig v(osc_en) val=$&half fall=1 targ v(well_hold) val=$&half fall=1
meas tran drv1 trig v(osc_en) val=$&half fall=1 targ v(drv_en) val=$&half fall=1
meas tran eq1 trig v(osc_en) val=$&half rise=1 targ v(eq) val=$&half rise=1
meas tran inj1 trig v(inj_p) val=$&half rise=1 targ v(inj_p) val=$&half fall=1
meas tran inj2 trig v(inj_n) val=$&half rise=1 targ v(inj_n) val=$&half fall=1

* calibration window
meas tran cal_w trig v(cal) val=$&half rise=1 targ v(cal) val=$&half fall=1
meas tran cnt_w trig v(cnt_en) val=$&half rise=1 targ v(cnt_en) val=$&half fall=1
meas tran cnt_delay trig v(cal) val=$&half rise=1 targ v(cnt_en) val=$&half rise=1
meas tran setup3 trig v(cal) val=$&half rise=1 targ v(osc_en) val=$&half rise=3
meas tran cnt_fall when v(cnt_en)=$&half fall=1
meas tran osc_fall when v(osc_en)=$&half fall=3

* a bit with tx_en low must move no strobe
meas tran m1 max v(osc_en) from=4n to=14n
meas tran m2 max v(hold) from=4n to=14n
meas tran m3 max v(eq) from=4n to=14n
meas tran m4 max v(inj_p) from=4n to=14n
meas tran m5 max v(inj_n) from=4n to=14n
meas tran m6 max v(well_hold) from=4n to=14n
meas tran m7 max v(drv_en) from=4n to=14n
meas tran m8 max v(cnt_en) from=4n to=14n
meas tran m9 min v(load) from=4n to=14n

* idle current, tx_en high and low
meas tran i_tx avg i(vavdd) from=17n to=20n
meas tran i_off avg i(vavdd) from=315n to=330n

let width_err_ns = abs(osc_w1 - din_w1) * 1e9
print width_err_ns
let width_err_ns = abs(osc_w2 - din_w2) * 1e9
print width_err_ns
let setup_ns = setup1 * 1e9
print setup_ns
let setup_ns = setup2 * 1e9
print setup_ns
let setup_ns = setup3 * 1e9
print setup_ns
let hold_ns = hold1 * 1e9
print hold_ns
let hold_ns = hold2 * 1e9
print hold_ns
let hold_ns = well1 * 1e9
print hold_ns
let hold_ns = drv1 * 1e9
print hold_ns
let eq_skew_ns = abs(eq1) * 1e9
print eq_skew_ns
let inj_ns = inj1 * 1e9
print inj_ns
let inj_ns = inj2 * 1e9
print inj_ns
let cnt_width_err_ns = abs(cnt_w - cal_w) * 1e9
let cnt_delay_ns = cnt_delay * 1e9
let cnt_margin_ns = (osc_fall - cnt_fall) * 1e9
print cnt_width_err_ns cnt_delay_ns cnt_margin_ns
let peak = m1
if m2 > peak
  let peak = m2
end
if m3 > peak
  let peak = m3
end
if m4 > peak
  let peak = m4
end
if m5 > peak
  let peak = m5
end
if m6 > peak
  let peak = m6
end
if m7 > peak
  let peak = m7
end
if m8 > peak
  let peak = m8
end
let blocked = 0
if peak > half
  let blocked = 1
end
if m9 < half
  let blocked = 1
end
print blocked
let idle_na = (abs(i_tx) + abs(i_off) + abs(abs(i_tx) - abs(i_off))) / 2 * 1e9
print idle_na
.endc
.end
