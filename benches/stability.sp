stability: channel B held, differential and common-mode loop gain by double injection
.include $ROOT/benches/bench_models.sp

* SUPPLY, REFERENCE CURRENT AND INPUT
vdd vdd 0 dc {vdd} pwl(0 0 100n {vdd})
xiref iref vdd iref_source
vsig sig 0 0
xbuf sig vinp vinn sensor_buffer

* CLOCK AND RESET
* The transient runs the clock and stops in channel B's hold at 1045 ns. The DC values,
* clk low and rst_n low, hold the same phase state for the operating point and the .ac runs.
vclock clocksrc 0 dc 0 pulse(0 {vdd} 119.9n 200p 200p 24.8n 50n)
rclock clocksrc clk 100
vreset resetsrc 0 dc 0 pwl(0 0 155n 0 155.2n {vdd})
rreset resetsrc rst_n 100

* SAMPLE-AND-HOLD AT BLOCK LEVEL
* The blocks are wired as in core and sample_hold, with wire estimates, so that the loop can be
* broken between the summing nodes and the OTA inputs and between the CMFB and the sink gates.
xbias iref vbn vbnc vbp vbpc vdd 0 bias
xref vocm vcmi vdd 0 reference
xphase clk rst_n phi1 phi1b phi1e phi1eb phi2 phi2b phi2e phi2eb hold_a hold_b cmfb1 cmfb1b cmfb2 cmfb2b
+ outa_en outa_enb outb_en outb_enb clampb vdd 0
+ phase_generator
xota gatep gaten otap otan gatecm vbn vbnc vbp vbpc vdd 0 ota
xcmfb otap otan vcmfb vocm vbn cmfb1 cmfb1b cmfb2 cmfb2b vdd 0 cmfb
xcha vinp vinn sump sumn otap otan outap outan vcmi phi1 phi1b phi1e phi1eb phi2 phi2b outa_en outa_enb
+ clampb vdd 0 channel
xchb vinp vinn sump sumn otap otan outbp outbn vcmi phi2 phi2b phi2e phi2eb phi1 phi1b outb_en outb_enb
+ clampb vdd 0 channel
cwsump sump 0 20f
cwsumn sumn 0 20f
cwotap otap 0 40f
cwotan otan 0 40f
cwvinp vinp 0 40f
cwvinn vinn 0 40f
cwphi1 phi1 0 50f
cwphi1b phi1b 0 50f
cwphi1e phi1e 0 50f
cwphi1eb phi1eb 0 50f
cwphi2 phi2 0 50f
cwphi2b phi2b 0 50f
cwphi2e phi2e 0 50f
cwphi2eb phi2eb 0 50f
cwbias1 vbn 0 30f
cwbias2 vbnc 0 30f
cwbias3 vbp 0 30f
cwbias4 vbpc 0 30f
cwvcmi vcmi 0 30f
cwvocm vocm 0 30f
xloada outap outan 0 adc_load
xloadb outbp outbn 0 adc_load

* LOOP BREAKS
* sumn drives the OTA's non-inverting input and sump its inverting one, as in core.
vinjp gatep sumn dc 0 ac 0
vinjn gaten sump dc 0 ac 0
iinjp 0 gatep dc 0 ac 0
iinjn 0 gaten dc 0 ac 0
vinjcm gatecm vcmfb dc 0 ac 0
iinjcm 0 gatecm dc 0 ac 0

* DC TIES
* Bench-only paths for the nodes that only capacitors define. They are open (1e15 ohm) in the
* transient, with the tie sources set from it afterwards so that the operating point lands on the
* transient's voltages. Gate and junction leakage would move a node held through 1 Tohm by volts,
* so the hold loops get 10 Mohm resistor pairs, which also keep them closed at DC, and the boosted
* gates 1 Mohm. Both are far above the capacitors' impedance at 100 kHz.
rfeedp xchb.bottomp xchb.topp 1e15 noisy=0
rfeedn xchb.bottomn xchb.topn 1e15 noisy=0
rtiep xchb.topp tiep 1e15 noisy=0
rtien xchb.topn tien 1e15 noisy=0
vtiep tiep 0 dc 0
vtien tien 0 dc 0
rsensep otap vcmfb 1e15 noisy=0
rsensen otan vcmfb 1e15 noisy=0
rtiecm vcmfb tiecm 1e15 noisy=0
vtiecm tiecm 0 dc 0
rtie1 xchb.xflipp.top tie1 1e15 noisy=0
rtie2 xchb.xflipn.top tie2 1e15 noisy=0
rtie3 xchb.xoutputp.top tie3 1e15 noisy=0
rtie4 xchb.xoutputn.top tie4 1e15 noisy=0
rtie5 xcha.xinputp.top tie5 1e15 noisy=0
rtie6 xcha.xinputn.top tie6 1e15 noisy=0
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
let held_topp = v(xchb.topp)[last]
let held_topn = v(xchb.topn)[last]
let held_bottomp = v(xchb.bottomp)[last]
let held_bottomn = v(xchb.bottomn)[last]
let held_otap = v(otap)[last]
let held_otan = v(otan)[last]
let held_cm = v(vcmfb)[last]
let held1 = v(xchb.xflipp.top)[last]
let held2 = v(xchb.xflipn.top)[last]
let held3 = v(xchb.xoutputp.top)[last]
let held4 = v(xchb.xoutputn.top)[last]
let held5 = v(xcha.xinputp.top)[last]
let held6 = v(xcha.xinputn.top)[last]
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
let fixp = {$tranplot}.tiep - 2 * (v(xchb.topp) - {$tranplot}.held_topp)
let fixn = {$tranplot}.tien - 2 * (v(xchb.topn) - {$tranplot}.held_topn)
let fixcm = {$tranplot}.tiecm - 3 * (v(vcmfb) - {$tranplot}.held_cm)
alter vtiep = $&fixp
alter vtien = $&fixn
alter vtiecm = $&fixcm
let fix1 = 2 * {$tranplot}.held1 - v(xchb.xflipp.top)
alter vtie1 = $&fix1
let fix2 = 2 * {$tranplot}.held2 - v(xchb.xflipn.top)
alter vtie2 = $&fix2
let fix3 = 2 * {$tranplot}.held3 - v(xchb.xoutputp.top)
alter vtie3 = $&fix3
let fix4 = 2 * {$tranplot}.held4 - v(xchb.xoutputn.top)
alter vtie4 = $&fix4
let fix5 = 2 * {$tranplot}.held5 - v(xcha.xinputp.top)
alter vtie5 = $&fix5
let fix6 = 2 * {$tranplot}.held6 - v(xcha.xinputn.top)
alter vtie6 = $&fix6
let fix7 = 2 * {$tranplot}.held7 - v(outap)
alter vtie7 = $&fix7
let fix8 = 2 * {$tranplot}.held8 - v(outan)
alter vtie8 = $&fix8
op
set opplot = $curplot
let mismatch = vector(15)
let mismatch[0] = abs(v(xchb.topp) - {$tranplot}.held_topp)
let mismatch[1] = abs(v(xchb.topn) - {$tranplot}.held_topn)
let mismatch[2] = abs(v(otap) - {$tranplot}.held_otap)
let mismatch[3] = abs(v(otan) - {$tranplot}.held_otan)
let mismatch[4] = abs(v(vcmfb) - {$tranplot}.held_cm)
let mismatch[5] = abs(v(xchb.xflipp.top) - {$tranplot}.held1)
let mismatch[6] = abs(v(xchb.xflipn.top) - {$tranplot}.held2)
let mismatch[7] = abs(v(xchb.xoutputp.top) - {$tranplot}.held3)
let mismatch[8] = abs(v(xchb.xoutputn.top) - {$tranplot}.held4)
let mismatch[9] = abs(v(xcha.xinputp.top) - {$tranplot}.held5)
let mismatch[10] = abs(v(xcha.xinputn.top) - {$tranplot}.held6)
let mismatch[11] = abs(v(outap) - {$tranplot}.held7)
let mismatch[12] = abs(v(outan) - {$tranplot}.held8)
let mismatch[13] = abs(v(xchb.bottomp) - {$tranplot}.held_bottomp)
let mismatch[14] = abs(v(xchb.bottomn) - {$tranplot}.held_bottomn)
let op_mismatch_mv = 1000 * vecmax(mismatch)

* DIFFERENTIAL LOOP
* Voltage injection gives Tv = -vy/vx, current injection Ti = iy/ix, and the loop gain
* T = (Tv Ti - 1)/(Tv + Ti + 2).
alter @vinjp[acmag] = 0.5
alter @vinjn[acmag] = 0.5
alter @vinjn[acphase] = 180
ac dec 20 100k 20g
set dmplot = $curplot
let tv = -(v(sumn) - v(sump)) / (v(gatep) - v(gaten))
alter @vinjp[acmag] = 0
alter @vinjn[acmag] = 0
alter @iinjp[acmag] = 0.5
alter @iinjn[acmag] = 0.5
alter @iinjn[acphase] = 180
ac dec 20 100k 20g
let iy = 0.5 * (i(vinjp) - i(vinjn))
let ti = iy / (0.5 - iy)
let tdm = ({$dmplot}.tv * ti - 1) / ({$dmplot}.tv + ti + 2)
let tdm_db = db(tdm)
let tdm_phase = 180 / pi * cph(tdm)
meas ac dm_lowf_db find tdm_db at=100k
meas ac dm_crossover when tdm_db=0 fall=1
meas ac dm_phase find tdm_phase at=dm_crossover
let phase_margin_deg = 180 + dm_phase
let dm_crossover_mhz = dm_crossover / 1e6
set dmresult = $curplot
alter @iinjp[acmag] = 0
alter @iinjn[acmag] = 0

* COMMON-MODE LOOP
alter @vinjcm[acmag] = 1
ac dec 20 100k 20g
set cmplot = $curplot
let tv = -v(vcmfb) / v(gatecm)
alter @vinjcm[acmag] = 0
alter @iinjcm[acmag] = 1
ac dec 20 100k 20g
let iy = i(vinjcm)
let ti = iy / (1 - iy)
let tcm = ({$cmplot}.tv * ti - 1) / ({$cmplot}.tv + ti + 2)
let tcm_db = db(tcm)
let tcm_phase = 180 / pi * cph(tcm)
meas ac cm_lowf_db find tcm_db at=100k
meas ac cm_crossover when tcm_db=0 fall=1
meas ac cm_phase find tcm_phase at=cm_crossover
let cmfb_margin_deg = 180 + cm_phase
let cm_crossover_mhz = cm_crossover / 1e6

* A margin is printed only when the operating point matches the transient within 5 mV
let op_mismatch_mv = {$opplot}.op_mismatch_mv
let dm_lowf_db = {$dmresult}.dm_lowf_db
let dm_crossover_mhz = {$dmresult}.dm_crossover_mhz
let phase_margin_deg = {$dmresult}.phase_margin_deg
print op_mismatch_mv dm_lowf_db dm_crossover_mhz cm_lowf_db cm_crossover_mhz
if op_mismatch_mv < 5
  print phase_margin_deg cmfb_margin_deg
else
  echo "operating point differs from the transient by more than 5 mV"
end
.endc
.end
