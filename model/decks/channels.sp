model channels: phase generator and both channels from a tied hold state, offsets, sampling instants and settling
.include @HEADER@
.include @NETLIST@
.include @ROOT@/benches/bench_models.sp

* A relative tolerance of 1e-3 halves the time points of this deck. Against 1e-4 at ss_cold it
* moved the held 0 V outputs by less than 5 uV, both sampling delays by 3 ps to 5 ps and their
* difference by 1.7 ps. 2e-3 took 22% fewer Newton iterations, but at tt with mismatch sample 1
* it moved the skew by 3.5 ps and the offset difference by 3.2 uV, and the model's image spur by
* 3.8 dB and its SNDR by 0.3 dB.
.option reltol=1e-3
* The operating point failed its plain Newton attempt and went on to gmin stepping, so the
* attempt is skipped.
.option noopiter

* SUPPLY, BIAS AND REFERENCE
vdd vdd 0 {vdd}
xiref iref vdd iref_source
xbias iref vbn vbnc vbp vbpc vdd 0 bias
xref vocm vcmi vdd 0 reference

* CLOCK AND DIVIDER
* The divider is released and clk is low at the operating point, with channel B holding 0 V and
* A tracking. clk rises every 30 ns from 10 ns to 340 ns with 200 ps edges behind 100 ohm. The
* short period saves simulated time; a 0.45 V step settles within 1 uV in its 25 ns of hold.
vclock clocksrc 0 pwl(0 0 9.9n 0 10.1n {vdd} 24.9n {vdd} 25.1n 0 39.9n 0 40.1n {vdd} 54.9n {vdd} 55.1n 0
+ 69.9n 0 70.1n {vdd} 84.9n {vdd} 85.1n 0 99.9n 0 100.1n {vdd} 114.9n {vdd} 115.1n 0 129.9n 0 130.1n {vdd}
+ 144.9n {vdd} 145.1n 0 159.9n 0 160.1n {vdd} 174.9n {vdd} 175.1n 0 189.9n 0 190.1n {vdd} 204.9n {vdd}
+ 205.1n 0 219.9n 0 220.1n {vdd} 234.9n {vdd} 235.1n 0 249.9n 0 250.1n {vdd} 264.9n {vdd} 265.1n 0
+ 279.9n 0 280.1n {vdd} 294.9n {vdd} 295.1n 0 309.9n 0 310.1n {vdd} 324.9n {vdd} 325.1n 0 339.9n 0
+ 340.1n {vdd})
rclock clocksrc clk 100
vrelease releasesrc 0 {vdd}
rrelease releasesrc divider_rst_n 100

* INPUT
* Samples in the order A B A B ...: four at 0 V, three on a 20 mV/ns triangle through zero at
* their clk edges, then four at 0.45 V. A held output also depends on what the tracking channel's
* input does during the hold (0.42 mV at ss_cold for +0.45 V against -0.45 V) and on both
* channels' previous samples, so every sample that is used has neighbours of its own kind: the
* offsets come from B's first and A's second sample, the sampling delays from A's and B's first
* ramp samples, and the gains from the last two samples, whose own and other channel's previous
* samples were at 0.45 V too. B starts from a tied 0 V hold. B's first hold at 0.45 V starts with
* the step and gives the settling.
* An output that steps by 0.45 V is still 80 uV short of the OTA output when its switch opens after
* 25 ns, 1.7e-4 of the step, so a gain sample must not follow its own channel's step.
vsig sig 0 pwl(0 0 101n 0 120n -0.2 145n 0.3 175n -0.3 190n 0 192n 0.45 350n 0.45)
xbuf sig vinp vinn sensor_buffer

* PHASE GENERATOR AND CORE
* As in sample_hold_analog, with the core at the deck's top level so that the ties reach into it
xphase clk divider_rst_n phi1 phi1b phi1e phi1eb phi2 phi2b phi2e phi2eb hold_a hold_b cmfb1 cmfb1b cmfb2 cmfb2b
+ outa_en outa_enb outb_en outb_enb clampb vdd 0 phase_generator
xcore vinp vinn vcmi vocm vbn vbnc vbp vbpc phi1 phi1b phi1e phi1eb phi2 phi2b phi2e phi2eb
+ cmfb1 cmfb1b cmfb2 cmfb2b outa_en outa_enb outb_en outb_enb clampb
+ outap outan outbp outbn sump sumn sumn sump vcmfb vcmfb vdd 0 core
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

* TIES AT THE OPERATING POINT
* Bench-only conductances for the divider latch and for the nodes that only capacitors define,
* as in the hold loop deck, with B's held output at 0 V. They fade out over the first nanosecond.
* The latch ties are 100 ohm, stronger than its own drivers, because with 10 kohm the operating
* point of 3 mismatch samples in 20 landed in the other state and B sampled first.
* A start from reset instead clamps B's top plates, so the OTA output sits at its offset times
* its gain, and with a mismatch sample the first samples came out millivolts off.
bsumcm sumcm 0 v = v(vcmi) + 0.9*(v(vocm) - 0.6)
bstate1 xphase.state_1 0 i = (time < 1n ? 1 - time/1n : 0) * (v(xphase.state_1) - vdd) / 100
bstate2 xphase.state_2 0 i = (time < 1n ? 1 - time/1n : 0) * v(xphase.state_2) / 100
bfeedp xcore.<xchb.topp> xcore.<xchb.bottomp> i = (time < 1n ? 1 - time/1n : 0) * (v(xcore.<xchb.topp>) - v(xcore.<xchb.bottomp>)) / 10meg
bfeedn xcore.<xchb.topn> xcore.<xchb.bottomn> i = (time < 1n ? 1 - time/1n : 0) * (v(xcore.<xchb.topn>) - v(xcore.<xchb.bottomn>)) / 10meg
btiep xcore.<xchb.topp> 0 i = (time < 1n ? 1 - time/1n : 0) * (v(xcore.<xchb.topp>) - 2*v(sumcm) + v(vocm)) / 10meg
btien xcore.<xchb.topn> 0 i = (time < 1n ? 1 - time/1n : 0) * (v(xcore.<xchb.topn>) - 2*v(sumcm) + v(vocm)) / 10meg
btiecm vcmfb 0 i = (time < 1n ? 1 - time/1n : 0) * (v(vcmfb) - v(vbn) - 0.5*(v(xcore.otap) + v(xcore.otan)) + v(vocm)) / 10meg
btie1 xcore.<xcha.xinputp.top> 0 i = (time < 1n ? 1 - time/1n : 0) * (v(xcore.<xcha.xinputp.top>) - v(vinp) - 0.9*vdd) / 1meg
btie2 xcore.<xcha.xinputn.top> 0 i = (time < 1n ? 1 - time/1n : 0) * (v(xcore.<xcha.xinputn.top>) - v(vinn) - 0.9*vdd) / 1meg
btie3 xcore.<xchb.xflipp.top> 0 i = (time < 1n ? 1 - time/1n : 0) * (v(xcore.<xchb.xflipp.top>) - v(xcore.otap) - 0.9*vdd) / 1meg
btie4 xcore.<xchb.xflipn.top> 0 i = (time < 1n ? 1 - time/1n : 0) * (v(xcore.<xchb.xflipn.top>) - v(xcore.otan) - 0.9*vdd) / 1meg
btie5 xcore.<xchb.xoutputp.top> 0 i = (time < 1n ? 1 - time/1n : 0) * (v(xcore.<xchb.xoutputp.top>) - v(xcore.otap) - 0.9*vdd) / 1meg
btie6 xcore.<xchb.xoutputn.top> 0 i = (time < 1n ? 1 - time/1n : 0) * (v(xcore.<xchb.xoutputn.top>) - v(xcore.otan) - 0.9*vdd) / 1meg
btie7 xcore.<xcha.xtop.top> 0 i = (time < 1n ? 1 - time/1n : 0) * (v(xcore.<xcha.xtop.top>) - v(vcmi) - 0.7*vdd) / 1meg
btie8 xcore.<xchb.xsumming.top> 0 i = (time < 1n ? 1 - time/1n : 0) * (v(xcore.<xchb.xsumming.top>) - v(vcmi) - 0.7*vdd) / 1meg
btie9 outap 0 i = (time < 1n ? 1 - time/1n : 0) * (v(outap) - v(vocm)) / 100meg
btie10 outan 0 i = (time < 1n ? 1 - time/1n : 0) * (v(outan) - v(vocm)) / 100meg

.control
save v(sig) v(clk) v(outap) v(outan) v(outbp) v(outbn) v(hold_a) v(hold_b) v(xcore.otap) v(xcore.otan) v(sump) v(sumn)
tran 0.1n 346n 0 0.25n
set wr_singlescale
set wr_vecnames
let outa = v(outap) - v(outan)
let outb = v(outbp) - v(outbn)
let sig = v(sig)
let clk = v(clk)
let hold_a = v(hold_a)
let hold_b = v(hold_b)
let ota = v(xcore.otap) - v(xcore.otan)
let sum = v(sump) - v(sumn)
wrdata channels.txt sig clk outa outb hold_a hold_b ota sum
rusage totiter traniter tranpoints accept rejected
.endc
.end
