bias mirror outputs against their design currents, with copies of the real loads

* supplies, with IBIAS drawn from AVDD as in the whole circuit
vavdd avdd 0 {vdd}
ibias avdd ibias 5u
xbias ibias osc_en drv_en vbn_osc vbn_drv vbn_dly vbn_lim avdd 0 bias

* hold strobes low, so the hold switches are closed as between bursts
vosc osc_s 0 0
vdrv drv_s 0 0
rosc osc_s osc_en 1k
rdrv drv_s drv_en 1k

.param matched=0

* running drain levels from the block benches at each corner (or, with
* matched set, at the drain of the line's own diode): the osc tails
* at their mean over a cycle (osc bench, fastest band), the driver tail units
* at their mean over a 2.5 ns bit at top gain, the limiter tail while it counts
* and each sequencer source as its starved node crosses mid-rail
btail dtail 0 v = matched ? v(xbias.diode_osc) : vdd > 2.6 ? 1.15 : vdd > 2.4 ? 0.84 : temper < 35 ? 0.54 : 0.52
bunit dunit 0 v = matched ? v(xbias.diode_drv) : vdd > 2.6 ? 0.82 : vdd > 2.4 ? 0.56 : temper < 35 ? 0.35 : 0.32
bmd3 dmd3 0 v = matched ? v(xbias.diode_dly) : vdd > 2.6 ? 0.84 : vdd > 2.4 ? 0.53 : temper < 35 ? 0.32 : 0.26
bmd10 dmd10 0 v = matched ? v(xbias.diode_dly) : vdd > 2.6 ? 1.27 : vdd > 2.4 ? 0.88 : temper < 35 ? 0.55 : 0.5
bmh3 dmh3 0 v = matched ? v(xbias.diode_dly) : vdd > 2.6 ? 0.99 : vdd > 2.4 ? 0.67 : temper < 35 ? 0.35 : 0.29
bmc3 dmc3 0 v = matched ? v(xbias.diode_dly) : vdd > 2.6 ? 1.36 : vdd > 2.4 ? 1.23 : temper < 35 ? 1.1 : 1.09
bmc10 dmc10 0 v = matched ? v(xbias.diode_dly) : vdd > 2.6 ? 1.36 : vdd > 2.4 ? 1.23 : temper < 35 ? 1.1 : 1.09
bmt1 dmt1 0 v = matched ? v(xbias.diode_lim) : vdd > 2.6 ? 0.59 : vdd > 2.4 ? 0.51 : temper < 35 ? 0.44 : 0.43

* osc_core tails M5 and M6
xm5 dtail vbn_osc 0 0 sg13_hv_nmos w=300u l=0.5u ng=30
xm6 dtail vbn_osc 0 0 sg13_hv_nmos w=300u l=0.5u ng=30

* driver tail units at top gain, eight in all
xmt0 dunit vbn_drv 0 0 sg13_hv_nmos w=108u l=0.5u ng=54
xmt1 dunit vbn_drv 0 0 sg13_hv_nmos w=108u l=0.5u ng=54
xmt2a dunit vbn_drv 0 0 sg13_hv_nmos w=108u l=0.5u ng=54
xmt2b dunit vbn_drv 0 0 sg13_hv_nmos w=108u l=0.5u ng=54
xmt3a dunit vbn_drv 0 0 sg13_hv_nmos w=108u l=0.5u ng=54
xmt3b dunit vbn_drv 0 0 sg13_hv_nmos w=108u l=0.5u ng=54
xmt3c dunit vbn_drv 0 0 sg13_hv_nmos w=108u l=0.5u ng=54
xmt3d dunit vbn_drv 0 0 sg13_hv_nmos w=108u l=0.5u ng=54

* sequencer sources
xmd3 dmd3 vbn_dly 0 0 sg13_hv_nmos w=72u l=2u ng=36
xmd10 dmd10 vbn_dly 0 0 sg13_hv_nmos w=50u l=2u ng=25
xmh3 dmh3 vbn_dly 0 0 sg13_hv_nmos w=20u l=2u ng=10
xmc3 dmc3 vbn_dly 0 0 sg13_hv_nmos w=6u l=2u ng=3
xmc10 dmc10 vbn_dly 0 0 sg13_hv_nmos w=6u l=2u ng=3

* limiter tail
xlt1 dmt1 vbn_lim 0 0 sg13_hv_nmos w=62u l=2u ng=31

.nodeset v(ibias)=0.9 v(vbn_osc)=0.75 v(vbn_drv)=0.75 v(vbn_dly)=0.7 v(vbn_lim)=0.7

.option method=gear reltol=1e-4

.control
set num_threads=1

* design currents: each line's diode current times the finger ratio
let i_tail = 562.5e-6
let i_unit = 270e-6
let i_md3 = 90e-6
let i_md10 = 62.5e-6
let i_mh3 = 25e-6
let i_mc3 = 7.5e-6
let i_mc10 = 7.5e-6
let i_mt1 = 77.5e-6

op

let err = vector(16)
let err[0] = 100 * (@n.xm5.nsg13_hv_nmos[ids] / i_tail - 1)
let err[1] = 100 * (@n.xm6.nsg13_hv_nmos[ids] / i_tail - 1)
let err[2] = 100 * (@n.xmt0.nsg13_hv_nmos[ids] / i_unit - 1)
let err[3] = 100 * (@n.xmt1.nsg13_hv_nmos[ids] / i_unit - 1)
let err[4] = 100 * (@n.xmt2a.nsg13_hv_nmos[ids] / i_unit - 1)
let err[5] = 100 * (@n.xmt2b.nsg13_hv_nmos[ids] / i_unit - 1)
let err[6] = 100 * (@n.xmt3a.nsg13_hv_nmos[ids] / i_unit - 1)
let err[7] = 100 * (@n.xmt3b.nsg13_hv_nmos[ids] / i_unit - 1)
let err[8] = 100 * (@n.xmt3c.nsg13_hv_nmos[ids] / i_unit - 1)
let err[9] = 100 * (@n.xmt3d.nsg13_hv_nmos[ids] / i_unit - 1)
let err[10] = 100 * (@n.xmd3.nsg13_hv_nmos[ids] / i_md3 - 1)
let err[11] = 100 * (@n.xmd10.nsg13_hv_nmos[ids] / i_md10 - 1)
let err[12] = 100 * (@n.xmh3.nsg13_hv_nmos[ids] / i_mh3 - 1)
let err[13] = 100 * (@n.xmc3.nsg13_hv_nmos[ids] / i_mc3 - 1)
let err[14] = 100 * (@n.xmc10.nsg13_hv_nmos[ids] / i_mc10 - 1)
let err[15] = 100 * (@n.xlt1.nsg13_hv_nmos[ids] / i_mt1 - 1)
let tail_err_pct = err[0]
let unit_err_pct = err[2]
let md3_err_pct = err[10]
let md10_err_pct = err[11]
let mh3_err_pct = err[12]
let mc3_err_pct = err[13]
let mc10_err_pct = err[14]
let mt1_err_pct = err[15]
print tail_err_pct unit_err_pct md3_err_pct md10_err_pct mh3_err_pct mc3_err_pct mc10_err_pct mt1_err_pct

let ratio_err_pct = vecmax(abs(err))
print ratio_err_pct

* supply current of the whole block, IBIAS included
let bias_ua = -i(vavdd) * 1e6
print bias_ua
let tail_ua = @n.xm5.nsg13_hv_nmos[ids] * 1e6
let unit_ua = @n.xmt0.nsg13_hv_nmos[ids] * 1e6
let md3_ua = @n.xmd3.nsg13_hv_nmos[ids] * 1e6
let mt1_ua = @n.xlt1.nsg13_hv_nmos[ids] * 1e6
print tail_ua unit_ua md3_ua mt1_ua

* the same outputs with their drains at their diode's level: finger and chain
* error alone, without the output conductance at the running level
alterparam matched=1
reset
op
let m = vector(16)
let m[0] = 100 * (@n.xm5.nsg13_hv_nmos[ids] / i_tail - 1)
let m[1] = 100 * (@n.xmt0.nsg13_hv_nmos[ids] / i_unit - 1)
let m[2] = 100 * (@n.xmd3.nsg13_hv_nmos[ids] / i_md3 - 1)
let m[3] = 100 * (@n.xmd10.nsg13_hv_nmos[ids] / i_md10 - 1)
let m[4] = 100 * (@n.xmh3.nsg13_hv_nmos[ids] / i_mh3 - 1)
let m[5] = 100 * (@n.xmc3.nsg13_hv_nmos[ids] / i_mc3 - 1)
let m[6] = 100 * (@n.xmc10.nsg13_hv_nmos[ids] / i_mc10 - 1)
let m[7] = 100 * (@n.xlt1.nsg13_hv_nmos[ids] / i_mt1 - 1)
let match_err_pct = vecmax(abs(m[0,7]))
print match_err_pct
.endc
.end
