hinpulse whole circuit: self-calibration from reset, then BPSK bits
.include $ROOT/spice/antenna.spice
.include $ROOT/spice/hinpulse_tx.spice
.include $ROOT/spice/hinpulse.spice

* supplies and bias current
vavdd AVDD 0 {vdd}
vdvdd DVDD 0 {dvdd}
ibias AVDD IBIAS 5u
cibias IBIAS 0 1p

* 16 MHz reference and reset, from a DVDD driver of about 1 kohm
vref ref_s 0 pulse(0 {dvdd} 100n 100p 100p 31.15n 62.5n)
rref ref_s REFCLK 1k
vrst rst_s 0 pwl(0 0 300n 0 300.1n {dvdd})
rrst rst_s RST_N 1k

* bits: two before calibration ends (must be blocked), then +, -, +, -
vdin din_s 0 pwl(0 0
+ 2u 0 2.0001u {dvdd} 2.0025u {dvdd} 2.0026u 0
+ 6u 0 6.0001u {dvdd} 6.0025u {dvdd} 6.0026u 0
+ 14.5u 0 14.5001u {dvdd} 14.5025u {dvdd} 14.5026u 0
+ 14.55u 0 14.5501u {dvdd} 14.5525u {dvdd} 14.5526u 0
+ 14.6u 0 14.6001u {dvdd} 14.6025u {dvdd} 14.6026u 0
+ 14.65u 0 14.6501u {dvdd} 14.6525u {dvdd} 14.6526u 0)
rdin din_s DIN 1k
vpol pol_s 0 pwl(0 0 100n 0 100.1n {dvdd} 14.52u {dvdd} 14.5201u 0 14.57u 0 14.5701u {dvdd}
+ 14.62u {dvdd} 14.6201u 0)
rpol pol_s POL 1k
vg2 GAIN2 0 {dvdd}
vg1 GAIN1 0 {dvdd}
vg0 GAIN0 0 {dvdd}

xdut AVDD DVDD 0 IBIAS REFCLK RST_N DIN POL GAIN2 GAIN1 GAIN0 CAL_DONE
+ BAND3 BAND2 BAND1 BAND0 CODE4 CODE3 CODE2 CODE1 CODE0 ANTP ANTN hinpulse
xant ANTP ANTN antenna ca=4.5p la=6n

* starting values for the bias lines, without which the operating point at ff_cold does not
* converge; more of them (VTUNE, well, drains) stop it converging at ss_hot. With the wider
* pre-drop and clamps of osc_core the operating point at tt failed as well (gmin and source
* stepping, then the transient fallback); 1 Gohm shunts on every node let it converge at all
* four corners, as in the dac bench
.nodeset v(IBIAS)=0.8 v(xdut.xtx.vbn_osc)=0.8 v(xdut.xtx.vbn_drv)=0.8 v(xdut.xtx.vbn_dly)=0.8
+ v(xdut.xtx.vbn_lim)=0.8

.control
set num_threads=1
option method=gear reltol=1e-3 rshunt=1e9
save v(xant.a) v(xant.b) v(CAL_DONE) v(BAND3) v(BAND2) v(BAND1) v(BAND0) v(CODE4) v(CODE3) v(CODE2) v(CODE1) v(CODE0)
tran 20p 14.7u 0 200p
rusage time
let iant = (v(xant.a)-v(xant.b))/10
meas tran cal_time_us when v(CAL_DONE)=0.6 rise=1
meas tran b3 find v(BAND3) at=14.4u
meas tran b2 find v(BAND2) at=14.4u
meas tran b1 find v(BAND1) at=14.4u
meas tran b0 find v(BAND0) at=14.4u
meas tran c4 find v(CODE4) at=14.4u
meas tran c3 find v(CODE3) at=14.4u
meas tran c2 find v(CODE2) at=14.4u
meas tran c1 find v(CODE1) at=14.4u
meas tran c0 find v(CODE0) at=14.4u
let band = (b3 gt 0.6)*8 + (b2 gt 0.6)*4 + (b1 gt 0.6)*2 + (b0 gt 0.6)
let code = (c4 gt 0.6)*16 + (c3 gt 0.6)*8 + (c2 gt 0.6)*4 + (c1 gt 0.6)*2 + (c0 gt 0.6)
echo "band = $&band"
echo "code = $&code"
let cal_us = cal_time_us*1e6
echo "cal_time_us = $&cal_us"
wrdata antenna.txt iant
.endc
.end
