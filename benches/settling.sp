settling: whole sample-and-hold, full-swing step into an extended hold on each channel and polarity
.include $ROOT/benches/bench_models.sp
.include $ROOT/design/core.sp
.include $ROOT/design/sample_hold_analog.sp

* SUPPLY AND REFERENCE CURRENT
vdd vdd 0 pwl(0 0 100n {vdd})
xiref iref vdd iref_source

* CLOCK WITH FOUR EXTENDED HOLDS
* Both channels and the OTA output first hold the opposite full-scale level, so each step
* starts from the worst remembered load. The edge after each step comes 250 ns late.
vregular regular 0 pulse(0 {vdd} 119.9n 200p 200p 24.8n 50n)
vcases cases 0 pwl(0n 0 1069.9n 0 1070.1n {vdd} 1094.9n {vdd} 1095.1n 0 1119.9n 0
+ 1120.1n {vdd} 1144.9n {vdd} 1145.1n 0 1169.9n 0 1170.1n {vdd} 1194.9n {vdd}
+ 1195.1n 0 1219.9n 0 1220.1n {vdd} 1244.9n {vdd} 1245.1n 0 1269.9n 0
+ 1270.1n {vdd} 1294.9n {vdd} 1295.1n 0 1519.9n 0 1520.1n {vdd} 1544.9n {vdd}
+ 1545.1n 0 1569.9n 0 1570.1n {vdd} 1594.9n {vdd} 1595.1n 0 1619.9n 0
+ 1620.1n {vdd} 1644.9n {vdd} 1645.1n 0 1869.9n 0 1870.1n {vdd} 1894.9n {vdd}
+ 1895.1n 0 1919.9n 0 1920.1n {vdd} 1944.9n {vdd} 1945.1n 0 1969.9n 0
+ 1970.1n {vdd} 1994.9n {vdd} 1995.1n 0 2219.9n 0 2220.1n {vdd} 2244.9n {vdd}
+ 2245.1n 0 2269.9n 0 2270.1n {vdd} 2294.9n {vdd} 2295.1n 0 2319.9n 0
+ 2320.1n {vdd} 2344.9n {vdd} 2345.1n 0 2569.9n 0 2570.1n {vdd} 2594.9n {vdd}
+ 2595.1n 0)
bclock clocksrc 0 v = time < 1050n ? v(regular) : v(cases)
rclock clocksrc clk 100
* The divider is released just after a falling clk edge, where the control block's synchroniser
* releases it, and every stimulus below counts from that release.
xrst divider_rst_n reset_source trelease=145.2n

* INPUT
* Samples at 1070, 1120, 1170, 1220 ns hold -0.45 V; A steps to +0.45 V at 1270 ns, B at 1620 ns,
* then the polarity is reversed for A at 1970 ns and B at 2320 ns.
vsig sig 0 pwl(0n -0.45 1225n -0.45 1226n +0.45 1275n +0.45 1276n -0.45 1575n -0.45 1576n +0.45
+ 1925n +0.45 1926n -0.45 1975n -0.45 1976n +0.45 2275n +0.45 2276n -0.45 2325n -0.45
+ 2326n +0.00)
xbuf sig vinp vinn sensor_buffer

* DEVICE AND SUB-ADC LOADS
xdut vdd 0 vinp vinn clk divider_rst_n iref outap outan outbp outbn hold_a hold_b sample_hold_analog
xloada outap outan 0 adc_load
xloadb outbp outbn 0 adc_load

.control
save v(outap) v(outan) v(outbp) v(outbn) v(hold_a) v(hold_b)
tran 0.1n 2580n 0 0.2n uic
set wr_singlescale
set wr_vecnames
let outa = v(outap) - v(outan)
let outb = v(outbp) - v(outbn)
let hold_a = v(hold_a)
let hold_b = v(hold_b)
wrdata settling.txt outa outb hold_a hold_b
.endc
.end
