startup: whole sample-and-hold from a 100 ns supply ramp, output common mode and vocm at 1.5 us
.include $ROOT/benches/bench_models.sp
.include $ROOT/design/core.sp
.include $ROOT/design/sample_hold.sp

* SUPPLY RAMP AND REFERENCE CURRENT
vdd vdd 0 pwl(0 0 100n {vdd})
xiref iref vdd iref_source

* INPUT AT MID-SCALE
vsig sig 0 0
xbuf sig vinp vinn sensor_buffer

* CLOCK AND RESET
* The clock runs from the end of the ramp; reset is released 100 ns later.
xclk clk clock_source period=50n delay=119.9n
xrst rst_n reset_source trelease=195n

* DEVICE AND SUB-ADC LOADS
xdut vdd 0 vinp vinn clk rst_n iref outap outan outbp outbn hold_a hold_b sample_hold
xloada outap outan 0 adc_load
xloadb outbp outbn 0 adc_load

.control
save v(outap) v(outan) v(outbp) v(outbn) v(xdut.vocm)
tran 0.1n 3000n 0 0.25n uic
let cma = 0.5 * (v(outap) + v(outan))
let cmb = 0.5 * (v(outbp) + v(outbn))
meas tran cma_early avg cma from=1450n to=1550n
meas tran cmb_early avg cmb from=1450n to=1550n
meas tran cma_final avg cma from=2900n to=3000n
meas tran cmb_final avg cmb from=2900n to=3000n
meas tran vocm_early avg v(xdut.vocm) from=1450n to=1550n
meas tran vocm_final avg v(xdut.vocm) from=2900n to=3000n
let cm_error_a = abs(cma_early - cma_final) * 1000
let cm_error_b = abs(cmb_early - cmb_final) * 1000
let cm_error_mv = 0.5 * (cm_error_a + cm_error_b + abs(cm_error_a - cm_error_b))
let vocm_error_mv = abs(vocm_early - vocm_final) * 1000
let cm_final_v = cma_final
print cm_error_mv vocm_error_mv cm_final_v
.endc
.end
