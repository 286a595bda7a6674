hinpulse osc_core: start, hold over a window, tail headroom, drain swing, well level and bias kick from idle

.include $ROOT/spice/antenna.spice
* neighbours as schematics, where a configuration does not list them as cells
.include $ROOT/build/xschem/bias.spice
.include $ROOT/build/xschem/tune_dac.spice
.include $ROOT/build/xschem/driver.spice
.include $ROOT/build/xschem/limiter.spice

.param b3=0 b2=0 b1=0 b0=0 c4=1 c3=1 c2=1 c1=1 c0=1 pol=1

* strobe edges against OSC_EN, crossings at half AVDD, from the sequencer's
* schematic at tt; the window values, the pulse run sets its own
.param ton=3.04n hold_lead=343p well_lead=295p drv_lead=233p eq_lead=88p
.param inj_lead=353p inj_lag=103p cnt_lag=2.05n width=1u load=1 count=1

* supplies and bias
vavdd avdd 0 {vdd}
vbsup bsup 0 {vdd}
ibias bsup ibias 5u
xbias ibias osc_en drv_en vbn_osc vbn_drv vbn_dly vbn_lim avdd 0 bias

* tail replica for Vdsat, same size as M5 and M6 at a fixed drain, its gate
* buffered from VBN_OSC so that it does not load the held line; the extracted
* core renumbers its devices, so the bench cannot read M5 itself, and this size
* is edited together with osc_core's tails
erep rep_gate 0 vbn_osc 0 1
xrep rep rep_gate 0 0 sg13_hv_nmos w=300u l=0.5u ng=30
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

* strobes, 300 ohm and 80 ps edges
vhold hold_s 0 pwl(0 0 {ton - hold_lead - 40p} 0 {ton - hold_lead + 40p} {vdd})
vwell well_s 0 pwl(0 0 {ton - well_lead - 40p} 0 {ton - well_lead + 40p} {vdd})
vinjp injp_s 0 pwl(0 0 {ton - inj_lead - 40p} 0 {ton - inj_lead + 40p} {pol * vdd}
+ {ton + inj_lag - 40p} {pol * vdd} {ton + inj_lag + 40p} 0)
vinjn injn_s 0 pwl(0 0 {ton - inj_lead - 40p} 0 {ton - inj_lead + 40p} {(1 - pol) * vdd}
+ {ton + inj_lag - 40p} {(1 - pol) * vdd} {ton + inj_lag + 40p} 0)
vosc osc_s 0 pwl(0 0 {ton - 40p} 0 {ton + 40p} {vdd} {ton + width - 40p} {vdd} {ton + width + 40p} 0)
veq eq_s 0 pwl(0 0 {ton - eq_lead - 40p} 0 {ton - eq_lead + 40p} {vdd}
+ {ton + width - 110p} {vdd} {ton + width - 30p} 0)
vdrv drv_s 0 pwl(0 0 {ton - drv_lead - 40p} 0 {ton - drv_lead + 40p} {vdd})
vcnt cnt_s 0 pwl(0 0 {ton + cnt_lag - 40p} 0 {ton + cnt_lag + 40p} {count * vdd})
vload load_s 0 {load * vdd}
rhold hold_s hold 300
rwell well_s well_hold 300
rinjp injp_s inj_p 300
rinjn injn_s inj_n 300
rosc osc_s osc_en 300
req eq_s eq 300
rdrv drv_s drv_en 300
rcnt cnt_s cnt_en 300
rload load_s load 300

xosc osc_en hold eq inj_p inj_n well_hold band3 band2 band1 band0 vtune vbn_osc outp outn avdd 0 osc_core

* next stages as in the whole circuit: the driver at top gain with the antenna,
* the limiter enabled by OSC_EN, and the wire loads on the drains
xdrv outp outn drv_en load avdd avdd avdd vbn_drv antp antn avdd 0 driver
xant antp antn antenna ca=4.5p la=6n
vdvdd dvdd 0 {dvdd}
xlim outp outn osc_en cnt_en vbn_lim clk avdd dvdd 0 limiter
cclk clk 0 10f
xw_outp outp 0 cparasitic c=20f
xw_outn outn 0 cparasitic c=20f

* starting values; with them every operating point converges by dynamic gmin stepping
.nodeset v(ibias)=0.8 v(vbn_osc)=0.8 v(vbn_drv)=0.8 v(vbn_dly)=0.8 v(vbn_lim)=0.8 v(vtune)=1.95 v(xosc.w)=1.95 v(outp)={vdd} v(outn)={vdd}

* options in the deck rather than the control block, since reset drops those set there
.option method=gear reltol=1e-4 rshunt=1e12

.control
set num_threads=1
save v(outp) v(outn) v(xosc.tp) v(xosc.tn) v(xosc.w) v(vbn_osc)

op
let vdsat = @n.xrep.nsg13_hv_nmos[vdss]
set vdsat = "$&vdsat"
echo "tail_vdsat_v = $vdsat"

* OSC_EN crosses half AVDD at 3.04 ns; the start is read 0.3 to 0.7 ns later,
* the window's end over the last 10 ns of 250, the pulse over the 2.5 ns bit.
* case 0 is a calibration window at the fastest band and code 31, whose swing
* is the smallest, followed by a pulse at the same band and code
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

  * a 10 ps maximum step halves the bench's cost; against 5 ps it moved the
  * start amplitude by at most 0.6 % and the node minima by 1.4 mV at ff_cold
  if $case eq 0
    tran 10p 253.54n
  else
    tran 10p 20n
  end
  let diff = v(outp) - v(outn)
  let mag = abs(diff)
  meas tran amp_start max mag from=3.34n to=3.74n
  meas tran amp_steady max mag from=10n to=20n
  meas tran outp_max max v(outp) from=10n to=20n
  meas tran outp_min min v(outp) from=10n to=20n
  meas tran tp_min min v(xosc.tp) from=3.5n
  meas tran tn_min min v(xosc.tn) from=3.5n
  meas tran well_low min v(xosc.w) from=2n
  let amp_v = amp_start
  let start_pct = 100 * amp_start / amp_steady
  let swing_v = outp_max - outp_min
  let tail_margin_p = tp_min - $vdsat
  let tail_margin_n = tn_min - $vdsat
  let well_min_v = well_low
  echo "tail_margin_v = $&tail_margin_p"
  echo "tail_margin_v = $&tail_margin_n"
  print amp_v start_pct swing_v well_min_v
  if $case eq 0
    meas tran amp_end max mag from=243.34n to=253.34n
    meas tran vbn_window avg v(vbn_osc) from=3.34n to=253.34n
    let hold_pct = 100 * amp_end / amp_steady
    set vbn_window = "$&vbn_window"
    print hold_pct

    * a 2.5 ns bit from idle: pulse strobes and LOAD low
    alterparam hold_lead = 414p
    alterparam well_lead = 366p
    alterparam drv_lead = 305p
    alterparam eq_lead = 89p
    alterparam inj_lead = 389p
    alterparam inj_lag = 106p
    alterparam width = 2.465n
    alterparam load = 0
    alterparam count = 0
    reset
    tran 5p 5.64n
    meas tran vbn_pulse avg v(vbn_osc) from=3.34n to=5.54n
    let bias_offset_mv = 1000 * abs(vbn_pulse - $vbn_window)
    print bias_offset_mv
    alterparam hold_lead = 343p
    alterparam well_lead = 295p
    alterparam drv_lead = 233p
    alterparam eq_lead = 88p
    alterparam inj_lead = 353p
    alterparam inj_lag = 103p
    alterparam width = 1u
    alterparam load = 1
    alterparam count = 1
  end
end
rusage
.endc
.end
