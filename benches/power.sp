hinpulse average power at 1 MHz PRF and top gain, calibration path off
.include $ROOT/spice/antenna.spice
.include $ROOT/spice/hinpulse_tx.spice

vavdd AVDD 0 {vdd}
vdvdd DVDD 0 {dvdd}
ibias AVDD IBIAS 5u
cibias IBIAS 0 1p

* band 4, code 9, as found by the search at tt
vb3 BAND3 0 0
vb2 BAND2 0 {dvdd}
vb1 BAND1 0 0
vb0 BAND0 0 0
vc4 CODE4 0 0
vc3 CODE3 0 {dvdd}
vc2 CODE2 0 0
vc1 CODE1 0 0
vc0 CODE0 0 {dvdd}
vg2 GAIN2 0 {dvdd}
vg1 GAIN1 0 {dvdd}
vg0 GAIN0 0 {dvdd}
vtx TX_EN 0 {dvdd}
vcal CAL_RUN 0 0
vrst DIV_RST 0 {dvdd}

* two bits a microsecond apart, alternating polarity
vdin din_s 0 pulse(0 {dvdd} 0.5u 80p 80p 2.42n 1u)
rdin din_s DIN 1k
vpol pol_s 0 pulse(0 {dvdd} 0 80p 80p 1u 2u)
rpol pol_s POL 1k

xdut AVDD DVDD 0 IBIAS DIN POL GAIN2 GAIN1 GAIN0 BAND3 BAND2 BAND1 BAND0 CODE4 CODE3 CODE2 CODE1 CODE0
+ CAL_RUN DIV_RST TX_EN Q3 Q2 Q1 Q0 ANTP ANTN hinpulse_tx
xant ANTP ANTN antenna ca=4.5p la=6n

.control
set num_threads=1
option method=gear reltol=1e-4 rshunt=1e12
save v(AVDD) v(DVDD) i(vavdd) i(vdvdd)
tran 20p 2u 0 1n
let supply = -(v(AVDD)*i(vavdd) + v(DVDD)*i(vdvdd))
meas tran pavg avg supply from=0 to=2u
let avg_uw = pavg*1e6
echo "avg_uw = $&avg_uw"
.endc
.end
