hinpulse tune_dac: VTUNE at every code, string current, settling at the varactor well

.param c4=0 c3=0 c2=0 c1=0 c0=0 step=0

* supplies and bias
vavdd avdd 0 {vdd}
vbsup bsup 0 {vdd}
ibias bsup ibias 5u
xbias ibias osc_en drv_en vbn_osc vbn_drv vbn_dly vbn_lim bsup 0 bias

* tune code at AVDD level, 1 kohm each; in the step run the code goes from 0
* to 31 at 100 ns with 80 ps edges
vc4 c4_s 0 pwl(0 {c4 * vdd} 100n {c4 * vdd} 100.08n {max(c4, step) * vdd})
vc3 c3_s 0 pwl(0 {c3 * vdd} 100n {c3 * vdd} 100.08n {max(c3, step) * vdd})
vc2 c2_s 0 pwl(0 {c2 * vdd} 100n {c2 * vdd} 100.08n {max(c2, step) * vdd})
vc1 c1_s 0 pwl(0 {c1 * vdd} 100n {c1 * vdd} 100.08n {max(c1, step) * vdd})
vc0 c0_s 0 pwl(0 {c0 * vdd} 100n {c0 * vdd} 100.08n {max(c0, step) * vdd})
vc4n c4n_s 0 pwl(0 {(1 - c4) * vdd} 100n {(1 - c4) * vdd} 100.08n {(1 - max(c4, step)) * vdd})
vc3n c3n_s 0 pwl(0 {(1 - c3) * vdd} 100n {(1 - c3) * vdd} 100.08n {(1 - max(c3, step)) * vdd})
vc2n c2n_s 0 pwl(0 {(1 - c2) * vdd} 100n {(1 - c2) * vdd} 100.08n {(1 - max(c2, step)) * vdd})
vc1n c1n_s 0 pwl(0 {(1 - c1) * vdd} 100n {(1 - c1) * vdd} 100.08n {(1 - max(c1, step)) * vdd})
vc0n c0n_s 0 pwl(0 {(1 - c0) * vdd} 100n {(1 - c0) * vdd} 100.08n {(1 - max(c0, step)) * vdd})
rc4 c4_s code4 1k
rc3 c3_s code3 1k
rc2 c2_s code2 1k
rc1 c1_s code1 1k
rc0 c0_s code0 1k
rc4n c4n_s code4_n 1k
rc3n c3n_s code3_n 1k
rc2n c2n_s code2_n 1k
rc1n c1n_s code1_n 1k
rc0n c0n_s code0_n 1k
xdac code4 code3 code2 code1 code0 code4_n code3_n code2_n code1_n code0_n vtune avdd 0 tune_dac
cw_vtune vtune 0 10f

* the load: osc_core idle, well switch closed, so VTUNE charges the varactor
* well through the bias resistor as in a settling wait
vhold hold 0 0
vwell well_hold 0 0
vinjp inj_p 0 0
vinjn inj_n 0 0
vosc osc_en 0 0
vdrv drv_en 0 0
veq eq 0 0
vband band3 0 0
xosc osc_en hold eq inj_p inj_n well_hold band3 band3 band3 band3 vtune vbn_osc outp outn bsup 0 osc_core

* starting values for the bias lines and the idle core, without which the
* operating point does not converge at ss_cold when the string draws more
* current than drawn (the bias and output values of the osc bench)
.nodeset v(ibias)=0.8 v(vbn_osc)=0.8 v(vbn_drv)=0.8 v(vbn_dly)=0.8 v(vbn_lim)=0.8 v(outp)={vdd} v(outn)={vdd}

* on an .option line, since reset drops options set inside the control block
.option method=gear reltol=1e-4 rshunt=1e12

.control
set num_threads=1
save v(vtune) v(xosc.w) i(vavdd)

* static transfer: 32 codes
let codes = vector(32)
let levels = vector(32)
let currents = vector(32)
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  let k = $code
  let b4 = floor(k / 16)
  let b3 = floor(k / 8) - 2 * floor(k / 16)
  let b2 = floor(k / 4) - 2 * floor(k / 8)
  let b1 = floor(k / 2) - 2 * floor(k / 4)
  let b0 = k - 2 * floor(k / 2)
  alterparam c4 = $&b4
  alterparam c3 = $&b3
  alterparam c2 = $&b2
  alterparam c1 = $&b1
  alterparam c0 = $&b0
  alterparam step = 0
  reset
  op
  set level = "$&v(vtune)"
  set current = "$&i(vavdd)"
  setplot const
  let levels[$code] = $level
  let currents[$code] = -$current
end
setplot const
let steps = levels[1,31] - levels[0,30]
let min_step_mv = vecmin(steps) * 1e3
let max_step_mv = vecmax(steps) * 1e3
let vtune0_v = levels[0]
let vtune31_v = levels[31]
let window_v = vtune31_v - vtune0_v
let string_ua = vecmax(currents) * 1e6
print min_step_mv max_step_mv vtune0_v vtune31_v window_v string_ua
set half_step = "$&max_step_mv"

* settling at the well: code 0 to 31 at 100 ns, within half a step after the wait
alterparam c4 = 0
alterparam c3 = 0
alterparam c2 = 0
alterparam c1 = 0
alterparam c0 = 0
alterparam step = 1
reset
tran 1n 1.3u
meas tran well_final find v(xosc.w) at=1.29u
let band_low = well_final - $half_step / 2e3
meas tran t_in when v(xosc.w)=$&band_low rise=last
let settle_ns = (t_in - 100e-9) * 1e9
print settle_ns
.endc
.end
