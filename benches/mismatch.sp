mismatch: whole sample-and-hold, channel gain, offset and sampling instant of one mismatch sample
.include $ROOT/benches/bench_models.sp
.include $ROOT/benches/whole_circuit.sp
.include $ROOT/design/core.sp
.include $ROOT/design/sample_hold_analog.sp

* SUPPLY AND REFERENCE CURRENT
vdd vdd 0 pwl(0 0 100n {vdd})
xiref iref vdd iref_source

* INPUT
* Samples at 470 ns + 50 ns n. Both channels take +0.4 V twice, then -0.4 V twice, then three
* samples each on a 20 mV/ns ramp through zero at its clock edge, which give the effective instant.
vsig sig 0 pwl(0n 0 425n 0 426n 0.4 625n 0.4 626n -0.4 825n -0.4 826n -0.2
+ 860n -0.2 880n 0.2 881n -0.2 910n -0.2 930n 0.2 931n -0.2 960n -0.2
+ 980n 0.2 981n -0.2 1010n -0.2 1030n 0.2 1031n -0.2 1060n -0.2 1080n 0.2
+ 1081n -0.2 1110n -0.2 1130n 0.2 1131n 0)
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
tran 0.1n 1190n 0 0.2n uic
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
