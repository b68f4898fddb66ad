mismatch: whole sample-and-hold, channel gain, offset and sampling instant of one mismatch sample
.include $ROOT/benches/bench_models.sp
.include $ROOT/design/core.sp
.include $ROOT/design/sample_hold_analog.sp

* SUPPLY AND REFERENCE CURRENT
vdd vdd 0 pwl(0 0 100n {vdd})
xiref iref vdd iref_source

* INPUT
* Samples at 1070 ns + 50 ns n. Both channels take +0.4 V twice, then -0.4 V twice, then three
* samples each on a 20 mV/ns ramp through zero at its clock edge, which give the effective instant.
vsig sig 0 pwl(0n 0 1025n 0 1026n 0.4 1225n 0.4 1226n -0.4 1425n -0.4 1426n -0.2
+ 1460n -0.2 1480n 0.2 1481n -0.2 1510n -0.2 1530n 0.2 1531n -0.2 1560n -0.2
+ 1580n 0.2 1581n -0.2 1610n -0.2 1630n 0.2 1631n -0.2 1660n -0.2 1680n 0.2
+ 1681n -0.2 1710n -0.2 1730n 0.2 1731n 0)
xbuf sig vinp vinn sensor_buffer

* CLOCK AND RESET
xclk clk clock_source period=50n delay=119.9n
* The divider is released just after a falling clk edge, where the control block's synchroniser
* releases it, and every stimulus below counts from that release.
xrst divider_rst_n reset_source trelease=145.2n

* DEVICE AND SUB-ADC LOADS
xdut vdd 0 vinp vinn clk divider_rst_n iref outap outan outbp outbn hold_a hold_b sample_hold_analog
xloada outap outan 0 adc_load
xloadb outbp outbn 0 adc_load

.control
save v(sig) v(clk) v(outap) v(outan) v(outbp) v(outbn) v(hold_a) v(hold_b)
tran 0.1n 1790n 0 0.2n uic
set wr_singlescale
set wr_vecnames
let outa = v(outap) - v(outan)
let outb = v(outbp) - v(outbn)
let sig = v(sig)
let clk = v(clk)
let hold_a = v(hold_a)
let hold_b = v(hold_b)
wrdata mismatch.txt sig clk outa outb hold_a hold_b
.endc
.end
