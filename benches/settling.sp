settling: whole sample-and-hold, full-swing step into an extended hold on each channel and polarity
.include $ROOT/benches/bench_models.sp
.include $ROOT/benches/whole_circuit.sp
.include $ROOT/design/core.sp
.include $ROOT/design/sample_hold_analog.sp

* SUPPLY AND REFERENCE CURRENT
vdd vdd 0 pwl(0 0 100n {vdd})
xiref iref vdd iref_source

* CLOCK WITH FOUR EXTENDED HOLDS
* Both channels and the OTA output first hold the opposite full-scale level, so each step
* starts from the worst remembered load. The edge after each step comes 250 ns late.
vregular regular 0 pulse(0 {vdd} 119.9n 200p 200p 24.8n 50n)
vcases cases 0 pwl(0n 0 469.9n 0 470.1n {vdd} 494.9n {vdd} 495.1n 0 519.9n 0
+ 520.1n {vdd} 544.9n {vdd} 545.1n 0 569.9n 0 570.1n {vdd} 594.9n {vdd}
+ 595.1n 0 619.9n 0 620.1n {vdd} 644.9n {vdd} 645.1n 0 669.9n 0
+ 670.1n {vdd} 694.9n {vdd} 695.1n 0 919.9n 0 920.1n {vdd} 944.9n {vdd}
+ 945.1n 0 969.9n 0 970.1n {vdd} 994.9n {vdd} 995.1n 0 1019.9n 0
+ 1020.1n {vdd} 1044.9n {vdd} 1045.1n 0 1269.9n 0 1270.1n {vdd} 1294.9n {vdd}
+ 1295.1n 0 1319.9n 0 1320.1n {vdd} 1344.9n {vdd} 1345.1n 0 1369.9n 0
+ 1370.1n {vdd} 1394.9n {vdd} 1395.1n 0 1619.9n 0 1620.1n {vdd} 1644.9n {vdd}
+ 1645.1n 0 1669.9n 0 1670.1n {vdd} 1694.9n {vdd} 1695.1n 0 1719.9n 0
+ 1720.1n {vdd} 1744.9n {vdd} 1745.1n 0 1969.9n 0 1970.1n {vdd} 1994.9n {vdd}
+ 1995.1n 0)
bclock clocksrc 0 v = time < 450n ? v(regular) : v(cases)
rclock clocksrc clk 100
* The divider is released just after a falling clk edge, where the control block's synchroniser
* releases it, and every stimulus below counts from that release.
xrst divider_rst_n reset_source trelease=145.2n

* INPUT
* Samples at 470, 520, 570, 620 ns hold -0.45 V; A steps to +0.45 V at 670 ns, B at 1020 ns,
* then the polarity is reversed for A at 1370 ns and B at 1720 ns.
vsig sig 0 pwl(0n -0.45 625n -0.45 626n +0.45 675n +0.45 676n -0.45 975n -0.45 976n +0.45
+ 1325n +0.45 1326n -0.45 1375n -0.45 1376n +0.45 1675n +0.45 1676n -0.45 1725n -0.45
+ 1726n +0.00)
xbuf sig vinp vinn sensor_buffer

* DEVICE AND SUB-ADC LOADS
xdut vdd 0 vinp vinn clk divider_rst_n iref outap outan outbp outbn hold_a hold_b sample_hold_analog
xloada outap outan 0 adc_load
xloadb outbp outbn 0 adc_load

.control
save v(outap) v(outan) v(outbp) v(outbn) v(hold_a) v(hold_b)
tran 0.1n 1980n 0 0.2n uic
set wr_singlescale
set wr_vecnames
let outa = v(outap) - v(outan)
let outb = v(outbp) - v(outbn)
let hold_a = v(hold_a)
let hold_b = v(hold_b)
wrdata settling.txt outa outb hold_a hold_b
.endc
.end
