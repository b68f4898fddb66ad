Reference ladder start-up from a supply ramp
.include $ROOT/benches/bench_models.sp

* SUPPLY RAMP
vdd vdd 0 pwl(0 0 20n {vdd})
xref vocm vcmi vdd 0 reference

.control
set num_threads=1
tran 0.5n 3u 0 2n
meas tran vocm_v find v(vocm) at=3u
meas tran vcmi_v find v(vcmi) at=3u
meas tran vocm_15 find v(vocm) at=1.5u
meas tran iladder find i(vdd) at=3u
let vocm_error_mv_1p5us = 1000*abs(vocm_15 - vocm_v)
let iladder_ua = -1e6*iladder

* SLOWEST MODE
* Taken from the decay of the error between 10% and 1% of the final value after the ramp
let level10 = 0.9*vocm_v
let level1 = 0.99*vocm_v
meas tran t10 when v(vocm)=level10 cross=1
meas tran t1 when v(vocm)=level1 cross=1
let tau_vocm = (t1 - t10)/ln(10)
let level10 = 0.9*vcmi_v
let level1 = 0.99*vcmi_v
meas tran u10 when v(vcmi)=level10 cross=1
meas tran u1 when v(vcmi)=level1 cross=1
let tau_vcmi = (u1 - u10)/ln(10)
let settle_tau_ns = 1e9*0.5*(tau_vocm + tau_vcmi + abs(tau_vocm - tau_vcmi))
echo "vocm_error_mv_1p5us = $&vocm_error_mv_1p5us"
echo "iladder_ua = $&iladder_ua"
echo "settle_tau_ns = $&settle_tau_ns"
.endc
.end
