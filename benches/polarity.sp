hinpulse polarity: both polarities at one band and code near 750 MHz
.include $ROOT/spice/antenna.spice
.include $ROOT/spice/hinpulse_tx.spice

vavdd AVDD 0 {vdd}
vdvdd DVDD 0 {dvdd}
ibias AVDD IBIAS 5u
cibias IBIAS 0 1p

* band 4, code 9 (found by the search at tt), top gain, transmit enabled, counting path held
vb3 BAND3 0 0
vb2 b2_s 0 {dvdd}
rb2 b2_s BAND2 1k
vb1 BAND1 0 0
vb0 BAND0 0 0
vc4 CODE4 0 0
vc3 c3_s 0 {dvdd}
rc3 c3_s CODE3 1k
vc2 CODE2 0 0
vc1 CODE1 0 0
vc0 c0_s 0 {dvdd}
rc0 c0_s CODE0 1k
vg2 GAIN2 0 {dvdd}
vg1 GAIN1 0 {dvdd}
vg0 GAIN0 0 {dvdd}
vtx tx_s 0 {dvdd}
rtx tx_s TX_EN 1k
vcal CAL_RUN 0 0
vrst DIV_RST 0 {dvdd}

* a positive bit at 5 ns, a negative one at 35 ns
vdin din_s 0 pulse(0 {dvdd} 5n 80p 80p 2.42n 30n)
rdin din_s DIN 1k
vpol pol_s 0 pwl(0 0 1n 0 1.1n {dvdd} 20n {dvdd} 20.1n 0)
rpol pol_s POL 1k

xdut AVDD DVDD 0 IBIAS DIN POL GAIN2 GAIN1 GAIN0 BAND3 BAND2 BAND1 BAND0 CODE4 CODE3 CODE2 CODE1 CODE0
+ CAL_RUN DIV_RST TX_EN Q3 Q2 Q1 Q0 ANTP ANTN hinpulse_tx
xant ANTP ANTN antenna ca=4.5p la=6n

.control
set num_threads=1
option method=gear reltol=1e-4 rshunt=1e12
save v(xant.a) v(xant.b)
tran 10p 65n
wrdata antenna.txt (v(xant.a)-v(xant.b))/10
.endc
.end
