noise: estimate from .noise of the sampled and held noise at the sub-ADC load, channel B held and A tracking
.include $ROOT/benches/bench_models.sp
.include $ROOT/benches/whole_circuit.sp
.include $ROOT/design/core.sp
.include $ROOT/benches/hold_ties.sp

* SUPPLY, REFERENCE CURRENT AND INPUT
vdd vdd 0 dc {vdd} pwl(0 0 100n {vdd})
xiref iref vdd iref_source
vsig sig 0 dc 0 ac 0
xbuf sig vinp vinn sensor_buffer

* CORE
xcore vinp vinn vcmi vocm vbn vbnc vbp vbpc phi1 phi1b phi1e phi1eb phi2 phi2b phi2e phi2eb
+ cmfb1 cmfb1b cmfb2 cmfb2b outa_en outa_enb outb_en outb_enb clampb
+ outap outan outbp outbn sump sumn sumn sump vcmfb vcmfb vdd 0 core
xloada outap outan 0 adc_load
xloadb outbp outbn 0 adc_load

* SAMPLED VOLTAGE
* Differential voltage across channel A's sampling capacitors, the charge that its top-plate
* switches freeze
esampled sampled 0 vol='v(xcore.xcha.bottomp) - v(xcore.xcha.topp) - v(xcore.xcha.bottomn) + v(xcore.xcha.topn)'

.control
save all
tran 0.1n 545n 0 0.2n uic
set tranplot = $curplot

* STALE TIES
* A tied or probed name that no longer reaches a core net makes a new node that only its tie
* or probe touches. Such a node stays at 0 V in the transient, where the ties are open.
set failed = 0
foreach node xcore.xcha.topp xcore.xcha.topn xcore.xcha.bottomp xcore.xcha.bottomn xcore.xchb.topp xcore.xchb.topn xcore.xchb.bottomp xcore.xchb.bottomn xcore.otap xcore.otan vcmfb xcore.xchb.xflipp.top xcore.xchb.xflipn.top xcore.xchb.xoutputp.top xcore.xchb.xoutputn.top xcore.xcha.xinputp.top xcore.xcha.xinputn.top xcore.xchb.xsumming.top xcore.xcha.xtop.top outap outan
  let swing = 0
  let swing = vecmax(abs(v($node)))
  if swing < 0.01
    echo "tie on $node reaches no other connection"
    set failed = 1
  end
end
if $failed = 1
  echo "noise deck failed"
  quit 1
end

* TRANSIENT STATE IN B'S HOLD
let last = length(time) - 1
let held_topp = v(xcore.xchb.topp)[last]
let held_topn = v(xcore.xchb.topn)[last]
let held_bottomp = v(xcore.xchb.bottomp)[last]
let held_bottomn = v(xcore.xchb.bottomn)[last]
let held_otap = v(xcore.otap)[last]
let held_otan = v(xcore.otan)[last]
let held_cm = v(vcmfb)[last]
let held1 = v(xcore.xchb.xflipp.top)[last]
let held2 = v(xcore.xchb.xflipn.top)[last]
let held3 = v(xcore.xchb.xoutputp.top)[last]
let held4 = v(xcore.xchb.xoutputn.top)[last]
let held5 = v(xcore.xcha.xinputp.top)[last]
let held6 = v(xcore.xcha.xinputn.top)[last]
let held9 = v(xcore.xchb.xsumming.top)[last]
let held10 = v(xcore.xcha.xtop.top)[last]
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
alter vtie9 = $&held9
alter vtie10 = $&held10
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
alter rtie9 resistance = 1meg
alter rtie10 resistance = 1meg
alter rtie7 resistance = 100meg
alter rtie8 resistance = 100meg
alter rstate1 resistance = 10k
alter rstate2 resistance = 10k
op

* LEAKAGE CORRECTION
* Leakage through the ties shifts the tied nodes; one correction of the tie sources by the
* shift found removes most of it.
let fixp = {$tranplot}.tiep - 2 * (v(xcore.xchb.topp) - {$tranplot}.held_topp)
let fixn = {$tranplot}.tien - 2 * (v(xcore.xchb.topn) - {$tranplot}.held_topn)
let fixcm = {$tranplot}.tiecm - 3 * (v(vcmfb) - {$tranplot}.held_cm)
alter vtiep = $&fixp
alter vtien = $&fixn
alter vtiecm = $&fixcm
let fix1 = 2 * {$tranplot}.held1 - v(xcore.xchb.xflipp.top)
alter vtie1 = $&fix1
let fix2 = 2 * {$tranplot}.held2 - v(xcore.xchb.xflipn.top)
alter vtie2 = $&fix2
let fix3 = 2 * {$tranplot}.held3 - v(xcore.xchb.xoutputp.top)
alter vtie3 = $&fix3
let fix4 = 2 * {$tranplot}.held4 - v(xcore.xchb.xoutputn.top)
alter vtie4 = $&fix4
let fix5 = 2 * {$tranplot}.held5 - v(xcore.xcha.xinputp.top)
alter vtie5 = $&fix5
let fix6 = 2 * {$tranplot}.held6 - v(xcore.xcha.xinputn.top)
alter vtie6 = $&fix6
let fix9 = 2 * {$tranplot}.held9 - v(xcore.xchb.xsumming.top)
alter vtie9 = $&fix9
let fix10 = 2 * {$tranplot}.held10 - v(xcore.xcha.xtop.top)
alter vtie10 = $&fix10
let fix7 = 2 * {$tranplot}.held7 - v(outap)
alter vtie7 = $&fix7
let fix8 = 2 * {$tranplot}.held8 - v(outan)
alter vtie8 = $&fix8
op
let mismatch = vector(17)
let mismatch[0] = abs(v(xcore.xchb.topp) - {$tranplot}.held_topp)
let mismatch[1] = abs(v(xcore.xchb.topn) - {$tranplot}.held_topn)
let mismatch[2] = abs(v(xcore.otap) - {$tranplot}.held_otap)
let mismatch[3] = abs(v(xcore.otan) - {$tranplot}.held_otan)
let mismatch[4] = abs(v(vcmfb) - {$tranplot}.held_cm)
let mismatch[5] = abs(v(xcore.xchb.xflipp.top) - {$tranplot}.held1)
let mismatch[6] = abs(v(xcore.xchb.xflipn.top) - {$tranplot}.held2)
let mismatch[7] = abs(v(xcore.xchb.xoutputp.top) - {$tranplot}.held3)
let mismatch[8] = abs(v(xcore.xchb.xoutputn.top) - {$tranplot}.held4)
let mismatch[9] = abs(v(xcore.xcha.xinputp.top) - {$tranplot}.held5)
let mismatch[10] = abs(v(xcore.xcha.xinputn.top) - {$tranplot}.held6)
let mismatch[11] = abs(v(outap) - {$tranplot}.held7)
let mismatch[12] = abs(v(outan) - {$tranplot}.held8)
let mismatch[13] = abs(v(xcore.xchb.bottomp) - {$tranplot}.held_bottomp)
let mismatch[14] = abs(v(xcore.xchb.bottomn) - {$tranplot}.held_bottomn)
let mismatch[15] = abs(v(xcore.xchb.xsumming.top) - {$tranplot}.held9)
let mismatch[16] = abs(v(xcore.xcha.xtop.top) - {$tranplot}.held10)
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
