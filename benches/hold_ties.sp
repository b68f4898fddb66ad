* Hold state of the core for the .ac and .noise benches, shared by stability and noise

* CLOCK AND RESET
* The transient runs the clock and stops in channel B's hold at 545 ns. For the operating point
* and the small-signal runs clk is low and rst_n high, as at that instant. rst_n low would hold
* the phases too, but it also clamps the top plates and closes both output switches.
vclock clocksrc 0 dc 0 pulse(0 {vdd} 119.9n 200p 200p 24.8n 50n)
rclock clocksrc clk 100
vreset resetsrc 0 dc {vdd} pwl(0 0 155n 0 155.2n {vdd})
rreset resetsrc rst_n 100

* DIVIDER STATE
* Pulls that put the divider latch in channel B's hold for the operating point, where it otherwise
* settles half-way with both phases on. Open in the transient, like the ties below.
rstate1 xphase.state_1 vdd 1e15 noisy=0
rstate2 xphase.state_2 0 1e15 noisy=0

* NEIGHBOURS OF THE CORE
* As in sample_hold, with the core at the deck's top level so that the ties below reach into it
xbias iref vbn vbnc vbp vbpc vdd 0 bias
xref vocm vcmi vdd 0 reference
xphase clk rst_n phi1 phi1b phi1e phi1eb phi2 phi2b phi2e phi2eb hold_a hold_b cmfb1 cmfb1b cmfb2 cmfb2b
+ outa_en outa_enb outb_en outb_enb clampb vdd 0 phase_generator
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

* DC TIES
* Bench-only, noiseless paths for the nodes that only capacitors define. They are open (1e15 ohm)
* in the transient, and the deck then sets the tie sources from it and closes them, so that the
* operating point lands on the transient's voltages. Gate and junction leakage would move a node
* held through 1 Tohm by volts, so the hold loop gets 10 Mohm resistor pairs, which also keep it
* closed at DC, and the boosted gates 1 Mohm. Both are far above the capacitors' impedance at 100 kHz.
* Every tied name inside the core is written through the core instance at the deck's top level, so
* that it follows the renaming of an extracted core.
rfeedp xcore.xchb.bottomp xcore.xchb.topp 1e15 noisy=0
rfeedn xcore.xchb.bottomn xcore.xchb.topn 1e15 noisy=0
rtiep xcore.xchb.topp tiep 1e15 noisy=0
rtien xcore.xchb.topn tien 1e15 noisy=0
vtiep tiep 0 dc 0
vtien tien 0 dc 0
rsensep xcore.otap vcmfb 1e15 noisy=0
rsensen xcore.otan vcmfb 1e15 noisy=0
rtiecm vcmfb tiecm 1e15 noisy=0
vtiecm tiecm 0 dc 0
rtie1 xcore.xchb.xflipp.top tie1 1e15 noisy=0
rtie2 xcore.xchb.xflipn.top tie2 1e15 noisy=0
rtie3 xcore.xchb.xoutputp.top tie3 1e15 noisy=0
rtie4 xcore.xchb.xoutputn.top tie4 1e15 noisy=0
rtie5 xcore.xcha.xinputp.top tie5 1e15 noisy=0
rtie6 xcore.xcha.xinputn.top tie6 1e15 noisy=0
rtie9 xcore.xchb.xsumming.top tie9 1e15 noisy=0
rtie10 xcore.xcha.xtop.top tie10 1e15 noisy=0
rtie7 outap tie7 1e15 noisy=0
rtie8 outan tie8 1e15 noisy=0
vtie1 tie1 0 dc 0
vtie2 tie2 0 dc 0
vtie3 tie3 0 dc 0
vtie4 tie4 0 dc 0
vtie5 tie5 0 dc 0
vtie6 tie6 0 dc 0
vtie9 tie9 0 dc 0
vtie10 tie10 0 dc 0
vtie7 tie7 0 dc 0
vtie8 tie8 0 dc 0
