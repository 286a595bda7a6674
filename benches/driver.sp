hinpulse driver testbench, driven by osc_core

.include $ROOT/spice/antenna.spice
* neighbours as schematics, where a configuration does not list them as cells
.include $ROOT/build/xschem/osc_core.spice
.include $ROOT/build/xschem/tune_dac.spice
.include $ROOT/build/xschem/limiter.spice

.param g2=1 g1=1 g0=1 load=0 on=1 dcen=0 pol=1
.param t0=1n tbit=2.5n rlink=1m rac=1e12 vcm=1.9

* supplies and bias, with a supply of the driver's own for its current and energy
vavdd avdd 0 {vdd}
vdrv avdd_drv 0 {vdd}
vdvdd dvdd 0 {dvdd}
vbsup bsup 0 {vdd}
ibias bsup ibias 5u
xbias ibias osc_en drv_en vbn_osc vbn_drv vbn_dly vbn_lim avdd 0 bias

* band and code near 750 MHz, as the trim bench's search found them: band 4 code 9 at tt,
* band 1 code 12 at ss_cold, band 1 code 25 at ss_hot, band 10 code 12 at ff_cold
bband band 0 v = vdd > 2.6 ? 10 : vdd > 2.4 ? 4 : 1
bcode code 0 v = vdd > 2.6 ? 12 : vdd > 2.4 ? 9 : temper < 35 ? 12 : 25
bb3 b3_s 0 v = vdd * (floor(v(band) / 8) - 2 * floor(v(band) / 16))
bb2 b2_s 0 v = vdd * (floor(v(band) / 4) - 2 * floor(v(band) / 8))
bb1 b1_s 0 v = vdd * (floor(v(band) / 2) - 2 * floor(v(band) / 4))
bb0 b0_s 0 v = vdd * (v(band) - 2 * floor(v(band) / 2))
bc4 c4_s 0 v = vdd * (floor(v(code) / 16) - 2 * floor(v(code) / 32))
bc3 c3_s 0 v = vdd * (floor(v(code) / 8) - 2 * floor(v(code) / 16))
bc2 c2_s 0 v = vdd * (floor(v(code) / 4) - 2 * floor(v(code) / 8))
bc1 c1_s 0 v = vdd * (floor(v(code) / 2) - 2 * floor(v(code) / 4))
bc0 c0_s 0 v = vdd * (v(code) - 2 * floor(v(code) / 2))
bc4n c4n_s 0 v = vdd - v(c4_s)
bc3n c3n_s 0 v = vdd - v(c3_s)
bc2n c2n_s 0 v = vdd - v(c2_s)
bc1n c1n_s 0 v = vdd - v(c1_s)
bc0n c0n_s 0 v = vdd - v(c0_s)
rb3 b3_s band3 1k
rb2 b2_s band2 1k
rb1 b1_s band1 1k
rb0 b0_s band0 1k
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

* strobes of one bit as the sequencer gives them, through 300 ohm with 80 ps edges
* DRV_EN, HOLD, WELL_HOLD and the injection rise with the bit at t0, OSC_EN and EQ rise 1 ns later
* for tbit, and DRV_EN, HOLD and WELL_HOLD fall 1.5 ns after OSC_EN.
vhold hold_s 0 pwl(0 0 {t0} 0 {t0 + 80p} {on * vdd} {t0 + tbit + 2.5n} {on * vdd} {t0 + tbit + 2.58n} 0)
vwell well_s 0 pwl(0 0 {t0} 0 {t0 + 80p} {on * vdd} {t0 + tbit + 2.5n} {on * vdd} {t0 + tbit + 2.58n} 0)
vinjp injp_s 0 pwl(0 0 {t0} 0 {t0 + 80p} {on * pol * vdd} {t0 + 1n} {on * pol * vdd} {t0 + 1.08n} 0)
vinjn injn_s 0 pwl(0 0 {t0} 0 {t0 + 80p} {on * (1 - pol) * vdd} {t0 + 1n} {on * (1 - pol) * vdd} {t0 + 1.08n} 0)
vosc osc_s 0 pwl(0 0 {t0 + 1n} 0 {t0 + 1.08n} {on * vdd} {t0 + tbit + 1n} {on * vdd} {t0 + tbit + 1.08n} 0)
veq eq_s 0 pwl(0 0 {t0 + 1n} 0 {t0 + 1.08n} {on * vdd} {t0 + tbit + 1n} {on * vdd} {t0 + tbit + 1.08n} 0)
vdrv_en drv_s 0 pwl(0 {dcen * vdd} {t0} {dcen * vdd} {t0 + 80p} {max(on, dcen) * vdd} {t0 + tbit + 2.5n} {max(on, dcen) * vdd} {t0 + tbit + 2.58n} {dcen * vdd})
vload load_s 0 {load * vdd}
rhold hold_s hold 300
rwell well_s well_hold 300
rinjp injp_s inj_p 300
rinjn injn_s inj_n 300
rosc osc_s osc_en 300
req eq_s eq 300
rdrv drv_s drv_en 300
rload load_s load 300

* gain code at AVDD level
vg2 g2_s 0 {g2 * vdd}
vg1 g1_s 0 {g1 * vdd}
vg0 g0_s 0 {g0 * vdd}
rg2 g2_s g2 1k
rg1 g1_s g1 1k
rg0 g0_s g0 1k

xosc osc_en hold eq inj_p inj_n well_hold band3 band2 band1 band0 vtune vbn_osc outp outn avdd 0 osc_core

* the oscillator's other load, the limiter with its counting gate closed
vcnt cnt_s 0 0
rcnt cnt_s cnt_en 300
xlim outp outn osc_en cnt_en vbn_lim clk avdd dvdd 0 limiter
cclk clk 0 10f

* driver inputs: the oscillator drains in the transient runs; in the AC runs the link opens
* and a source of 650 ohm at the running common mode of the gates takes over
rlinkp outp inp {rlink}
rlinkn outn inn {rlink}
vcm cm 0 {vcm}
vacp acp cm dc 0 ac 0.5
vacn acn cm dc 0 ac 0.5 180
racp acp inp {rac}
racn acn inn {rac}

xdrv inp inn drv_en load g2 g1 g0 vbn_drv antp antn avdd_drv 0 driver
vsense antp ant_p 0
xant ant_p antn antenna

* starting values for the operating point
.nodeset v(ibias)=0.8 v(vbn_osc)=0.8 v(vbn_drv)=0.8 v(vbn_dly)=0.8 v(vbn_lim)=0.8 v(vtune)=1.95 v(xosc.w)=1.95 v(outp)={vdd} v(outn)={vdd}

.control
set num_threads=1
option method=gear reltol=1e-4

* eight gain codes, one bit each from idle
foreach code 0 1 2 3 4 5 6 7
  let c = $code
  let b2 = floor(c / 4)
  let b1 = floor(c / 2) - 2 * b2
  let b0 = c - 2 * floor(c / 2)
  alterparam g2 = $&b2
  alterparam g1 = $&b1
  alterparam g0 = $&b0
  reset
  * reset drops device outputs from the save list, so the pair currents are named again here
  save v(xant.a) v(xant.b) v(avdd_drv) i(vdrv) v(inp) v(inn) v(vbn_drv) @n.xdrv.xm1_0.nsg13_hv_nmos[ids] @n.xdrv.xm1_1.nsg13_hv_nmos[ids] @n.xdrv.xm1_2.nsg13_hv_nmos[ids] @n.xdrv.xm1_3.nsg13_hv_nmos[ids] @n.xdrv.xm2_0.nsg13_hv_nmos[ids] @n.xdrv.xm2_1.nsg13_hv_nmos[ids] @n.xdrv.xm2_2.nsg13_hv_nmos[ids] @n.xdrv.xm2_3.nsg13_hv_nmos[ids] @n.xdrv.xm1_3.nsg13_hv_nmos[vds] @n.xdrv.xm1_3.nsg13_hv_nmos[vdss] @n.xdrv.xm2_3.nsg13_hv_nmos[vds] @n.xdrv.xm2_3.nsg13_hv_nmos[vdss] @n.xdrv.xmpao_3.nsg13_hv_pmos[vds] @n.xdrv.xmpao_3.nsg13_hv_pmos[vdss] @n.xdrv.xmpbo_3.nsg13_hv_pmos[vds] @n.xdrv.xmpbo_3.nsg13_hv_pmos[vdss] @n.xdrv.xmnao_3.nsg13_hv_nmos[vds] @n.xdrv.xmnao_3.nsg13_hv_nmos[vdss] @n.xdrv.xmnbo_3.nsg13_hv_nmos[vds] @n.xdrv.xmnbo_3.nsg13_hv_nmos[vdss]
  tran 5p 9n
  let ia = (v(xant.a) - v(xant.b)) / 10
  let pk = 1e3 * vecmax(abs(ia))
  set pk$code = "$&pk"
  if $code = 7
    let e = -integ(v(avdd_drv) * i(vdrv))
    let energy = 1e12 * e[length(e) - 1]
    set energy = "$&energy"

    * tail line over the bit, from 0.3 ns after DRV_EN to the end of the 2.5 ns bit
    meas tran vbn_bit avg v(vbn_drv) from=1.3n to=3.5n
    let vbnbit = vbn_bit
    set vbnbit = "$&vbnbit"

    * share of the tail steered to one side, from 1 ns after OSC_EN to its end (points 600 to 900 at 5 ps)
    * gate_pp_v is the differential peak that reaches the pair gates, and pair_sat_v the least Vds - Vdsat of slice 3
    let left = @n.xdrv.xm1_0.nsg13_hv_nmos[ids] + @n.xdrv.xm1_1.nsg13_hv_nmos[ids] + @n.xdrv.xm1_2.nsg13_hv_nmos[ids] + @n.xdrv.xm1_3.nsg13_hv_nmos[ids]
    let right = @n.xdrv.xm2_0.nsg13_hv_nmos[ids] + @n.xdrv.xm2_1.nsg13_hv_nmos[ids] + @n.xdrv.xm2_2.nsg13_hv_nmos[ids] + @n.xdrv.xm2_3.nsg13_hv_nmos[ids]
    let share = 100 * abs(left - right) / (left + right)
    let gate = abs(v(inp) - v(inn))
    let mean = (v(inp) + v(inn)) / 2
    let sat = min(@n.xdrv.xm1_3.nsg13_hv_nmos[vds] - @n.xdrv.xm1_3.nsg13_hv_nmos[vdss], @n.xdrv.xm2_3.nsg13_hv_nmos[vds] - @n.xdrv.xm2_3.nsg13_hv_nmos[vdss])
    let source = min(abs(@n.xdrv.xmpao_3.nsg13_hv_pmos[vds]) - abs(@n.xdrv.xmpao_3.nsg13_hv_pmos[vdss]), abs(@n.xdrv.xmpbo_3.nsg13_hv_pmos[vds]) - abs(@n.xdrv.xmpbo_3.nsg13_hv_pmos[vdss]))
    let sink = min(@n.xdrv.xmnao_3.nsg13_hv_nmos[vds] - @n.xdrv.xmnao_3.nsg13_hv_nmos[vdss], @n.xdrv.xmnbo_3.nsg13_hv_nmos[vds] - @n.xdrv.xmnbo_3.nsg13_hv_nmos[vdss])
    linearize share gate mean sat source sink
    let steermax = vecmax(share[600, 900])
    let gatemax = vecmax(gate[600, 900])
    set steer = "$&steermax"
    set gatepp = "$&gatemax"
    let satmin = vecmin(sat[600, 900])
    set pairsat = "$&satmin"
    let gatecm = mean(mean[600, 900])
    set gatecm = "$&gatecm"

    * least Vds - Vdsat of the sourcing and sinking mirrors of slice 3 while the driver is on (1.2 to 6 ns)
    let sourcemin = vecmin(source[240, 1200])
    set sourcesat = "$&sourcemin"
    let sinkmin = vecmin(sink[240, 1200])
    set sinksat = "$&sinkmin"
  end
end

* calibration load
alterparam load = 1
reset
save v(xant.a) v(xant.b)
tran 5p 9n
let ia = (v(xant.a) - v(xant.b)) / 10
let pkload = 1e3 * vecmax(abs(ia))
set pkload = "$&pkload"

* calibration window at top gain, LOAD and DRV_EN high through 250 ns of oscillation
alterparam tbit = 250n
reset
save v(vbn_drv) v(outp) v(outn) v(xdrv.mid)
tran 20p 258n 0 20p
meas tran vbn_window avg v(vbn_drv) from=1.3n to=251n
let vbnwin = vbn_window
set vbnwin = "$&vbnwin"
meas tran vbn_idle find v(vbn_drv) at=0.9n
meas tran vbn_after find v(vbn_drv) at=257n
let after = 1e3 * abs(vbn_after - vbn_idle)
set after = "$&after"
meas tran mid_idle find v(xdrv.mid) at=0.9n
meas tran mid_window find v(xdrv.mid) at=253n
let midwin = 1e3 * abs(mid_window - mid_idle)
set midwin = "$&midwin"
meas tran cross_first when v(outp)=v(outn) td=20n rise=1
meas tran cross_last when v(outp)=v(outn) td=20n rise=131
let fosc = 130 / (cross_last - cross_first) / 1e6
set fosc = "$&fosc"

* a top-gain bit and 100 ns of idle, for MID where the second bit of a pair would start,
* the energy of holding MID after the bit and the idle current
alterparam tbit = 2.5n
alterparam load = 0
reset
save v(xdrv.mid) v(avdd_drv) i(vdrv)
tran 10p 110n 0 50p
let iq = -i(vdrv)
let idle = 1e6 * mean(iq[length(iq) - 100, length(iq) - 1])
set idle = "$&idle"
meas tran mid_first find v(xdrv.mid) at=0.9n
meas tran mid_second find v(xdrv.mid) at=101n
let midpair = 1e3 * abs(mid_second - mid_first)
set midpair = "$&midpair"
let supply = v(avdd_drv) * iq
meas tran hold_energy integ supply from=9n to=110n
let vsup = v(avdd_drv)
let hold = 1e12 * (hold_energy - vsup[0] * idle * 1e-6 * 101e-9)
set hold = "$&hold"

* mirror poles, from a 650 ohm source at the gates' running common mode
* Read the current into the antenna port, since the antenna's own series resonance would hide the driver's roll-off.
alterparam on = 0
alterparam dcen = 1
alterparam rlink = 1e12
alterparam rac = 650
alterparam vcm = $gatecm
foreach code 7 0
  let c = $code
  let b2 = floor(c / 4)
  let b1 = floor(c / 2) - 2 * b2
  let b0 = c - 2 * floor(c / 2)
  alterparam g2 = $&b2
  alterparam g1 = $&b1
  alterparam g0 = $&b0
  reset
  ac dec 40 10meg 20g
  let h = mag(i(vsense) / (v(inp) - v(inn)))
  let f = real(frequency)
  let top = vecmax(h)
  let fpole = 0
  let above = 0
  let n = 0
  while n < length(h)
    if h[n] = top
      let above = 1
    end
    if above = 1
      if fpole = 0
        if h[n] < top / sqrt(2)
          let fpole = f[n] / 1e9
        end
      end
    end
    let n = n + 1
  end
  set pole$code = "$&fpole"
end

let p0 = $pk0
let p7 = $pk7
let span = 20 * log10(p7 / p0)
let step = 100
let peaks = vector(8)
let peaks[0] = $pk0
let peaks[1] = $pk1
let peaks[2] = $pk2
let peaks[3] = $pk3
let peaks[4] = $pk4
let peaks[5] = $pk5
let peaks[6] = $pk6
let peaks[7] = $pk7
let n = 1
while n < 8
  let d = 20 * log10(peaks[n] / peaks[n - 1])
  if d < step
    let step = d
  end
  let n = n + 1
end
let leak = 100 * $pkload / p7
let offset = 1e3 * abs($vbnbit - $vbnwin)

echo peak_ma = $pk7
echo peak0_ma = $pk0
echo span_db = $&span
echo min_step_db = $&step
echo load_leak_pct = $&leak
echo idle_ua = $idle
echo energy_pj = $energy
echo pole_ghz = $pole7
echo pole0_ghz = $pole0
echo steer_pct = $steer
echo gate_pp_v = $gatepp
echo pair_sat_v = $pairsat
echo bias_offset_mv = $&offset
echo bias_after_mv = $after
echo source_sat_v = $sourcesat
echo sink_sat_v = $sinksat
echo mid_pair_mv = $midpair
echo mid_window_mv = $midwin
echo mid_hold_pj = $hold
echo osc_mhz = $fosc
rusage time
.endc

.end
