function: whole sample-and-hold, 16-level staircase over 0.9 Vpp on both channels
.include $ROOT/benches/bench_models.sp
.include $ROOT/design/core.sp
.include $ROOT/design/sample_hold.sp

* SUPPLY AND REFERENCE CURRENT
vdd vdd 0 pwl(0 0 100n {vdd})
xiref iref vdd iref_source

* INPUT
* One level per sampling instant (1070 ns + 50 ns n), changed 5 ns after each instant.
* Channel A takes both ends of the swing, channel B the levels next to them.
vsig sig 0 pwl(0n -0.45 1075n -0.45 1076n +0.39 1125n +0.39 1126n +0.45 1175n +0.45 1176n -0.39
+ 1225n -0.39 1226n -0.33 1275n -0.33 1276n +0.27 1325n +0.27 1326n +0.33 1375n +0.33
+ 1376n -0.27 1425n -0.27 1426n -0.21 1475n -0.21 1476n +0.15 1525n +0.15 1526n +0.21
+ 1575n +0.21 1576n -0.15 1625n -0.15 1626n -0.09 1675n -0.09 1676n +0.03 1725n +0.03
+ 1726n +0.09 1775n +0.09 1776n -0.03)
xbuf sig vinp vinn sensor_buffer

* CLOCK AND RESET
xclk clk clock_source period=50n delay=119.9n
xrst rst_n reset_source trelease=155n

* DEVICE AND SUB-ADC LOADS
xdut vdd 0 vinp vinn clk rst_n iref outap outan outbp outbn hold_a hold_b sample_hold
xloada outap outan 0 adc_load
xloadb outbp outbn 0 adc_load

.control
save v(sig) v(outap) v(outan) v(outbp) v(outbn) v(hold_a) v(hold_b)
tran 0.1n 1880n 0 0.2n uic
set wr_singlescale
set wr_vecnames
let outa = v(outap) - v(outan)
let outb = v(outbp) - v(outbn)
let sig = v(sig)
let hold_a = v(hold_a)
let hold_b = v(hold_b)
wrdata function.txt sig outa outb hold_a hold_b
.endc
.end
