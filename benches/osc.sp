hinpulse osc_core: start, tail headroom, drain swing and well level from idle

.include $ROOT/spice/antenna.spice
* neighbours as schematics, where a configuration does not list them as cells
.include $ROOT/build/xschem/bias.spice
.include $ROOT/build/xschem/tune_dac.spice
.include $ROOT/build/xschem/driver.spice
.include $ROOT/build/xschem/limiter.spice

.param b3=0 b2=0 b1=0 b0=0 c4=1 c3=1 c2=1 c1=1 c0=1 pol=1

* supplies and bias
vavdd avdd 0 {vdd}
vbsup bsup 0 {vdd}
ibias bsup ibias 5u
xbias ibias vbn_osc vbn_drv vbn_dly vbn_lim avdd 0 bias

* tail replica for Vdsat, same size and bias as M5 and M6 at a fixed drain; the
* extracted core renumbers its devices, so the bench cannot read M5 itself, and
* this size is edited together with osc_core's tails
xrep rep vbn_osc 0 0 sg13_hv_nmos w=300u l=0.5u ng=30
vrep rep 0 0.3

* band and tune code at AVDD level, 1 kohm each
vb3 b3_s 0 {b3 * vdd}
vb2 b2_s 0 {b2 * vdd}
vb1 b1_s 0 {b1 * vdd}
vb0 b0_s 0 {b0 * vdd}
rb3 b3_s band3 1k
rb2 b2_s band2 1k
rb1 b1_s band1 1k
rb0 b0_s band0 1k
vc4 c4_s 0 {c4 * vdd}
vc3 c3_s 0 {c3 * vdd}
vc2 c2_s 0 {c2 * vdd}
vc1 c1_s 0 {c1 * vdd}
vc0 c0_s 0 {c0 * vdd}
vc4n c4n_s 0 {(1 - c4) * vdd}
vc3n c3n_s 0 {(1 - c3) * vdd}
vc2n c2n_s 0 {(1 - c2) * vdd}
vc1n c1n_s 0 {(1 - c1) * vdd}
vc0n c0n_s 0 {(1 - c0) * vdd}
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

* strobes as the sequencer gives them for a calibration window: the bit rises
* at 2 ns, OSC_EN 1 ns later; 300 ohm and 80 ps edges
vhold hold_s 0 pwl(0 0 2n 0 2.08n {vdd})
vwell well_s 0 pwl(0 0 2n 0 2.08n {vdd})
vinjp injp_s 0 pwl(0 0 2n 0 2.08n {pol * vdd} 3n {pol * vdd} 3.08n 0)
vinjn injn_s 0 pwl(0 0 2n 0 2.08n {(1 - pol) * vdd} 3n {(1 - pol) * vdd} 3.08n 0)
vosc osc_s 0 pwl(0 0 3n 0 3.08n {vdd})
veq eq_s 0 pwl(0 0 3n 0 3.08n {vdd})
vdrv drv_s 0 pwl(0 0 2n 0 2.08n {vdd})
vload load_s 0 {vdd}
rhold hold_s hold 300
rwell well_s well_hold 300
rinjp injp_s inj_p 300
rinjn injn_s inj_n 300
rosc osc_s osc_en 300
req eq_s eq 300
rdrv drv_s drv_en 300
rload load_s load 300

xosc osc_en hold eq inj_p inj_n well_hold band3 band2 band1 band0 vtune vbn_osc outp outn avdd 0 osc_core

* next stages: the driver at top gain in calibration mode, with the antenna,
* and the limiter with its counting gate closed
xdrv outp outn drv_en load avdd avdd avdd vbn_drv antp antn avdd 0 driver
xant antp antn antenna ca=4.5p la=6n
vlim_en lim_s 0 pwl(0 0 2n 0 2.08n {vdd})
rlim_en lim_s lim_en 300
vcnt cnt_s 0 0
rcnt cnt_s cnt_en 300
vdvdd dvdd 0 {dvdd}
xlim outp outn lim_en cnt_en vbn_lim clk avdd dvdd 0 limiter
cclk clk 0 10f

* starting values, without which the operating point of some cases does not converge
.nodeset v(ibias)=0.8 v(vbn_osc)=0.8 v(vbn_drv)=0.8 v(vbn_dly)=0.8 v(vbn_lim)=0.8 v(vtune)=1.95 v(xosc.w)=1.95 v(outp)={vdd} v(outn)={vdd}

.control
set num_threads=1
option method=gear reltol=1e-4 rshunt=1e9
save v(outp) v(outn) v(xosc.tp) v(xosc.tn) v(xosc.w)

op
let vdsat = @n.xrep.nsg13_hv_nmos[vdss]
set vdsat = "$&vdsat"
echo "tail_vdsat_v = $vdsat"

* fastest band at code 31 and slowest at code 0, both polarities
foreach case 0 1 2 3
  let fast = ($case lt 2)
  let pos = ($case eq 0) + ($case eq 2)
  let band_bit = 1 - fast
  let code_bit = fast
  alterparam b3 = $&band_bit
  alterparam b2 = $&band_bit
  alterparam b1 = $&band_bit
  alterparam b0 = $&band_bit
  alterparam c4 = $&code_bit
  alterparam c3 = $&code_bit
  alterparam c2 = $&code_bit
  alterparam c1 = $&code_bit
  alterparam c0 = $&code_bit
  alterparam pol = $&pos
  echo "case $case: band $&band_bit x 15, code $&code_bit x 31, polarity $&pos"
  reset
  tran 5p 20n
  let diff = v(outp) - v(outn)
  let mag = abs(diff)
  meas tran amp_start max mag from=3.34n to=3.74n
  meas tran amp_steady max mag from=10n to=20n
  meas tran outp_max max v(outp) from=10n to=20n
  meas tran outp_min min v(outp) from=10n to=20n
  meas tran tp_min min v(xosc.tp) from=3.5n to=20n
  meas tran tn_min min v(xosc.tn) from=3.5n to=20n
  meas tran well_low min v(xosc.w) from=2n to=20n
  let amp_v = amp_start
  let start_pct = 100 * amp_start / amp_steady
  let swing_v = outp_max - outp_min
  let tail_margin_p = tp_min - $vdsat
  let tail_margin_n = tn_min - $vdsat
  let well_min_v = well_low
  echo "tail_margin_v = $&tail_margin_p"
  echo "tail_margin_v = $&tail_margin_n"
  print amp_v start_pct swing_v well_min_v
end
.endc
.end
