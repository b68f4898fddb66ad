.subckt sample_hold_analog vdd vss vinp vinn clk divider_rst_n iref outap outan outbp outbn hold_a hold_b

xbias iref vbn vbnc vbp vbpc vdd vss bias
xref vocm vcmi vdd vss reference
xphase clk divider_rst_n phi1 phi1b phi1e phi1eb phi2 phi2b phi2e phi2eb hold_a hold_b cmfb1 cmfb1b cmfb2 cmfb2b
+ outa_en outa_enb outb_en outb_enb clampb vdd vss phase_generator
xcore vinp vinn vcmi vocm vbn vbnc vbp vbpc phi1 phi1b phi1e phi1eb phi2 phi2b phi2e phi2eb
+ cmfb1 cmfb1b cmfb2 cmfb2b outa_en outa_enb outb_en outb_enb clampb
+ outap outan outbp outbn sump sumn sumn sump vcmfb vcmfb vdd vss core

* WIRE ESTIMATES
* Phase lines cross the core to both channels and the CMFB
cwphi1 phi1 vss 50f
cwphi1b phi1b vss 50f
cwphi1e phi1e vss 50f
cwphi1eb phi1eb vss 50f
cwphi2 phi2 vss 50f
cwphi2b phi2b vss 50f
cwphi2e phi2e vss 50f
cwphi2eb phi2eb vss 50f
cwbias1 vbn vss 30f
cwbias2 vbnc vss 30f
cwbias3 vbp vss 30f
cwbias4 vbpc vss 30f
cwvcmi vcmi vss 30f
cwvocm vocm vss 30f
.ends sample_hold_analog
