sfdr: whole sample-and-hold, 0.9 Vpp at 4.84375 MHz, 128-sample coherent record and supply power
.include $ROOT/benches/bench_models.sp
.include $ROOT/benches/whole_circuit.sp
.include $ROOT/design/core.sp
.include $ROOT/design/sample_hold_analog.sp

* SUPPLY AND REFERENCE CURRENT
vdd vdd 0 pwl(0 0 100n {vdd})
xiref iref vdd iref_source

* INPUT
* 31 cycles in 128 samples at 20 MS/s; the record starts at 470 ns, 325 ns after the divider is released.
* The full-scale run sets amplitude to 0.5.
.param amplitude=0.45
vsig sig 0 sin(0 {amplitude} 4.84375meg 0 0 17)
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
save v(sig) v(outap) v(outan) v(outbp) v(outbn) v(hold_a) v(hold_b) v(vdd) i(vdd)
tran 0.1n 6980n 0 0.25n uic
let supply = -i(vdd) * v(vdd)
meas tran supply_power avg supply from=470n to=6870n
let power_mw = supply_power * 1000
print power_mw
set wr_singlescale
set wr_vecnames
let outa = v(outap) - v(outan)
let outb = v(outbp) - v(outbn)
let sig = v(sig)
let hold_a = v(hold_a)
let hold_b = v(hold_b)
wrdata sfdr.txt sig outa outb hold_a hold_b
.endc
.end
