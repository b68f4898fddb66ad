model input switch: on-resistance of the input and top-plate switches over the swing of one side
.include @HEADER@
.include @ROOT@/benches/bench_models.sp
.include @ROOT@/design/bootstrap_switch.sp

* SUPPLY AND PHASES
* The drawn core is one flat cell in the netlist, so the schematic switches are simulated here.
vsupply vdd 0 {vdd}
vphase phase_source 0 pulse(0 {vdd} 5n 200p 200p 50n 200n)
vphaseb phaseb_source 0 pulse({vdd} 0 5n 200p 200p 50n 200n)
rphase phase_source phase 100
rphaseb phaseb_source phaseb 100

* INPUT SWITCH
* The in pin sits at the level and the out pin 10 mV below it. The boost capacitor charges at the
* operating point, the switch closes at 5 ns, and Ron comes from the current at 40 to 50 ns.
vlevel input_in 0 dc=0.6
vdrop input_in input_out dc=0.01
xinput input_in input_out phase phaseb vdd 0 bootstrap_switch wsw=30u ngsw=6 wboost=26u whelp=4u

* TOP-PLATE SWITCH
* The boosted pair of a channel's top plates, lifted from vcmi (0.8 vdd). The p side sits at vcmi
* with its other end 10 mV below it; the n side carries no current.
vref_top top_ref 0 dc={0.8*vdd}
vdrop_top top_ref top_out dc=0.01
xtop top_ref top_out top_ref top_ref top_ref phase phaseb vdd 0 boosted_pair wsw=13u ngsw=2 wboost=18u whelp=4u

.control
foreach step 0 1 2 3 4 5 6 7 8 9 10
  let level = 0.35 + 0.05*$step
  alter vlevel dc = $&level
  tran 0.1n 50n 0 0.2n
  meas tran current avg i(vdrop) from=40n to=50n
  meas tran current_top avg i(vdrop_top) from=40n to=50n
  let ron = 0.01/abs(current)
  let ron_top = 0.01/abs(current_top)
  echo input_level $&level ron $&ron top_ron $&ron_top >> input_switch.txt
end
.endc
.end
