model hold loop: static transfer over the swing, feedback factor and noise estimate, channel B held and A tracking
.include @HEADER@
.include @NETLIST@
.include @ROOT@/benches/bench_models.sp

* SUPPLY, BIAS AND REFERENCE
vdd vdd 0 {vdd}
xiref iref vdd iref_source
xbias iref vbn vbnc vbp vbpc vdd 0 bias
xref vocm vcmi vdd 0 reference

* PHASES
* Channel B holds and A tracks, as in the phi1 half of the cycle. Each line is driven through 100 ohm.
vphi1 sphi1 0 {vdd}
vphi1b sphi1b 0 0
vphi1e sphi1e 0 {vdd}
vphi1eb sphi1eb 0 0
vphi2 sphi2 0 0
vphi2b sphi2b 0 {vdd}
vphi2e sphi2e 0 0
vphi2eb sphi2eb 0 {vdd}
voutaen soutaen 0 0
voutaenb soutaenb 0 {vdd}
voutben soutben 0 {vdd}
voutbenb soutbenb 0 0
vclampb sclampb 0 {vdd}
rphi1 sphi1 phi1 100
rphi1b sphi1b phi1b 100
rphi1e sphi1e phi1e 100
rphi1eb sphi1eb phi1eb 100
rphi2 sphi2 phi2 100
rphi2b sphi2b phi2b 100
rphi2e sphi2e phi2e 100
rphi2eb sphi2eb phi2eb 100
rcmfb1 sphi1 cmfb1 100
rcmfb1b sphi1b cmfb1b 100
rcmfb2 sphi2 cmfb2 100
rcmfb2b sphi2b cmfb2b 100
routaen soutaen outa_en 100
routaenb soutaenb outa_enb 100
routben soutben outb_en 100
routbenb soutbenb outb_enb 100
rclampb sclampb clampb 100

* INPUT
vsig sig 0 dc 0 ac 0
xbuf sig vinp vinn sensor_buffer

* PHASE GENERATOR
* Unpowered, with its outputs open. It is placed ahead of the core as in sample_hold_analog,
* because ngspice draws mismatch in instance order and the core must get the same draws as in
* the channels deck and the whole-circuit decks. Powered and held in reset, it left the sweep's
* operating point without convergence at ss_cold.
xphase 0 0 idle_phi1 idle_phi1b idle_phi1e idle_phi1eb idle_phi2 idle_phi2b idle_phi2e idle_phi2eb
+ idle_hold_a idle_hold_b idle_cmfb1 idle_cmfb1b idle_cmfb2 idle_cmfb2b idle_outa_en idle_outa_enb
+ idle_outb_en idle_outb_enb idle_clampb 0 0 phase_generator

* CORE
* The loop ports are joined through zero-volt sources, which break the differential loop for the
* feedback factor
xcore vinp vinn vcmi vocm vbn vbnc vbp vbpc phi1 phi1b phi1e phi1eb phi2 phi2b phi2e phi2eb
+ cmfb1 cmfb1b cmfb2 cmfb2b outa_en outa_enb outb_en outb_enb clampb
+ outap outan outbp outbn sump sumn gaten gatep vcmfb vcmfb vdd 0 core
vbreakp sump gatep dc 0 ac 0
vbreakn sumn gaten dc 0 ac 0
xloada outap outan 0 adc_load
xloadb outbp outbn 0 adc_load

* HELD LEVEL
* B's top plates sit half-way between their bottom plates and the tie targets, so the OTA output
* follows level differentially. The summing common mode is vcmi moved by 0.9 of the step from the
* 0.60 V input common mode to vocm, as charge sharing would move it.
vlevel level 0 dc 0 ac 0
bsumcm sumcm 0 v = v(vcmi) + 0.9*(v(vocm) - 0.6)

* DC TIES
* Bench-only, noiseless conductances for the nodes that only capacitors define: 10 Mohm on the hold
* loop and the CMFB node, 1 Mohm on the boosted gates, which sit about 0.9 vdd (bootstrapped switch)
* or 0.7 vdd (boosted pair) above the level they pass, and 100 Mohm on A's held outputs.
bfeedp xcore.<xchb.topp> xcore.<xchb.bottomp> i = (v(xcore.<xchb.topp>) - v(xcore.<xchb.bottomp>)) / 10meg
bfeedn xcore.<xchb.topn> xcore.<xchb.bottomn> i = (v(xcore.<xchb.topn>) - v(xcore.<xchb.bottomn>)) / 10meg
btiep xcore.<xchb.topp> 0 i = (v(xcore.<xchb.topp>) - 2*v(sumcm) + v(vocm) + 0.5*v(level)) / 10meg
btien xcore.<xchb.topn> 0 i = (v(xcore.<xchb.topn>) - 2*v(sumcm) + v(vocm) - 0.5*v(level)) / 10meg
btiecm vcmfb 0 i = (v(vcmfb) - v(vbn) - 0.5*(v(xcore.otap) + v(xcore.otan)) + v(vocm)) / 10meg
btie1 xcore.<xcha.xinputp.top> 0 i = (v(xcore.<xcha.xinputp.top>) - v(vinp) - 0.9*vdd) / 1meg
btie2 xcore.<xcha.xinputn.top> 0 i = (v(xcore.<xcha.xinputn.top>) - v(vinn) - 0.9*vdd) / 1meg
btie3 xcore.<xchb.xflipp.top> 0 i = (v(xcore.<xchb.xflipp.top>) - v(xcore.otap) - 0.9*vdd) / 1meg
btie4 xcore.<xchb.xflipn.top> 0 i = (v(xcore.<xchb.xflipn.top>) - v(xcore.otan) - 0.9*vdd) / 1meg
btie5 xcore.<xchb.xoutputp.top> 0 i = (v(xcore.<xchb.xoutputp.top>) - v(xcore.otap) - 0.9*vdd) / 1meg
btie6 xcore.<xchb.xoutputn.top> 0 i = (v(xcore.<xchb.xoutputn.top>) - v(xcore.otan) - 0.9*vdd) / 1meg
btie7 xcore.<xcha.xtop.top> 0 i = (v(xcore.<xcha.xtop.top>) - v(vcmi) - 0.7*vdd) / 1meg
btie8 xcore.<xchb.xsumming.top> 0 i = (v(xcore.<xchb.xsumming.top>) - v(vcmi) - 0.7*vdd) / 1meg
btie9 outap 0 i = (v(outap) - v(vocm)) / 100meg
btie10 outan 0 i = (v(outan) - v(vocm)) / 100meg

* SAMPLED VOLTAGE
* Differential voltage across A's sampling capacitors, the charge that its top-plate switches freeze
esampled sampled 0 vol='v(xcore.<xcha.bottomp>) - v(xcore.<xcha.topp>) - v(xcore.<xcha.bottomn>) + v(xcore.<xcha.topn>)'

* Each of the four operating points from scratch failed its plain Newton attempt and went on to
* gmin stepping, so the attempt is skipped. At tt this took the deck from 2,751 to 2,350
* iterations and left every figure as it was.
.option noopiter

.control
* STATIC TRANSFER AND OPERATING POINT
* The operating point is the sweep's point at 0 V (index 10), which saves an operating point of
* its own.
dc vlevel -0.5 0.5 0.05
let vod = v(xcore.otap) - v(xcore.otan)
let vsum = v(sump) - v(sumn)
set wr_singlescale
set wr_vecnames
wrdata hold_transfer.txt vod vsum
let op_level = v(level)[10]
let op_output = vod[10]
let op_summing = vsum[10]
let sum_cm = 0.5*(v(sump)[10] + v(sumn)[10])
let out_cm = 0.5*(v(xcore.otap)[10] + v(xcore.otan)[10])
let cm_error = out_cm - v(vocm)[10]
let op_vcmfb = v(vcmfb)[10]
print op_level op_output op_summing sum_cm out_cm cm_error op_vcmfb > hold_op.txt

* FEEDBACK FACTOR
* Differential voltage injected at the OTA inputs. At 1 MHz the ties are 200 times the sampling
* capacitors' impedance and the OTA gain is near 100, so the summing node follows the OTA output
* through the capacitive divider alone.
alter vbreakp ac = 0.5
alter vbreakn ac = -0.5
ac lin 1 1meg 1meg
let vod = v(xcore.otap) - v(xcore.otan)
let vsum = v(sump) - v(sumn)
let feedback = real(vsum / vod)
let feedback_imag = imag(vsum / vod)
print feedback feedback_imag > hold_feedback.txt
alter vbreakp ac = 0
alter vbreakn ac = 0

* NOISE ESTIMATE
* Ten points a decade moved the totals by 0.19% (hold) and 0.08% (sample) against twenty at tt.
noise v(outbp, outbn) vsig dec 10 1k 100g 1
print all > noise_hold.txt
noise v(sampled) vsig dec 10 1k 100g 1
print all > noise_sample.txt
rusage totiter
.endc
.end
