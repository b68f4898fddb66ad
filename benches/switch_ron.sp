Switch on-resistance over the signal range
.include $ROOT/benches/bench_models.sp
.include $ROOT/design/channel.sp
.include $ROOT/design/bootstrap_switch.sp

* SUPPLY AND PHASES
vsupply vdd 0 {vdd}
vphase phase_source 0 pulse(0 {vdd} 5n 100p 100p 50n 200n)
vphaseb phaseb_source 0 pulse({vdd} 0 5n 100p 100p 50n 200n)
rphase phase_source phase 100
rphaseb phaseb_source phaseb 100

* BOOTSTRAPPED SWITCHES
* Each in pin sits at its level and each out pin 10 mV below it. The boost capacitor is charged at the
* operating point (phase low), the switch closes at 5 ns, and Ron comes from the out-pin current at 40 to 50 ns.
* One short transient is run per level.
vlevel_input input_in 0 dc=0.6
vdrop_input input_in input_out dc=0.01
xinput input_in input_out phase phaseb vdd 0 bootstrap_switch wsw=30u ngsw=6 wboost=26u whelp=4u

vcm_flip flip_cm 0 dc={0.5*vdd}
vlevel_flip flip_in flip_cm dc=0
vdrop_flip flip_in flip_out dc=0.01
xflip flip_in flip_out phase phaseb vdd 0 bootstrap_switch wsw=16u ngsw=4 wboost=20u whelp=2u

vcm_output output_cm 0 dc={0.5*vdd}
vlevel_output output_in output_cm dc=0
vdrop_output output_in output_out dc=0.01
xoutput output_in output_out phase phaseb vdd 0 bootstrap_switch wsw=4u ngsw=2 wboost=12u whelp=1u discharge=4

* SUMMING-NODE SWITCH
* The pair lives inside the channel, which is held here with its flip-around switches on. The top
* plate of the p side is tied to the level and the summing node sits 10 mV below it, so only the
* p-side switch carries current. The level is 1.3 vdd - 0.60 V, swept by 50 mV both ways.
vcm_sum sum_cm 0 dc={1.3*vdd-0.6}
vlevel_sum sum_in sum_cm dc=0
vdrop_sum sum_in sum_out dc=0.01
vtie_sum xsumming.topp sum_in dc=0
vref_sum sum_ref 0 dc={0.8*vdd}
vin_sum sum_vin 0 dc=0.6
vota_sum sum_ota 0 dc={0.5*vdd}
xsumming sum_vin sum_vin sum_out sum_cm sum_ota sum_ota sum_ota sum_ota sum_ref 0 vdd 0 vdd
+ phase phaseb phase phaseb vdd vdd 0 channel

* TOP-PLATE SWITCH
* A second channel tracks. The p-side top plate is tied to the level and the vcmi pin sits 10 mV
* below it, so only the p-side top-plate switch carries current. The level is vcmi, swept by 50 mV
* both ways.
vcm_top top_cm 0 dc={0.8*vdd}
vlevel_top top_in top_cm dc=0
vdrop_top top_in top_out dc=0.01
vtie_top xtopchan.topp top_in dc=0
xtopchan sum_vin sum_vin sum_cm sum_cm sum_ota sum_ota sum_ota sum_ota top_out phase phaseb phase phaseb
+ 0 vdd 0 vdd vdd vdd 0 channel

.control
set num_threads=1

* BOOTSTRAPPED LEVELS
* Loop bookkeeping is kept in shell variables, because each transient opens a new plot and hides the vectors of the last one.
set input_worst = 0
set flip_worst = 0
set output_worst = 0
set sum_worst = 0
set top_worst = 0
set input_at_085 = 0
foreach step 0 1 2 3 4 5 6 7 8 9 10
  let input_level = 0.35 + 0.05*$step
  let swing_level = -0.25 + 0.05*$step
  alter vlevel_input dc = $&input_level
  alter vlevel_flip dc = $&swing_level
  alter vlevel_output dc = $&swing_level
  let sum_level = -0.05 + 0.01*$step
  alter vlevel_sum dc = $&sum_level
  alter vlevel_top dc = $&sum_level
  set input_text = "$&input_level"
  set swing_text = "$&swing_level"
  tran 0.1n 50n 0 0.2n
  meas tran current_input avg i(vdrop_input) from=40n to=50n
  meas tran current_flip avg i(vdrop_flip) from=40n to=50n
  meas tran current_output avg i(vdrop_output) from=40n to=50n
  meas tran current_sum avg i(vdrop_sum) from=40n to=50n
  meas tran current_top avg i(vdrop_top) from=40n to=50n
  let ron_input = 0.01/abs(current_input)
  let ron_flip = 0.01/abs(current_flip)
  let ron_output = 0.01/abs(current_output)
  let ron_sum = 0.01/abs(current_sum)
  let ron_top = 0.01/abs(current_top)
  echo input at $input_text V $&ron_input ohm, flip and output at vocm $swing_text V $&ron_flip and $&ron_output ohm, summing and top plate $&ron_sum and $&ron_top ohm
  if ron_input > $input_worst
    set input_worst = "$&ron_input"
  end
  if ron_flip > $flip_worst
    set flip_worst = "$&ron_flip"
  end
  if ron_output > $output_worst
    set output_worst = "$&ron_output"
  end
  if ron_sum > $sum_worst
    set sum_worst = "$&ron_sum"
  end
  if ron_top > $top_worst
    set top_worst = "$&ron_top"
  end
  if $step = 10
    set input_at_085 = "$&ron_input"
  end
end

* FIGURES
let ron_loop = $flip_worst + $sum_worst
echo ron_input_max_ohm = $input_worst
echo ron_input_085_ohm = $input_at_085
echo ron_flip_max_ohm = $flip_worst
echo ron_output_max_ohm = $output_worst
echo ron_sum_max_ohm = $sum_worst
echo ron_top_max_ohm = $top_worst
echo ron_loop_max_ohm = $&ron_loop
.endc
.end
