hinpulse driver testbench

.include $ROOT/spice/antenna.spice

.param g2=1 g1=1 g0=1 load=0 en=1 dcen=0
.param fosc=750e6 ton=2e-9 tbit=2.5e-9 rsrc=650

* supplies and bias
vavdd avdd 0 {vdd}
vref aref 0 {vdd}
iref aref ibias 5u
xbias ibias vbn_osc vbn_drv vbn_dly vbn_lim aref 0 bias

* oscillator drain nodes, 650 ohm (the oscillator's load) and 100 fF each
* The levels are those of the osc bench at its fastest band with the 36 um pair and the earlier mirrors: the drains swing
* 1.95 +- 0.22 V at tt, 1.76 +- 0.21 V at ss_cold, 1.67 +- 0.23 V at ss_hot and 2.20 +- 0.22 V at ff_cold.
* The source amplitude is set 15 % higher, so that this swing reaches the pair gates.
bcm cm 0 v = vdd > 2.6 ? 2.20 : vdd > 2.4 ? 1.95 : temper < 35 ? 1.76 : 1.67
bamp amp 0 v = vdd > 2.6 ? 0.25 : vdd > 2.4 ? 0.255 : temper < 35 ? 0.237 : 0.259
benv env 0 v = time < ton ? 0 : time < ton + tbit ? 1 - exp(-(time - ton) / 0.23n) : exp(-(time - ton - tbit) / 0.3n)
bosp op0 0 v = v(cm) + v(amp) * v(env) * sin(2 * pi * fosc * (time - ton))
bosn on0 0 v = v(cm) - v(amp) * v(env) * sin(2 * pi * fosc * (time - ton))
vacp op op0 dc 0 ac 0.5
vacn on on0 dc 0 ac 0.5 180
rop op inp {rsrc}
ron on inn {rsrc}
cop inp 0 100f
con inn 0 100f

* strobes and gain code at AVDD level
vdrv den 0 pwl(0 {dcen * vdd} 1n {dcen * vdd} 1.07n {en * vdd} 5.5n {en * vdd} 5.57n {dcen * vdd})
vload dload 0 pwl(0 {load * vdd} 20n {load * vdd})
vg2 dg2 0 pwl(0 {g2 * vdd} 20n {g2 * vdd})
vg1 dg1 0 pwl(0 {g1 * vdd} 20n {g1 * vdd})
vg0 dg0 0 pwl(0 {g0 * vdd} 20n {g0 * vdd})
rdrv den drv_en 1k
rload dload load 1k
rg2 dg2 g2 1k
rg1 dg1 g1 1k
rg0 dg0 g0 1k

* the mid-rail node holds its charge between pulses, so it starts at its divider level (11/30 of AVDD)
.ic v(xdrv.mid)={vdd * 11 / 30} v(antp)={vdd * 11 / 30} v(antn)={vdd * 11 / 30}

xdrv inp inn drv_en load g2 g1 g0 vbn_drv antp antn avdd 0 driver
vsense antp ant_p 0
xant ant_p antn antenna

.control
set num_threads=1
option method=gear reltol=1e-4
save v(xant.a) v(xant.b) v(avdd) i(vavdd)

* eight gain codes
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
  save v(xant.a) v(xant.b) v(avdd) i(vavdd) v(inp) v(inn) @n.xdrv.xm1_0.nsg13_hv_nmos[ids] @n.xdrv.xm1_1.nsg13_hv_nmos[ids] @n.xdrv.xm1_2.nsg13_hv_nmos[ids] @n.xdrv.xm1_3.nsg13_hv_nmos[ids] @n.xdrv.xm2_0.nsg13_hv_nmos[ids] @n.xdrv.xm2_1.nsg13_hv_nmos[ids] @n.xdrv.xm2_2.nsg13_hv_nmos[ids] @n.xdrv.xm2_3.nsg13_hv_nmos[ids] @n.xdrv.xm1_3.nsg13_hv_nmos[vds] @n.xdrv.xm1_3.nsg13_hv_nmos[vdss] @n.xdrv.xm2_3.nsg13_hv_nmos[vds] @n.xdrv.xm2_3.nsg13_hv_nmos[vdss]
  tran 5p 9n
  let ia = (v(xant.a) - v(xant.b)) / 10
  let pk = 1e3 * vecmax(abs(ia))
  set pk$code = "$&pk"
  if $code = 7
    let e = -integ(v(avdd) * i(vavdd))
    let energy = 1e12 * e[length(e) - 1]
    set energy = "$&energy"

    * share of the tail steered to one side, from 1 ns after the burst starts to its end (points 600 to 900 at 5 ps)
    * gate_pp_v is the differential peak that reaches the pair gates, and pair_sat_v the least Vds - Vdsat of slice 3
    let left = @n.xdrv.xm1_0.nsg13_hv_nmos[ids] + @n.xdrv.xm1_1.nsg13_hv_nmos[ids] + @n.xdrv.xm1_2.nsg13_hv_nmos[ids] + @n.xdrv.xm1_3.nsg13_hv_nmos[ids]
    let right = @n.xdrv.xm2_0.nsg13_hv_nmos[ids] + @n.xdrv.xm2_1.nsg13_hv_nmos[ids] + @n.xdrv.xm2_2.nsg13_hv_nmos[ids] + @n.xdrv.xm2_3.nsg13_hv_nmos[ids]
    let share = 100 * abs(left - right) / (left + right)
    let gate = abs(v(inp) - v(inn))
    let sat = min(@n.xdrv.xm1_3.nsg13_hv_nmos[vds] - @n.xdrv.xm1_3.nsg13_hv_nmos[vdss], @n.xdrv.xm2_3.nsg13_hv_nmos[vds] - @n.xdrv.xm2_3.nsg13_hv_nmos[vdss])
    linearize share gate sat
    let steermax = vecmax(share[600, 900])
    let gatemax = vecmax(gate[600, 900])
    set steer = "$&steermax"
    set gatepp = "$&gatemax"
    let satmin = vecmin(sat[600, 900])
    set pairsat = "$&satmin"
  end
end

* calibration load
alterparam load = 1
reset
tran 5p 9n
let ia = (v(xant.a) - v(xant.b)) / 10
let pkload = 1e3 * vecmax(abs(ia))
set pkload = "$&pkload"

* idle
alterparam load = 0
alterparam en = 0
reset
tran 10p 9n
let iq = -i(vavdd)
let idle = 1e6 * mean(iq[length(iq) - 100, length(iq) - 1])
set idle = "$&idle"

* mirror poles
* Read the current into the antenna port, since the antenna's own series resonance would hide the driver's roll-off.
alterparam en = 1
alterparam dcen = 1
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
.endc

.end
