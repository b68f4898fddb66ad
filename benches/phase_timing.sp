phase_timing: phase generator edges, skew and non-overlap
.include $ROOT/benches/bench_models.sp

.param period=50n clkdelay=5n
.param trelease=40n trelease_high=30n
.param duty_low=0.4 duty_high=0.6
.csparam vdd={vdd} period={period} clkdelay={clkdelay}
.csparam trelease_high={trelease_high} duty_low={duty_low} duty_high={duty_high}

* PHASE LOADS
.subckt phase_loads phi1 phi1b phi1e phi1eb phi2 phi2b phi2e phi2eb hold_a hold_b
c1 phi1 0 0.6p
c1b phi1b 0 0.6p
c2 phi2 0 0.6p
c2b phi2b 0 0.6p
c1e phi1e 0 0.4p
c1eb phi1eb 0 0.4p
c2e phi2e 0 0.4p
c2eb phi2eb 0 0.4p
cha hold_a 0 50f
chb hold_b 0 50f
.ends phase_loads

* SUPPLIES
vss vss 0 0
vdd vdd 0 {vdd}
vhalf vhalf 0 {vdd/2}

* CLOCK, RESET AND DUT
xclk clk clock_source period={period} delay={clkdelay}
xrst rst_n reset_source trelease={trelease}
xdut clk rst_n phi1 phi1b phi1e phi1eb phi2 phi2b phi2e phi2eb hold_a hold_b cmfb1 cmfb1b cmfb2 cmfb2b
+ outa_en outa_enb outb_en outb_enb clampb vdd vss
+ phase_generator
xload phi1 phi1b phi1e phi1eb phi2 phi2b phi2e phi2eb hold_a hold_b phase_loads

.control
save clk rst_n vhalf i(vdd) phi1 phi1b phi1e phi1eb phi2 phi2b phi2e phi2eb hold_a hold_b

* 50% DUTY, RELEASE WHILE CLK IS LOW
tran 10p 360n 0 100p

* SAMPLING INSTANTS
* A samples on the clk edges at 55, 155 and 255 ns, B on those at 105, 205 and 305 ns.
meas tran tclk_a when v(clk)=v(vhalf) rise=1 td=250n
meas tran tclk_b when v(clk)=v(vhalf) rise=1 td=300n
meas tran teb_a when v(phi1eb)=v(vhalf) rise=1 td=250n
meas tran teb_b when v(phi2eb)=v(vhalf) rise=1 td=300n
let delay_a_ps = (teb_a - tclk_a)*1e12
let delay_b_ps = (teb_b - tclk_b)*1e12
let skew_ps = abs(delay_a_ps - delay_b_ps)
print delay_a_ps delay_b_ps skew_ps

* ADVANCE AND NON-OVERLAP
meas tran te1_fall when v(phi1e)=v(vhalf) fall=1 td=250n
meas tran t1_fall when v(phi1)=v(vhalf) fall=1 td=250n
meas tran t2_rise when v(phi2)=v(vhalf) rise=1 td=250n
meas tran te2_fall when v(phi2e)=v(vhalf) fall=1 td=300n
meas tran t2_fall when v(phi2)=v(vhalf) fall=1 td=300n
meas tran t1_rise when v(phi1)=v(vhalf) rise=1 td=300n
let advance_ns = min(t1_fall - te1_fall, t2_fall - te2_fall)*1e9

* The active-low lines have their gap from one line rising to the other falling
meas tran t1b_rise when v(phi1b)=v(vhalf) rise=1 td=250n
meas tran t2b_fall when v(phi2b)=v(vhalf) fall=1 td=250n
meas tran t2b_rise when v(phi2b)=v(vhalf) rise=1 td=300n
meas tran t1b_fall when v(phi1b)=v(vhalf) fall=1 td=300n
let gap_main_a_ns = (t2_rise - t1_fall)*1e9
let gap_main_b_ns = (t1_rise - t2_fall)*1e9
let gap_low_a_ns = (t2b_fall - t1b_rise)*1e9
let gap_low_b_ns = (t1b_fall - t2b_rise)*1e9
let gap_min_ns = min(min(gap_main_a_ns, gap_main_b_ns), min(gap_low_a_ns, gap_low_b_ns))
let gap_max_ns = max(max(gap_main_a_ns, gap_main_b_ns), max(gap_low_a_ns, gap_low_b_ns))
print advance_ns gap_main_a_ns gap_main_b_ns gap_low_a_ns gap_low_b_ns gap_min_ns gap_max_ns

* EDGE RATES
let vlow = 0.1*vdd
let vhigh = 0.9*vdd
meas tran eb_rise trig v(phi1eb) val=$&vlow rise=1 td=250n targ v(phi1eb) val=$&vhigh rise=1 td=250n
meas tran phi1_fall trig v(phi1) val=$&vhigh fall=1 td=250n targ v(phi1) val=$&vlow fall=1 td=250n
meas tran phi1e_fall trig v(phi1e) val=$&vhigh fall=1 td=250n targ v(phi1e) val=$&vlow fall=1 td=250n
let eb_rise_ps = eb_rise*1e12
let phase_edge_ps = max(phi1_fall, phi1e_fall)*1e12
print eb_rise_ps phase_edge_ps

* FIRST SAMPLE AFTER RELEASE
meas tran phi1_reset find v(phi1) at=35n
meas tran phi2_reset find v(phi2) at=35n
meas tran tclk_first when v(clk)=v(vhalf) rise=1 td=40n
meas tran ta_first when v(phi1eb)=v(vhalf) rise=1 td=40n
meas tran tb_first when v(phi2eb)=v(vhalf) rise=1 td=40n
let lag_a = ta_first - tclk_first
let lag_b = tb_first - tclk_first
let ok_reset = (phi1_reset gt vhigh) and (phi2_reset lt vlow)
let ok_low = (lag_a gt 0) and (lag_a lt 2e-9) and (lag_b gt 45e-9) and (lag_b lt 55e-9)

* HOLD FLAGS
meas tran hold_a_in find v(hold_a) at=280n
meas tran hold_b_in find v(hold_b) at=280n
meas tran hold_a_out find v(hold_a) at=330n
meas tran hold_b_out find v(hold_b) at=330n
let hold_ok = (hold_a_in gt vhigh) and (hold_b_in lt vlow) and (hold_a_out lt vlow) and (hold_b_out gt vhigh)
print hold_ok

* SUPPLY CURRENT
meas tran idd_avg avg i(vdd) from=155n to=355n
let idd_ua = -idd_avg*1e6
print idd_ua

* LOW DUTY CYCLE
* The duty-cycle runs change the clock pulse of the same generator with alter, because a deck
* with three generators did not reach an operating point at ss_cold.
let high_time = duty_low*period - 200p
alter @v.xclk.vpulse[pulse] = [ 0 $&vdd $&clkdelay 200p 200p $&high_time $&period ]
tran 10p 360n 0 100p
meas tran tclk_fall when v(clk)=v(vhalf) fall=1 td=250n
meas tran tclk_a when v(clk)=v(vhalf) rise=1 td=250n
meas tran tclk_b when v(clk)=v(vhalf) rise=1 td=300n
meas tran teb_a when v(phi1eb)=v(vhalf) rise=1 td=250n
meas tran teb_b when v(phi2eb)=v(vhalf) rise=1 td=300n
let duty_low_pct = (tclk_fall - tclk_a)/period*100
let shift_a = abs((teb_a - tclk_a)*1e12 - tran1.delay_a_ps)
let shift_b = abs((teb_b - tclk_b)*1e12 - tran1.delay_b_ps)
let duty_low_shift_ps = max(shift_a, shift_b)
print duty_low_pct duty_low_shift_ps

* HIGH DUTY CYCLE, RELEASE WHILE CLK IS HIGH
let high_time = duty_high*period - 200p
let release_end = trelease_high + 200p
alter @v.xclk.vpulse[pulse] = [ 0 $&vdd $&clkdelay 200p 200p $&high_time $&period ]
alter @v.xrst.vpwl[pwl] = [ 0 0 $&trelease_high 0 $&release_end $&vdd ]
tran 10p 360n 0 100p
meas tran tclk_fall when v(clk)=v(vhalf) fall=1 td=250n
meas tran tclk_a when v(clk)=v(vhalf) rise=1 td=250n
meas tran tclk_b when v(clk)=v(vhalf) rise=1 td=300n
meas tran teb_a when v(phi1eb)=v(vhalf) rise=1 td=250n
meas tran teb_b when v(phi2eb)=v(vhalf) rise=1 td=300n
let duty_high_pct = (tclk_fall - tclk_a)/period*100
let shift_a = abs((teb_a - tclk_a)*1e12 - tran1.delay_a_ps)
let shift_b = abs((teb_b - tclk_b)*1e12 - tran1.delay_b_ps)
let duty_high_shift_ps = max(shift_a, shift_b)
print duty_high_pct duty_high_shift_ps

meas tran rst_mid when v(rst_n)=v(vhalf) rise=1
meas tran clk_at_release find v(clk) at=30.1n
meas tran tclk_first when v(clk)=v(vhalf) rise=1 td=30n
meas tran ta_first when v(phi1eb)=v(vhalf) rise=1 td=30n
meas tran tb_first when v(phi2eb)=v(vhalf) rise=1 td=30n
let lag_a = ta_first - tclk_first
let lag_b = tb_first - tclk_first
let ok_high = (clk_at_release gt tran1.vhigh) and (lag_a gt 0) and (lag_a lt 2e-9) and (lag_b gt 45e-9) and (lag_b lt 55e-9)
let first_sample_ok = tran1.ok_reset and tran1.ok_low and ok_high
print first_sample_ok
.endc

.end
