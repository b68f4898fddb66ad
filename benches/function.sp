function: whole sample-and-hold with its control gates, 16 strobed staircase samples over 0.9 Vpp after ready
.include $ROOT/benches/bench_models.sp
.include $ROOT/benches/whole_circuit.sp
.include $ROOT/design/core.sp
.include $ROOT/design/sample_hold_analog.sp
.include $ROOT/design/sample_hold.sp

* SUPPLY AND REFERENCE CURRENT
vdd vdd 0 pwl(0 0 100n {vdd})
xiref iref vdd iref_source

* INPUT
* One level per sampling instant (620 ns + 50 ns n), changed 5 ns after each instant. These are the
* samples that the first 16 strobes after ready find.
* Channel A takes both ends of the swing, channel B the levels next to them.
vsig sig 0 pwl(0n -0.45 625n -0.45 626n +0.39 675n +0.39 676n +0.45 725n +0.45 726n -0.39
+ 775n -0.39 776n -0.33 825n -0.33 826n +0.27 875n +0.27 876n +0.33 925n +0.33
+ 926n -0.27 975n -0.27 976n -0.21 1025n -0.21 1026n +0.15 1075n +0.15 1076n +0.21
+ 1125n +0.21 1126n -0.15 1175n -0.15 1176n -0.09 1225n -0.09 1226n +0.03 1275n +0.03
+ 1276n +0.09 1325n +0.09 1326n -0.03)
xbuf sig vinp vinn sensor_buffer

* CLOCK AND RESET
* rst_n rises at 130 ns, the synchroniser releases the divider on the falling edge at 195 ns, channel A
* samples first at 220 ns, and ready rises ten periods after the release.
xclk clk clock_source period=50n delay=119.9n
xrst rst_n reset_source trelease=130n

* DEVICE AND SUB-ADC LOADS
xdut vdd 0 vinp vinn clk rst_n iref outap outan outbp outbn hold_a hold_b ready strobe_a strobe_b sample_hold
xloada outap outan 0 adc_load
xloadb outbp outbn 0 adc_load
cstrobea strobe_a 0 10f ; sub-ADC strobe inputs and the ready input of the integrator's logic
cstrobeb strobe_b 0 10f
cready ready 0 10f

.control
save v(sig) v(outap) v(outan) v(outbp) v(outbn) v(hold_a) v(hold_b) v(xdut.divider_rst_n) v(ready) v(strobe_a) v(strobe_b)

* CONTROL BLOCK SUPPLY
* ngspice gives no current at a port inside a subcircuit, so the control gates' supply current is
* summed from the DC source currents (PSP's ise, negative in a PMOS that conducts from vdd) of every
* PMOS whose source is on vdd, listed by cell from build/control/control.sp. The sum leaves out the
* devices' charge currents. A name that is not in the netlist fails the sum and prints no figure.
set dot = "."
set current = ".nsg13_lv_pmos[ise]"
set devices = ( x1.xp0 x2.xp0 x3.xp0 x4.xp0 x5.xp0 x6.xp0 x6.xp1 x7.xp0 x7.xp1 x7.xp2 x7.xp3 x8.xp0 x8.xp1 x8.xp2 )
set devices = ( $devices x9.xp0 x9.xp1 x9.xp2 x9.xp3 x11.xp0 x12.xp0 x12.xp2 x14.xp0 x15.xp0 x16.xp0 x17.xp0 )
set devices = ( $devices x18.xp0 x18.xp2 x18.xp4 x33.xp0 x33.xp1 )
foreach cell x10 x13 x19
  foreach device xp0 xp1 xp2 xp4
    set devices = ( $devices $cell$dot$device )
  end
end
foreach cell x20 x21 x22 x23 x24 x25 x26 x27 x28 x29 x30 x31 x32
  foreach device xp0 xp1 xp2 xp3 xp5 xp7 xp8 xp10 xp12 xp13 xp14 xp15
    set devices = ( $devices $cell$dot$device )
  end
end
set supply = 0
foreach device $devices
  save @n.xdut.xcontrol.$device$current
  set supply = "$supply - @n.xdut.xcontrol.$device$current"
end
save v(vdd)

tran 0.1n 1460n 0 0.2n uic
set wr_singlescale
set wr_vecnames
let outa = v(outap) - v(outan)
let outb = v(outbp) - v(outbn)
let sig = v(sig)
let hold_a = v(hold_a)
let hold_b = v(hold_b)
let divider_rst_n = v(xdut.divider_rst_n)
let ready = v(ready)
let strobe_a = v(strobe_a)
let strobe_b = v(strobe_b)
wrdata function.txt sig outa outb hold_a hold_b divider_rst_n ready strobe_a strobe_b

* Seven pairs of clk periods from ready on, as the sfdr bench averages its supply power
let control_current = $supply
let control_power = control_current * v(vdd)
meas tran control_power_avg avg control_power from=700n to=1400n
let control_power_uw = 1e6 * control_power_avg
print control_power_uw
.endc
.end
