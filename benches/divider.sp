divider count, hold and reset

vdvdd dvdd 0 {dvdd}

* clock bursts from an inverter chain on dvdd: 37 edges at 1.2 GHz, 23 at 0.2 GHz, then eight bursts of 5 at 1.2 GHz
vclk clk_s 0 pwl(0 0 25.8333n 0 25.8833n {dvdd} 26.2500n {dvdd} 26.3000n 0 26.6667n 0 26.7167n {dvdd} 27.0833n {dvdd}
+ 27.1333n 0 27.5000n 0 27.5500n {dvdd} 27.9167n {dvdd} 27.9667n 0 28.3333n 0 28.3833n {dvdd} 28.7500n {dvdd}
+ 28.8000n 0 29.1667n 0 29.2167n {dvdd} 29.5833n {dvdd} 29.6333n 0 30.0000n 0 30.0500n {dvdd} 30.4167n {dvdd}
+ 30.4667n 0 30.8333n 0 30.8833n {dvdd} 31.2500n {dvdd} 31.3000n 0 31.6667n 0 31.7167n {dvdd} 32.0833n {dvdd}
+ 32.1333n 0 32.5000n 0 32.5500n {dvdd} 32.9167n {dvdd} 32.9667n 0 33.3333n 0 33.3833n {dvdd} 33.7500n {dvdd}
+ 33.8000n 0 34.1667n 0 34.2167n {dvdd} 34.5833n {dvdd} 34.6333n 0 35.0000n 0 35.0500n {dvdd} 35.4167n {dvdd}
+ 35.4667n 0 35.8333n 0 35.8833n {dvdd} 36.2500n {dvdd} 36.3000n 0 36.6667n 0 36.7167n {dvdd} 37.0833n {dvdd}
+ 37.1333n 0 37.5000n 0 37.5500n {dvdd} 37.9167n {dvdd} 37.9667n 0 38.3333n 0 38.3833n {dvdd} 38.7500n {dvdd}
+ 38.8000n 0 39.1667n 0 39.2167n {dvdd} 39.5833n {dvdd} 39.6333n 0 40.0000n 0 40.0500n {dvdd} 40.4167n {dvdd}
+ 40.4667n 0 40.8333n 0 40.8833n {dvdd} 41.2500n {dvdd} 41.3000n 0 41.6667n 0 41.7167n {dvdd} 42.0833n {dvdd}
+ 42.1333n 0 42.5000n 0 42.5500n {dvdd} 42.9167n {dvdd} 42.9667n 0 43.3333n 0 43.3833n {dvdd} 43.7500n {dvdd}
+ 43.8000n 0 44.1667n 0 44.2167n {dvdd} 44.5833n {dvdd} 44.6333n 0 45.0000n 0 45.0500n {dvdd} 45.4167n {dvdd}
+ 45.4667n 0 45.8333n 0 45.8833n {dvdd} 46.2500n {dvdd} 46.3000n 0 46.6667n 0 46.7167n {dvdd} 47.0833n {dvdd}
+ 47.1333n 0 47.5000n 0 47.5500n {dvdd} 47.9167n {dvdd} 47.9667n 0 48.3333n 0 48.3833n {dvdd} 48.7500n {dvdd}
+ 48.8000n 0 49.1667n 0 49.2167n {dvdd} 49.5833n {dvdd} 49.6333n 0 50.0000n 0 50.0500n {dvdd} 50.4167n {dvdd}
+ 50.4667n 0 50.8333n 0 50.8833n {dvdd} 51.2500n {dvdd} 51.3000n 0 51.6667n 0 51.7167n {dvdd} 52.0833n {dvdd}
+ 52.1333n 0 52.5000n 0 52.5500n {dvdd} 52.9167n {dvdd} 52.9667n 0 53.3333n 0 53.3833n {dvdd} 53.7500n {dvdd}
+ 53.8000n 0 54.1667n 0 54.2167n {dvdd} 54.5833n {dvdd} 54.6333n 0 55.0000n 0 55.0500n {dvdd} 55.4167n {dvdd}
+ 55.4667n 0 55.8333n 0 55.8833n {dvdd} 56.2500n {dvdd} 56.3000n 0 1085.0000n 0 1085.0500n {dvdd} 1087.5000n {dvdd}
+ 1087.5500n 0 1090.0000n 0 1090.0500n {dvdd} 1092.5000n {dvdd} 1092.5500n 0 1095.0000n 0 1095.0500n {dvdd} 1097.5000n {dvdd}
+ 1097.5500n 0 1100.0000n 0 1100.0500n {dvdd} 1102.5000n {dvdd} 1102.5500n 0 1105.0000n 0 1105.0500n {dvdd} 1107.5000n {dvdd}
+ 1107.5500n 0 1110.0000n 0 1110.0500n {dvdd} 1112.5000n {dvdd} 1112.5500n 0 1115.0000n 0 1115.0500n {dvdd} 1117.5000n {dvdd}
+ 1117.5500n 0 1120.0000n 0 1120.0500n {dvdd} 1122.5000n {dvdd} 1122.5500n 0 1125.0000n 0 1125.0500n {dvdd} 1127.5000n {dvdd}
+ 1127.5500n 0 1130.0000n 0 1130.0500n {dvdd} 1132.5000n {dvdd} 1132.5500n 0 1135.0000n 0 1135.0500n {dvdd} 1137.5000n {dvdd}
+ 1137.5500n 0 1140.0000n 0 1140.0500n {dvdd} 1142.5000n {dvdd} 1142.5500n 0 1145.0000n 0 1145.0500n {dvdd} 1147.5000n {dvdd}
+ 1147.5500n 0 1150.0000n 0 1150.0500n {dvdd} 1152.5000n {dvdd} 1152.5500n 0 1155.0000n 0 1155.0500n {dvdd} 1157.5000n {dvdd}
+ 1157.5500n 0 1160.0000n 0 1160.0500n {dvdd} 1162.5000n {dvdd} 1162.5500n 0 1165.0000n 0 1165.0500n {dvdd} 1167.5000n {dvdd}
+ 1167.5500n 0 1170.0000n 0 1170.0500n {dvdd} 1172.5000n {dvdd} 1172.5500n 0 1175.0000n 0 1175.0500n {dvdd} 1177.5000n {dvdd}
+ 1177.5500n 0 1180.0000n 0 1180.0500n {dvdd} 1182.5000n {dvdd} 1182.5500n 0 1185.0000n 0 1185.0500n {dvdd} 1187.5000n {dvdd}
+ 1187.5500n 0 1190.0000n 0 1190.0500n {dvdd} 1192.5000n {dvdd} 1192.5500n 0 1195.0000n 0 1195.0500n {dvdd} 1197.5000n {dvdd}
+ 1197.5500n 0 1220.8333n 0 1220.8833n {dvdd} 1221.2500n {dvdd} 1221.3000n 0 1221.6667n 0 1221.7167n {dvdd} 1222.0833n {dvdd}
+ 1222.1333n 0 1222.5000n 0 1222.5500n {dvdd} 1222.9167n {dvdd} 1222.9667n 0 1223.3333n 0 1223.3833n {dvdd} 1223.7500n {dvdd}
+ 1223.8000n 0 1224.1667n 0 1224.2167n {dvdd} 1224.5833n {dvdd} 1224.6333n 0 1530.8333n 0 1530.8833n {dvdd} 1531.2500n {dvdd}
+ 1531.3000n 0 1531.6667n 0 1531.7167n {dvdd} 1532.0833n {dvdd} 1532.1333n 0 1532.5000n 0 1532.5500n {dvdd} 1532.9167n {dvdd}
+ 1532.9667n 0 1533.3333n 0 1533.3833n {dvdd} 1533.7500n {dvdd} 1533.8000n 0 1534.1667n 0 1534.2167n {dvdd} 1534.5833n {dvdd}
+ 1534.6333n 0 1840.8333n 0 1840.8833n {dvdd} 1841.2500n {dvdd} 1841.3000n 0 1841.6667n 0 1841.7167n {dvdd} 1842.0833n {dvdd}
+ 1842.1333n 0 1842.5000n 0 1842.5500n {dvdd} 1842.9167n {dvdd} 1842.9667n 0 1843.3333n 0 1843.3833n {dvdd} 1843.7500n {dvdd}
+ 1843.8000n 0 1844.1667n 0 1844.2167n {dvdd} 1844.5833n {dvdd} 1844.6333n 0 2150.8333n 0 2150.8833n {dvdd} 2151.2500n {dvdd}
+ 2151.3000n 0 2151.6667n 0 2151.7167n {dvdd} 2152.0833n {dvdd} 2152.1333n 0 2152.5000n 0 2152.5500n {dvdd} 2152.9167n {dvdd}
+ 2152.9667n 0 2153.3333n 0 2153.3833n {dvdd} 2153.7500n {dvdd} 2153.8000n 0 2154.1667n 0 2154.2167n {dvdd} 2154.5833n {dvdd}
+ 2154.6333n 0 2460.8333n 0 2460.8833n {dvdd} 2461.2500n {dvdd} 2461.3000n 0 2461.6667n 0 2461.7167n {dvdd} 2462.0833n {dvdd}
+ 2462.1333n 0 2462.5000n 0 2462.5500n {dvdd} 2462.9167n {dvdd} 2462.9667n 0 2463.3333n 0 2463.3833n {dvdd} 2463.7500n {dvdd}
+ 2463.8000n 0 2464.1667n 0 2464.2167n {dvdd} 2464.5833n {dvdd} 2464.6333n 0 2770.8333n 0 2770.8833n {dvdd} 2771.2500n {dvdd}
+ 2771.3000n 0 2771.6667n 0 2771.7167n {dvdd} 2772.0833n {dvdd} 2772.1333n 0 2772.5000n 0 2772.5500n {dvdd} 2772.9167n {dvdd}
+ 2772.9667n 0 2773.3333n 0 2773.3833n {dvdd} 2773.7500n {dvdd} 2773.8000n 0 2774.1667n 0 2774.2167n {dvdd} 2774.5833n {dvdd}
+ 2774.6333n 0 3080.8333n 0 3080.8833n {dvdd} 3081.2500n {dvdd} 3081.3000n 0 3081.6667n 0 3081.7167n {dvdd} 3082.0833n {dvdd}
+ 3082.1333n 0 3082.5000n 0 3082.5500n {dvdd} 3082.9167n {dvdd} 3082.9667n 0 3083.3333n 0 3083.3833n {dvdd} 3083.7500n {dvdd}
+ 3083.8000n 0 3084.1667n 0 3084.2167n {dvdd} 3084.5833n {dvdd} 3084.6333n 0 3390.8333n 0 3390.8833n {dvdd} 3391.2500n {dvdd}
+ 3391.3000n 0 3391.6667n 0 3391.7167n {dvdd} 3392.0833n {dvdd} 3392.1333n 0 3392.5000n 0 3392.5500n {dvdd} 3392.9167n {dvdd}
+ 3392.9667n 0 3393.3333n 0 3393.3833n {dvdd} 3393.7500n {dvdd} 3393.8000n 0 3394.1667n 0 3394.2167n {dvdd} 3394.5833n {dvdd}
+ 3394.6333n 0)
rclk clk_s clk_a 200
xg1 clk_a clk_b dvdd 0 bench_inv
xg2 clk_b clk dvdd 0 bench_inv

* reset from the controller: released at 20 ns, then held for 1 us with the clock stopped
vrst rst_s 0 pwl(0 {dvdd} 20n {dvdd} 20.05n 0 70n 0 70.05n {dvdd} 1070n {dvdd} 1070.05n 0)
rrst rst_s rst 200

xdut clk rst q3 q2 q1 q0 dvdd 0 divider

* controller inputs
cq3 q3 0 5f
cq2 q2 0 5f
cq1 q1 0 5f
cq0 q0 0 5f

.subckt bench_inv a y vdd vss
xp y a vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
xn y a vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
.ends


.control
set num_threads=1
save v(dvdd) v(clk) v(rst) v(q3) v(q2) v(q1) v(q0)
tran 20p 3714.1667n
let half = v(dvdd)[0] / 2
let n = length(time)
let q3_high = v(q3) gt half
let q3_step = q3_high[0,n-2] - q3_high[1,n-1]

* count read after each run: q plus 16 for every fall of q3
let count_err = 0
let window = (time[1,n-1] gt 20.0000n) * (time[1,n-1] lt 63.8333n)
let wraps = mean((q3_step gt 0.5) * window) * (n - 1)
meas tran bit0 find v(q0) at=63.8333n
meas tran bit1 find v(q1) at=63.8333n
meas tran bit2 find v(q2) at=63.8333n
meas tran bit3 find v(q3) at=63.8333n
let count = 16 * wraps + 8 * (bit3 gt half) + 4 * (bit2 gt half) + 2 * (bit1 gt half) + (bit0 gt half)
let error = abs(count - 37)
if error > count_err
  let count_err = error
end
let window = (time[1,n-1] gt 1070.0000n) * (time[1,n-1] lt 1203.0000n)
let wraps = mean((q3_step gt 0.5) * window) * (n - 1)
meas tran bit0 find v(q0) at=1203.0000n
meas tran bit1 find v(q1) at=1203.0000n
meas tran bit2 find v(q2) at=1203.0000n
meas tran bit3 find v(q3) at=1203.0000n
let count = 16 * wraps + 8 * (bit3 gt half) + 4 * (bit2 gt half) + 2 * (bit1 gt half) + (bit0 gt half)
let error = abs(count - 23)
if error > count_err
  let count_err = error
end

* clock stopped low at eight phases of the count
let hold_err = 0
meas tran top0 max v(q0) from=1229.1667n to=1529.1667n
meas tran bottom0 min v(q0) from=1229.1667n to=1529.1667n
let hold_err = hold_err + ((top0 - bottom0) gt half)
meas tran top1 max v(q1) from=1229.1667n to=1529.1667n
meas tran bottom1 min v(q1) from=1229.1667n to=1529.1667n
let hold_err = hold_err + ((top1 - bottom1) gt half)
meas tran top2 max v(q2) from=1229.1667n to=1529.1667n
meas tran bottom2 min v(q2) from=1229.1667n to=1529.1667n
let hold_err = hold_err + ((top2 - bottom2) gt half)
meas tran top3 max v(q3) from=1229.1667n to=1529.1667n
meas tran bottom3 min v(q3) from=1229.1667n to=1529.1667n
let hold_err = hold_err + ((top3 - bottom3) gt half)
let count = 8 * (bottom3 gt half) + 4 * (bottom2 gt half) + 2 * (bottom1 gt half) + (bottom0 gt half)
let error = abs(count - 12)
if error > count_err
  let count_err = error
end
meas tran top0 max v(q0) from=1539.1667n to=1839.1667n
meas tran bottom0 min v(q0) from=1539.1667n to=1839.1667n
let hold_err = hold_err + ((top0 - bottom0) gt half)
meas tran top1 max v(q1) from=1539.1667n to=1839.1667n
meas tran bottom1 min v(q1) from=1539.1667n to=1839.1667n
let hold_err = hold_err + ((top1 - bottom1) gt half)
meas tran top2 max v(q2) from=1539.1667n to=1839.1667n
meas tran bottom2 min v(q2) from=1539.1667n to=1839.1667n
let hold_err = hold_err + ((top2 - bottom2) gt half)
meas tran top3 max v(q3) from=1539.1667n to=1839.1667n
meas tran bottom3 min v(q3) from=1539.1667n to=1839.1667n
let hold_err = hold_err + ((top3 - bottom3) gt half)
let count = 8 * (bottom3 gt half) + 4 * (bottom2 gt half) + 2 * (bottom1 gt half) + (bottom0 gt half)
let error = abs(count - 1)
if error > count_err
  let count_err = error
end
meas tran top0 max v(q0) from=1849.1667n to=2149.1667n
meas tran bottom0 min v(q0) from=1849.1667n to=2149.1667n
let hold_err = hold_err + ((top0 - bottom0) gt half)
meas tran top1 max v(q1) from=1849.1667n to=2149.1667n
meas tran bottom1 min v(q1) from=1849.1667n to=2149.1667n
let hold_err = hold_err + ((top1 - bottom1) gt half)
meas tran top2 max v(q2) from=1849.1667n to=2149.1667n
meas tran bottom2 min v(q2) from=1849.1667n to=2149.1667n
let hold_err = hold_err + ((top2 - bottom2) gt half)
meas tran top3 max v(q3) from=1849.1667n to=2149.1667n
meas tran bottom3 min v(q3) from=1849.1667n to=2149.1667n
let hold_err = hold_err + ((top3 - bottom3) gt half)
let count = 8 * (bottom3 gt half) + 4 * (bottom2 gt half) + 2 * (bottom1 gt half) + (bottom0 gt half)
let error = abs(count - 6)
if error > count_err
  let count_err = error
end
meas tran top0 max v(q0) from=2159.1667n to=2459.1667n
meas tran bottom0 min v(q0) from=2159.1667n to=2459.1667n
let hold_err = hold_err + ((top0 - bottom0) gt half)
meas tran top1 max v(q1) from=2159.1667n to=2459.1667n
meas tran bottom1 min v(q1) from=2159.1667n to=2459.1667n
let hold_err = hold_err + ((top1 - bottom1) gt half)
meas tran top2 max v(q2) from=2159.1667n to=2459.1667n
meas tran bottom2 min v(q2) from=2159.1667n to=2459.1667n
let hold_err = hold_err + ((top2 - bottom2) gt half)
meas tran top3 max v(q3) from=2159.1667n to=2459.1667n
meas tran bottom3 min v(q3) from=2159.1667n to=2459.1667n
let hold_err = hold_err + ((top3 - bottom3) gt half)
let count = 8 * (bottom3 gt half) + 4 * (bottom2 gt half) + 2 * (bottom1 gt half) + (bottom0 gt half)
let error = abs(count - 11)
if error > count_err
  let count_err = error
end
meas tran top0 max v(q0) from=2469.1667n to=2769.1667n
meas tran bottom0 min v(q0) from=2469.1667n to=2769.1667n
let hold_err = hold_err + ((top0 - bottom0) gt half)
meas tran top1 max v(q1) from=2469.1667n to=2769.1667n
meas tran bottom1 min v(q1) from=2469.1667n to=2769.1667n
let hold_err = hold_err + ((top1 - bottom1) gt half)
meas tran top2 max v(q2) from=2469.1667n to=2769.1667n
meas tran bottom2 min v(q2) from=2469.1667n to=2769.1667n
let hold_err = hold_err + ((top2 - bottom2) gt half)
meas tran top3 max v(q3) from=2469.1667n to=2769.1667n
meas tran bottom3 min v(q3) from=2469.1667n to=2769.1667n
let hold_err = hold_err + ((top3 - bottom3) gt half)
let count = 8 * (bottom3 gt half) + 4 * (bottom2 gt half) + 2 * (bottom1 gt half) + (bottom0 gt half)
let error = abs(count - 0)
if error > count_err
  let count_err = error
end
meas tran top0 max v(q0) from=2779.1667n to=3079.1667n
meas tran bottom0 min v(q0) from=2779.1667n to=3079.1667n
let hold_err = hold_err + ((top0 - bottom0) gt half)
meas tran top1 max v(q1) from=2779.1667n to=3079.1667n
meas tran bottom1 min v(q1) from=2779.1667n to=3079.1667n
let hold_err = hold_err + ((top1 - bottom1) gt half)
meas tran top2 max v(q2) from=2779.1667n to=3079.1667n
meas tran bottom2 min v(q2) from=2779.1667n to=3079.1667n
let hold_err = hold_err + ((top2 - bottom2) gt half)
meas tran top3 max v(q3) from=2779.1667n to=3079.1667n
meas tran bottom3 min v(q3) from=2779.1667n to=3079.1667n
let hold_err = hold_err + ((top3 - bottom3) gt half)
let count = 8 * (bottom3 gt half) + 4 * (bottom2 gt half) + 2 * (bottom1 gt half) + (bottom0 gt half)
let error = abs(count - 5)
if error > count_err
  let count_err = error
end
meas tran top0 max v(q0) from=3089.1667n to=3389.1667n
meas tran bottom0 min v(q0) from=3089.1667n to=3389.1667n
let hold_err = hold_err + ((top0 - bottom0) gt half)
meas tran top1 max v(q1) from=3089.1667n to=3389.1667n
meas tran bottom1 min v(q1) from=3089.1667n to=3389.1667n
let hold_err = hold_err + ((top1 - bottom1) gt half)
meas tran top2 max v(q2) from=3089.1667n to=3389.1667n
meas tran bottom2 min v(q2) from=3089.1667n to=3389.1667n
let hold_err = hold_err + ((top2 - bottom2) gt half)
meas tran top3 max v(q3) from=3089.1667n to=3389.1667n
meas tran bottom3 min v(q3) from=3089.1667n to=3389.1667n
let hold_err = hold_err + ((top3 - bottom3) gt half)
let count = 8 * (bottom3 gt half) + 4 * (bottom2 gt half) + 2 * (bottom1 gt half) + (bottom0 gt half)
let error = abs(count - 10)
if error > count_err
  let count_err = error
end
meas tran top0 max v(q0) from=3399.1667n to=3699.1667n
meas tran bottom0 min v(q0) from=3399.1667n to=3699.1667n
let hold_err = hold_err + ((top0 - bottom0) gt half)
meas tran top1 max v(q1) from=3399.1667n to=3699.1667n
meas tran bottom1 min v(q1) from=3399.1667n to=3699.1667n
let hold_err = hold_err + ((top1 - bottom1) gt half)
meas tran top2 max v(q2) from=3399.1667n to=3699.1667n
meas tran bottom2 min v(q2) from=3399.1667n to=3699.1667n
let hold_err = hold_err + ((top2 - bottom2) gt half)
meas tran top3 max v(q3) from=3399.1667n to=3699.1667n
meas tran bottom3 min v(q3) from=3399.1667n to=3699.1667n
let hold_err = hold_err + ((top3 - bottom3) gt half)
let count = 8 * (bottom3 gt half) + 4 * (bottom2 gt half) + 2 * (bottom1 gt half) + (bottom0 gt half)
let error = abs(count - 15)
if error > count_err
  let count_err = error
end

* reset held for 1 us with the clock stopped
let rst_err = 0
meas tran reset0 max v(q0) from=75n to=1070n
let rst_err = rst_err + (reset0 gt half)
meas tran reset1 max v(q1) from=75n to=1070n
let rst_err = rst_err + (reset1 gt half)
meas tran reset2 max v(q2) from=75n to=1070n
let rst_err = rst_err + (reset2 gt half)
meas tran reset3 max v(q3) from=75n to=1070n
let rst_err = rst_err + (reset3 gt half)
print count_err hold_err rst_err
.endc
.end
