release: whole sample-and-hold, held error of every sample after an early and a late divider release
.include $ROOT/benches/bench_models.sp
.include $ROOT/benches/whole_circuit.sp
.include $ROOT/design/core.sp
.include $ROOT/design/sample_hold_analog.sp

* SUPPLY AND REFERENCE CURRENT
vdd vdd 0 pwl(0 0 100n {vdd})
xiref iref vdd iref_source

* INPUT
* The function bench's 16 levels repeat from the first sampling instant at 170 ns, so every sample
* after either release meets its own level again 16 samples later.
vsig sig 0 pwl(0n -0.45 175n -0.45 176n +0.39 225n +0.39 226n +0.45 275n +0.45 276n -0.39
+ 325n -0.39 326n -0.33 375n -0.33 376n +0.27 425n +0.27 426n +0.33 475n +0.33 476n -0.27
+ 525n -0.27 526n -0.21 575n -0.21 576n +0.15 625n +0.15 626n +0.21 675n +0.21 676n -0.15
+ 725n -0.15 726n -0.09 775n -0.09 776n +0.03 825n +0.03 826n +0.09 875n +0.09 876n -0.03
+ 925n -0.03 926n -0.45 975n -0.45 976n +0.39 1025n +0.39 1026n +0.45 1075n +0.45 1076n -0.39
+ 1125n -0.39 1126n -0.33 1175n -0.33 1176n +0.27 1225n +0.27 1226n +0.33 1275n +0.33 1276n -0.27
+ 1325n -0.27 1326n -0.21 1375n -0.21 1376n +0.15 1425n +0.15 1426n +0.21 1475n +0.21 1476n -0.15
+ 1525n -0.15 1526n -0.09 1575n -0.09 1576n +0.03 1625n +0.03 1626n +0.09 1675n +0.09 1676n -0.03
+ 1725n -0.03 1726n -0.45 1775n -0.45 1776n +0.39 1825n +0.39 1826n +0.45 1875n +0.45 1876n -0.39
+ 1925n -0.39 1926n -0.33 1975n -0.33 1976n +0.27 2025n +0.27 2026n +0.33 2075n +0.33 2076n -0.27
+ 2125n -0.27 2126n -0.21 2175n -0.21 2176n +0.15 2225n +0.15 2226n +0.21 2275n +0.21 2276n -0.15)
xbuf sig vinp vinn sensor_buffer

* CLOCK AND DIVIDER RELEASE
* Released just after a falling clk edge, as the control block's synchroniser does, first 45 ns
* after the supply ramp and then at 995 ns.
xclk clk clock_source period=50n delay=119.9n
xrst divider_rst_n reset_source trelease=145.2n
.csparam vdd={vdd}

* DEVICE AND SUB-ADC LOADS
xdut vdd 0 vinp vinn clk divider_rst_n iref outap outan outbp outbn hold_a hold_b sample_hold_analog
xloada outap outan 0 adc_load
xloadb outbp outbn 0 adc_load

.control
save v(sig) v(outap) v(outan) v(outbp) v(outbn) v(hold_a) v(hold_b)
set wr_singlescale
set wr_vecnames

* EARLY RELEASE
tran 0.1n 2040n 0 0.25n uic
let outa = v(outap) - v(outan)
let outb = v(outbp) - v(outbn)
let sig = v(sig)
let hold_a = v(hold_a)
let hold_b = v(hold_b)
wrdata release_early.txt sig outa outb hold_a hold_b

* LATE RELEASE
let release = 995.2e-9
let edge_end = 995.4e-9
alter @v.xrst.vpwl[pwl] = [ 0 0 $&release 0 $&edge_end $&vdd ]
tran 0.1n 2290n 0 0.25n uic
let outa = v(outap) - v(outan)
let outb = v(outbp) - v(outbn)
let sig = v(sig)
let hold_a = v(hold_a)
let hold_b = v(hold_b)
wrdata release_late.txt sig outa outb hold_a hold_b
.endc
.end
