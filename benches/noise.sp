noise: estimate from .noise of the sampled and held noise at the sub-ADC load, channel B held and A tracking
.include $ROOT/benches/bench_models.sp
.include $ROOT/design/core.sp
.include $ROOT/design/sample_hold.sp

* SUPPLY, REFERENCE CURRENT AND INPUT
vdd vdd 0 dc {vdd} pwl(0 0 100n {vdd})
xiref iref vdd iref_source
vsig sig 0 dc 0 ac 0
xbuf sig vinp vinn sensor_buffer

* CLOCK AND RESET
* The transient runs the clock and stops in channel B's hold at 1045 ns. The DC values,
* clk low and rst_n low, hold the same phase state for the operating point and .noise.
vclock clocksrc 0 dc 0 pulse(0 {vdd} 119.9n 200p 200p 24.8n 50n)
rclock clocksrc clk 100
vreset resetsrc 0 dc 0 pwl(0 0 155n 0 155.2n {vdd})
rreset resetsrc rst_n 100

* DEVICE AND SUB-ADC LOADS
xdut vdd 0 vinp vinn clk rst_n iref outap outan outbp outbn hold_a hold_b sample_hold
xloada outap outan 0 adc_load
xloadb outbp outbn 0 adc_load

* SAMPLED VOLTAGE
* Differential voltage across channel A's sampling capacitors, the charge that its top-plate
* switches freeze
esampled sampled 0 vol='v(xdut.xcore.xcha.bottomp) - v(xdut.xcore.xcha.topp) - v(xdut.xcore.xcha.bottomn) + v(xdut.xcore.xcha.topn)'

* DC TIES
* Bench-only, noiseless paths for the nodes that only capacitors define, as in the stability
* bench: open in the transient, then 10 Mohm pairs on the hold loops and 1 Mohm on the boosted
* gates, with the tie sources set from the transient.
rfeedp xdut.xcore.xchb.bottomp xdut.xcore.xchb.topp 1e15 noisy=0
rfeedn xdut.xcore.xchb.bottomn xdut.xcore.xchb.topn 1e15 noisy=0
rtiep xdut.xcore.xchb.topp tiep 1e15 noisy=0
rtien xdut.xcore.xchb.topn tien 1e15 noisy=0
vtiep tiep 0 dc 0
vtien tien 0 dc 0
rsensep xdut.xcore.otap xdut.xcore.vcmfb 1e15 noisy=0
rsensen xdut.xcore.otan xdut.xcore.vcmfb 1e15 noisy=0
rtiecm xdut.xcore.vcmfb tiecm 1e15 noisy=0
vtiecm tiecm 0 dc 0
rtie1 xdut.xcore.xchb.xflipp.top tie1 1e15 noisy=0
rtie2 xdut.xcore.xchb.xflipn.top tie2 1e15 noisy=0
rtie3 xdut.xcore.xchb.xoutputp.top tie3 1e15 noisy=0
rtie4 xdut.xcore.xchb.xoutputn.top tie4 1e15 noisy=0
rtie5 xdut.xcore.xcha.xinputp.top tie5 1e15 noisy=0
rtie6 xdut.xcore.xcha.xinputn.top tie6 1e15 noisy=0
rtie7 outap tie7 1e15 noisy=0
rtie8 outan tie8 1e15 noisy=0
vtie1 tie1 0 dc 0
vtie2 tie2 0 dc 0
vtie3 tie3 0 dc 0
vtie4 tie4 0 dc 0
vtie5 tie5 0 dc 0
vtie6 tie6 0 dc 0
vtie7 tie7 0 dc 0
vtie8 tie8 0 dc 0

.control
save all
tran 0.1n 1045n 0 0.2n uic
set tranplot = $curplot

* TRANSIENT STATE IN B'S HOLD
let last = length(time) - 1
let held_topp = v(xdut.xcore.xchb.topp)[last]
let held_topn = v(xdut.xcore.xchb.topn)[last]
let held_bottomp = v(xdut.xcore.xchb.bottomp)[last]
let held_bottomn = v(xdut.xcore.xchb.bottomn)[last]
let held_otap = v(xdut.xcore.otap)[last]
let held_otan = v(xdut.xcore.otan)[last]
let held_cm = v(xdut.xcore.vcmfb)[last]
let held1 = v(xdut.xcore.xchb.xflipp.top)[last]
let held2 = v(xdut.xcore.xchb.xflipn.top)[last]
let held3 = v(xdut.xcore.xchb.xoutputp.top)[last]
let held4 = v(xdut.xcore.xchb.xoutputn.top)[last]
let held5 = v(xdut.xcore.xcha.xinputp.top)[last]
let held6 = v(xdut.xcore.xcha.xinputn.top)[last]
let held7 = v(outap)[last]
let held8 = v(outan)[last]

* OPERATING POINT AT THE SAME INSTANT
let tiep = 2 * held_topp - held_bottomp
let tien = 2 * held_topn - held_bottomn
let tiecm = 3 * held_cm - held_otap - held_otan
alter vtiep = $&tiep
alter vtien = $&tien
alter vtiecm = $&tiecm
alter vtie1 = $&held1
alter vtie2 = $&held2
alter vtie3 = $&held3
alter vtie4 = $&held4
alter vtie5 = $&held5
alter vtie6 = $&held6
alter vtie7 = $&held7
alter vtie8 = $&held8
alter rfeedp resistance = 10meg
alter rfeedn resistance = 10meg
alter rtiep resistance = 10meg
alter rtien resistance = 10meg
alter rsensep resistance = 10meg
alter rsensen resistance = 10meg
alter rtiecm resistance = 10meg
alter rtie1 resistance = 1meg
alter rtie2 resistance = 1meg
alter rtie3 resistance = 1meg
alter rtie4 resistance = 1meg
alter rtie5 resistance = 1meg
alter rtie6 resistance = 1meg
alter rtie7 resistance = 100meg
alter rtie8 resistance = 100meg
op

* LEAKAGE CORRECTION
* Leakage through the ties shifts the tied nodes; one correction of the tie sources by the
* shift found removes most of it.
let fixp = {$tranplot}.tiep - 2 * (v(xdut.xcore.xchb.topp) - {$tranplot}.held_topp)
let fixn = {$tranplot}.tien - 2 * (v(xdut.xcore.xchb.topn) - {$tranplot}.held_topn)
let fixcm = {$tranplot}.tiecm - 3 * (v(xdut.xcore.vcmfb) - {$tranplot}.held_cm)
alter vtiep = $&fixp
alter vtien = $&fixn
alter vtiecm = $&fixcm
let fix1 = 2 * {$tranplot}.held1 - v(xdut.xcore.xchb.xflipp.top)
alter vtie1 = $&fix1
let fix2 = 2 * {$tranplot}.held2 - v(xdut.xcore.xchb.xflipn.top)
alter vtie2 = $&fix2
let fix3 = 2 * {$tranplot}.held3 - v(xdut.xcore.xchb.xoutputp.top)
alter vtie3 = $&fix3
let fix4 = 2 * {$tranplot}.held4 - v(xdut.xcore.xchb.xoutputn.top)
alter vtie4 = $&fix4
let fix5 = 2 * {$tranplot}.held5 - v(xdut.xcore.xcha.xinputp.top)
alter vtie5 = $&fix5
let fix6 = 2 * {$tranplot}.held6 - v(xdut.xcore.xcha.xinputn.top)
alter vtie6 = $&fix6
let fix7 = 2 * {$tranplot}.held7 - v(outap)
alter vtie7 = $&fix7
let fix8 = 2 * {$tranplot}.held8 - v(outan)
alter vtie8 = $&fix8
op
let mismatch = vector(15)
let mismatch[0] = abs(v(xdut.xcore.xchb.topp) - {$tranplot}.held_topp)
let mismatch[1] = abs(v(xdut.xcore.xchb.topn) - {$tranplot}.held_topn)
let mismatch[2] = abs(v(xdut.xcore.otap) - {$tranplot}.held_otap)
let mismatch[3] = abs(v(xdut.xcore.otan) - {$tranplot}.held_otan)
let mismatch[4] = abs(v(xdut.xcore.vcmfb) - {$tranplot}.held_cm)
let mismatch[5] = abs(v(xdut.xcore.xchb.xflipp.top) - {$tranplot}.held1)
let mismatch[6] = abs(v(xdut.xcore.xchb.xflipn.top) - {$tranplot}.held2)
let mismatch[7] = abs(v(xdut.xcore.xchb.xoutputp.top) - {$tranplot}.held3)
let mismatch[8] = abs(v(xdut.xcore.xchb.xoutputn.top) - {$tranplot}.held4)
let mismatch[9] = abs(v(xdut.xcore.xcha.xinputp.top) - {$tranplot}.held5)
let mismatch[10] = abs(v(xdut.xcore.xcha.xinputn.top) - {$tranplot}.held6)
let mismatch[11] = abs(v(outap) - {$tranplot}.held7)
let mismatch[12] = abs(v(outan) - {$tranplot}.held8)
let mismatch[13] = abs(v(xdut.xcore.xchb.bottomp) - {$tranplot}.held_bottomp)
let mismatch[14] = abs(v(xdut.xcore.xchb.bottomn) - {$tranplot}.held_bottomn)
let op_mismatch_mv = 1000 * vecmax(mismatch)
print op_mismatch_mv


* The noise tables are written only when the operating point matches the transient within 5 mV
if op_mismatch_mv < 5
  noise v(outbp, outbn) vsig dec 20 1k 100g 1
  print all > noise_hold.txt
  noise v(sampled) vsig dec 20 1k 100g 1
  print all > noise_sample.txt
else
  echo "operating point differs from the transient by more than 5 mV"
end
.endc
.end
