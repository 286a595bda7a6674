hinpulse whole circuit: self-calibration from reset, then BPSK bits
.include $ROOT/spice/antenna.spice
.include $ROOT/spice/hinpulse_tx.spice
.include $ROOT/spice/hinpulse.spice

* supplies ramped up from zero, and the bias current
vavdd AVDD 0 pwl(0 0 100n {vdd})
vdvdd DVDD 0 pwl(0 0 100n {dvdd})
ibias AVDD IBIAS 5u
cibias IBIAS 0 1p

* 16 MHz reference and reset, from a DVDD driver of about 1 kohm
vref ref_s 0 pulse(0 {dvdd} 100n 100p 100p 31.15n 62.5n)
rref ref_s REFCLK 1k
* RST_N is released 15 us after power-up, once the held bias lines have charged
vrst rst_s 0 pwl(0 0 15u 0 15.0001u {dvdd})
rrst rst_s RST_N 1k

* bits: two while calibration runs (must be blocked), then four at 1 MHz (+, -, +, -)
* and a pair 100 ns apart (+, +); system_post.tcl holds the same start times
vdin din_s 0 pwl(0 0
+ 17u 0 17.0001u {dvdd} 17.0025u {dvdd} 17.0026u 0
+ 21u 0 21.0001u {dvdd} 21.0025u {dvdd} 21.0026u 0
+ 24.7u 0 24.7001u {dvdd} 24.7025u {dvdd} 24.7026u 0
+ 25.7u 0 25.7001u {dvdd} 25.7025u {dvdd} 25.7026u 0
+ 26.7u 0 26.7001u {dvdd} 26.7025u {dvdd} 26.7026u 0
+ 27.7u 0 27.7001u {dvdd} 27.7025u {dvdd} 27.7026u 0
+ 28.7u 0 28.7001u {dvdd} 28.7025u {dvdd} 28.7026u 0
+ 28.8u 0 28.8001u {dvdd} 28.8025u {dvdd} 28.8026u 0)
rdin din_s DIN 1k
vpol pol_s 0 pwl(0 0 100n 0 100.1n {dvdd} 25.2u {dvdd} 25.2001u 0 26.2u 0 26.2001u {dvdd}
+ 27.2u {dvdd} 27.2001u 0 28.2u 0 28.2001u {dvdd})
rpol pol_s POL 1k
vg2 GAIN2 0 {dvdd}
vg1 GAIN1 0 {dvdd}
vg0 GAIN0 0 {dvdd}

xdut AVDD DVDD 0 IBIAS REFCLK RST_N DIN POL GAIN2 GAIN1 GAIN0 CAL_DONE
+ BAND3 BAND2 BAND1 BAND0 CODE4 CODE3 CODE2 CODE1 CODE0 ANTP ANTN hinpulse
xant ANTP ANTN antenna ca=4.5p la=6n

* The bench powers the macro up from zero (uic), as the macro starts; an operating point
* with the controller's bridges converged at reltol 1e-3 only, and only tt was tried (system notes).

.control
set num_threads=1
* trapezoidal at reltol 1e-3, since 2e-3 ran a free window 0.39 % slow at ss_hot (system
* notes); the bridges force trtol to 1, and the 4 ns step acts only on the idle stretches.
* xmu 0.49 damps the trapezoidal rule slightly: undamped, the power-up stopped on a
* timestep too small at node ibias at some corners (system notes)
option method=trap reltol=1e-3 xmu=0.49 rshunt=1e12 klu
save v(xant.a) v(xant.b) v(xdut.xtx.vbn_osc) v(CAL_DONE) v(BAND3) v(BAND2) v(BAND1) v(BAND0) v(CODE4) v(CODE3) v(CODE2) v(CODE1) v(CODE0)
tran 20p 28.85u 0 4n uic
rusage everything
let points = length(time)
echo "time_points = $&points"
let iant = (v(xant.a)-v(xant.b))/10
meas tran vbn_reset find v(xdut.xtx.vbn_osc) at=15u
meas tran vbn_done find v(xdut.xtx.vbn_osc) at=24.6u
let settle_mv = 1000 * abs(vbn_done - vbn_reset)
echo "vbn_osc_drift_mv = $&settle_mv"
meas tran cal_done_s when v(CAL_DONE)=0.6 rise=1
meas tran b3 find v(BAND3) at=24.6u
meas tran b2 find v(BAND2) at=24.6u
meas tran b1 find v(BAND1) at=24.6u
meas tran b0 find v(BAND0) at=24.6u
meas tran c4 find v(CODE4) at=24.6u
meas tran c3 find v(CODE3) at=24.6u
meas tran c2 find v(CODE2) at=24.6u
meas tran c1 find v(CODE1) at=24.6u
meas tran c0 find v(CODE0) at=24.6u
let band = (b3 gt 0.6)*8 + (b2 gt 0.6)*4 + (b1 gt 0.6)*2 + (b0 gt 0.6)
let code = (c4 gt 0.6)*16 + (c3 gt 0.6)*8 + (c2 gt 0.6)*4 + (c1 gt 0.6)*2 + (c0 gt 0.6)
echo "band = $&band"
echo "code = $&code"
let cal_us = cal_done_s*1e6
echo "cal_time_us = $&cal_us"
wrdata antenna.txt iant
.endc
.end
