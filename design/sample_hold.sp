.subckt sample_hold vdd vss vinp vinn clk rst_n iref outap outan outbp outbn hold_a hold_b
+ ready strobe_a strobe_b

xanalog vdd vss vinp vinn clk divider_rst_n iref outap outan outbp outbn hold_a hold_b sample_hold_analog
xcontrol vdd vss clk rst_n hold_a hold_b divider_rst_n ready strobe_a strobe_b control

* WIRE ESTIMATES
* The control block sits beside the phase generator; strobes run to the sub-ADCs' edge
cwdivider divider_rst_n vss 10f
cwready ready vss 20f
cwstrobea strobe_a vss 20f
cwstrobeb strobe_b vss 20f
.ends sample_hold
