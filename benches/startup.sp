startup: whole sample-and-hold from a 100 ns supply ramp, output common mode and vocm at 1.5 us, early and late reset release
.include $ROOT/benches/bench_models.sp
.include $ROOT/benches/whole_circuit.sp
.include $ROOT/design/core.sp
.include $ROOT/design/sample_hold_analog.sp

* SUPPLY RAMP AND REFERENCE CURRENT
vdd vdd 0 pwl(0 0 100n {vdd})
xiref iref vdd iref_source

* INPUT AT MID-SCALE
vsig sig 0 0
xbuf sig vinp vinn sensor_buffer

* CLOCK AND RESET
* The clock runs from the end of the ramp. The first run releases the divider 100 ns later, the
* second holds it until 1.0 us, so the common mode must already be in place under reset. Both
* releases come just after a falling clk edge, where the control block's synchroniser releases it.
xclk clk clock_source period=50n delay=119.9n
xrst divider_rst_n reset_source trelease=195.2n
.csparam vdd={vdd}

* DEVICE AND SUB-ADC LOADS
xdut vdd 0 vinp vinn clk divider_rst_n iref outap outan outbp outbn hold_a hold_b sample_hold_analog
xloada outap outan 0 adc_load
xloadb outbp outbn 0 adc_load

.control
save v(outap) v(outan) v(outbp) v(outbn) v(xdut.vocm) v(divider_rst_n)

* EARLY RELEASE
* The settled values at 3 us serve both runs, since the late release reaches the same state.
tran 0.1n 3000n 0 0.25n uic
let cma = 0.5 * (v(outap) + v(outan))
let cmb = 0.5 * (v(outbp) + v(outbn))
meas tran cma_final avg cma from=2900n to=3000n
meas tran cmb_final avg cmb from=2900n to=3000n
meas tran vocm_final avg v(xdut.vocm) from=2900n to=3000n
set cma_final = "$&cma_final"
set cmb_final = "$&cmb_final"
set vocm_final = "$&vocm_final"
set worst = 0
set vocm_worst = 0
set released = 0
set held = 0

foreach release 195.2n 995.2n
  if $release = 995.2n
    let edge_end = $release + 200p
    alter @v.xrst.vpwl[pwl] = [ 0 0 $release 0 $&edge_end $&vdd ]
    tran 0.1n 1550n 0 0.25n uic
    * Low 5 ns ahead of the late release, so a release that stopped moving fails the run
    meas tran rst_before find v(divider_rst_n) at=990n
    if rst_before < 0.5 * vdd
      set held = 1
    end
    let cma = 0.5 * (v(outap) + v(outan))
    let cmb = 0.5 * (v(outbp) + v(outbn))
  end
  meas tran cma_early avg cma from=1450n to=1550n
  meas tran cmb_early avg cmb from=1450n to=1550n
  meas tran vocm_early avg v(xdut.vocm) from=1450n to=1550n
  meas tran rst_high find v(divider_rst_n) at=1100n
  let cm_error = 1000 * max(abs(cma_early - $cma_final), abs(cmb_early - $cmb_final))
  let vocm_error = 1000 * abs(vocm_early - $vocm_final)
  echo release at $release: cm_error $&cm_error mV, vocm error $&vocm_error mV
  if rst_high > 0.5 * vdd
    let released = $released + 1
    set released = "$&released"
  end
  if cm_error > $worst
    set worst = "$&cm_error"
  end
  if vocm_error > $vocm_worst
    set vocm_worst = "$&vocm_error"
  end
end

* FIGURES
echo final common mode $cma_final V, vocm $vocm_final V
if $released = 2 & $held = 1
  echo cm_error_mv = $worst
  echo vocm_error_mv = $vocm_worst
else
  echo "reset was not held until the late release or not released in every run"
end
.endc
.end
