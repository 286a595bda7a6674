limiter edge count, gating, idle current and input load

vavdd avdd 0 {vdd}
vdvdd dvdd 0 {dvdd}

* limiter bias from the bias block on its own supply, hold strobes idle
vbsup bsup 0 {vdd}
ibias bsup ibias 5u
xbias ibias 0 0 vbn_osc vbn_drv vbn_dly vbn bsup 0 bias
.nodeset v(ibias)=0.9 v(vbn)=0.7

* enables from the sequencer, 80 ps edges
ven en_s 0 pwl(0 0 2n 0 2.08n {vdd} 65n {vdd} 65.08n 0)
vcnt cnt_s 0 pwl(0 0 5n 0 5.08n {vdd} 55n {vdd} 55.08n 0)
ren en_s en 1k
rcnt cnt_s cnt_en 1k

* oscillator drains at 0.2, 0.75 and 1.2 GHz, 0.3 V differential amplitude
vp1 p1_s 0 sin(1.5 0.075 0.2g 0 0 0)
vn1 n1_s 0 sin(1.5 0.075 0.2g 0 0 180)
vp2 p2_s 0 sin(1.5 0.075 0.75g 0 0 0)
vn2 n2_s 0 sin(1.5 0.075 0.75g 0 0 180)
vp3 p3_s 0 sin(1.5 0.075 1.2g 0 0 0)
vn3 n3_s 0 sin(1.5 0.075 1.2g 0 0 180)
rp1 p1_s p1 1k
rn1 n1_s n1 1k
rp2 p2_s p2 1k
rn2 n2_s n2 1k
rp3 p3_s p3 1k
rn3 n3_s n3 1k

xlim1 p1 n1 en cnt_en vbn clk1 avdd dvdd 0 limiter
xlim2 p2 n2 en cnt_en vbn clk2 avdd dvdd 0 limiter
xlim3 p3 n3 en cnt_en vbn clk3 avdd dvdd 0 limiter

* first divider stage
cclk1 clk1 0 10f
cclk2 clk2 0 10f
cclk3 clk3 0 10f

* input load at 750 MHz, on its own supplies and enables
vavdd4 avdd4 0 {vdd}
vdvdd4 dvdd4 0 {dvdd}
vp4 p4 0 dc 1.5 ac 1
vn4 n4 0 dc 1.5
ven4 en4 0 {vdd}
vcnt4 cnt4 0 {vdd}
xlim4 p4 n4 en4 cnt4 vbn clk4 avdd4 dvdd4 0 limiter
cclk4 clk4 0 10f

.control
set num_threads=1

* input capacitance in the counting and the pulse mode
ac lin 1 750meg 750meg
let cin_count = abs(imag(i(vp4))) / (2 * pi * 750e6)
alter vcnt4 dc=0
ac lin 1 750meg 750meg
let cin_pulse = abs(imag(i(vp4))) / (2 * pi * 750e6)
alter ven4 dc=0
ac lin 1 750meg 750meg
let cin_off = abs(imag(i(vp4))) / (2 * pi * 750e6)
let cin_ff = ac1.cin_count * 1e15
let cin_ff_delta = abs(ac1.cin_count - ac2.cin_pulse) * 1e15
let cin_off_ff_delta = abs(ac1.cin_count - cin_off) * 1e15
print cin_ff cin_ff_delta cin_off_ff_delta

save v(dvdd) v(clk1) v(clk2) v(clk3) i(vavdd) i(vdvdd)
tran 5p 130n 0 20p
let half = v(dvdd)[0] / 2
let n = length(time)
let window = (time[1,n-1] gt 10n) * (time[1,n-1] lt 50n)

* rising edges of clk over 40 ns against 8, 30 and 48
let high1 = v(clk1) gt half
let high2 = v(clk2) gt half
let high3 = v(clk3) gt half
let edges1 = floor(mean(((high1[1,n-1] - high1[0,n-2]) gt 0.5) * window) * (n - 1) + 0.5)
let edges2 = floor(mean(((high2[1,n-1] - high2[0,n-2]) gt 0.5) * window) * (n - 1) + 0.5)
let edges3 = floor(mean(((high3[1,n-1] - high3[0,n-2]) gt 0.5) * window) * (n - 1) + 0.5)
print edges1 edges2 edges3
let edge_err = abs(edges1 - 8)
if abs(edges2 - 30) > edge_err
  let edge_err = abs(edges2 - 30)
end
if abs(edges3 - 48) > edge_err
  let edge_err = abs(edges3 - 48)
end
print edge_err

* clk while cnt_en is low and the input runs
meas tran low1 max v(clk1) from=57n to=64n
meas tran low2 max v(clk2) from=57n to=64n
meas tran low3 max v(clk3) from=57n to=64n
let clk_low_v = low1
if low2 > clk_low_v
  let clk_low_v = low2
end
if low3 > clk_low_v
  let clk_low_v = low3
end
print clk_low_v

* supply current of the three limiters, en low and counting
let supply = -i(vavdd) - i(vdvdd)
meas tran i_idle avg supply from=110n to=130n
meas tran i_cal avg supply from=20n to=50n
let idle_na = abs(i_idle) * 1e9
let run_ua = i_cal * 1e6
print idle_na run_ua
.endc
.end
