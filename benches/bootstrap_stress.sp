Bootstrap device stress over two cycles
.include $ROOT/benches/bench_models.sp
.include $ROOT/design/channel.sp
.include $ROOT/design/bootstrap_switch.sp

* SUPPLY AND PHASES
vsupply vdd 0 {vdd}
vphase phase_source 0 pulse(0 {vdd} 10n 100p 100p 48n 100n)
vphaseb phaseb_source 0 pulse({vdd} 0 10n 100p 100p 48n 100n)
rphase phase_source phase 100
rphaseb phaseb_source phaseb 100

* SIGNAL LEVELS
* Each switch passes one end of its range, and its out pin is pulled through 10 kohm to the other end,
* so the main device sees the full range across it once open.
vinput_high input_high_source 0 0.85
vinput_low input_low_source 0 0.35
vswing_high swing_high_source 0 {0.5*vdd+0.25}
vswing_low swing_low_source 0 {0.5*vdd-0.25}

* INPUT SWITCHES
rinput_high_source input_high_source input_high_in 200
rinput_high_pull input_low_source input_high_out 10k
xinput_high input_high_in input_high_out phase phaseb vdd 0 bootstrap_switch wsw=30u ngsw=6 wboost=26u whelp=4u
xinput_high_load input_high_out 0 cap_cmim w=44.6u l=44.6u

rinput_low_source input_low_source input_low_in 200
rinput_low_pull input_high_source input_low_out 10k
xinput_low input_low_in input_low_out phase phaseb vdd 0 bootstrap_switch wsw=30u ngsw=6 wboost=26u whelp=4u
xinput_low_load input_low_out 0 cap_cmim w=44.6u l=44.6u

* FLIP-AROUND SWITCHES
rflip_high_source swing_high_source flip_high_in 100
rflip_high_pull swing_low_source flip_high_out 10k
xflip_high flip_high_in flip_high_out phase phaseb vdd 0 bootstrap_switch wsw=16u ngsw=4 wboost=20u whelp=2u
xflip_high_load flip_high_out 0 cap_cmim w=44.6u l=44.6u

rflip_low_source swing_low_source flip_low_in 100
rflip_low_pull swing_high_source flip_low_out 10k
xflip_low flip_low_in flip_low_out phase phaseb vdd 0 bootstrap_switch wsw=16u ngsw=4 wboost=20u whelp=2u
xflip_low_load flip_low_out 0 cap_cmim w=44.6u l=44.6u

* OUTPUT SWITCHES
routput_high_source swing_high_source output_high_in 100
routput_high_pull swing_low_source output_high_out 10k
xoutput_high output_high_in output_high_out phase phaseb vdd 0 bootstrap_switch wsw=4u ngsw=2 wboost=12u whelp=1u discharge=4
xoutput_high_load output_high_out 0 cap_cmim w=36.4u l=36.4u

routput_low_source swing_low_source output_low_in 100
routput_low_pull swing_high_source output_low_out 10k
xoutput_low output_low_in output_low_out phase phaseb vdd 0 bootstrap_switch wsw=4u ngsw=2 wboost=12u whelp=1u discharge=4
xoutput_low_load output_low_out 0 cap_cmim w=36.4u l=36.4u

* SUMMING-NODE AND TOP-PLATE SWITCHES
* Both boosted pairs sit inside a channel that tracks and holds in turn. The summing nodes are
* held 50 mV above 1.3 vdd - 0.60 V, the top of their range, where the boosted gate is highest.
vsum_level summing_level 0 {1.3*vdd-0.55}
vsum_reference summing_ref 0 {0.8*vdd}
vsum_input summing_vin 0 0.6
vsum_ota summing_ota 0 {0.5*vdd}
rsum_p summing_level summing_out 100
rsum_n summing_level summing_outn 100
xsumming summing_vin summing_vin summing_out summing_outn summing_ota summing_ota summing_ota summing_ota
+ summing_ref phaseb phase phaseb phase phase phaseb phase phaseb vdd vdd 0 channel

* Start from an empty boost capacitor to show that the first off phase charges it
.ic v(xinput_high.top)=0 v(xinput_high.bottom)=0 v(xflip_high.top)=0 v(xflip_high.bottom)=0

.control
set num_threads=1
save all
tran 0.1n 220n 0 0.2n

* DEVICE TERMINALS
* Lists run over the nine devices of the cell in the order main, recharge, ground, follow, pass,
* release, block, cascode, discharge. A PMOS source is its higher terminal, an NMOS source its lower one.
* The follow device lifts the boost capacitor from ref, which is the input of a bootstrapped switch
* and vcmi for the summing-node pair.
set drains = ( in top bottom ref gate pass pass gate middle )
set gates = ( gate gate enb gate pass en en vdd enb )
set sources = ( out vdd vss bottom top bottom vdd middle vss )
set bulks = ( vss top vss vss top vss vdd vss vss )
set types = ( 1 -1 1 1 -1 1 -1 1 1 )

set vgs_worst = 0
set vgd_worst = 0
set vds_worst = 0
set vgb_worst = 0
set vdb_worst = 0
* Stress is taken over the settled cycle from 100 ns, after the start-up cycle of the empty boost capacitors.
let settled = time gt 100n
let n_en = v(phase)
let n_enb = v(phaseb)
let n_vdd = v(vdd)
let n_vss = 0*v(vdd)
set switches = ( input_high input_low flip_high flip_low output_high output_low summing top_plate )
set cells = ( xinput_high xinput_low xflip_high xflip_low xoutput_high xoutput_low xsumming.xsumming xsumming.xtop )
set ins = ( input_high_in input_low_in flip_high_in flip_low_in output_high_in output_low_in xsumming.topp xsumming.topp )
set outs = ( input_high_out input_low_out flip_high_out flip_low_out output_high_out output_low_out summing_out summing_ref )
set refs = ( input_high_in input_low_in flip_high_in flip_low_in output_high_in output_low_in summing_ref summing_ref )
foreach index 1 2 3 4 5 6 7 8
  set switch = $switches[$index]
  set cell = $cells[$index]
  let n_in = v($ins[$index])
  let n_out = v($outs[$index])
  let n_ref = v($refs[$index])
  let n_gate = v({$cell}.gate)
  let n_top = v({$cell}.top)
  let n_bottom = v({$cell}.bottom)
  let n_pass = v({$cell}.pass)
  let n_middle = v({$cell}.middle)
  foreach k 1 2 3 4 5 6 7 8 9
    let drain = n_$drains[$k]
    let gate = n_$gates[$k]
    let source = n_$sources[$k]
    let bulk = n_$bulks[$k]
    let low = (drain + source - abs(drain - source))/2
    let high = (drain + source + abs(drain - source))/2
    if $types[$k] > 0
      let vgs = vecmax(settled*abs(gate - low))
      let vgd = vecmax(settled*abs(gate - high))
    else
      let vgs = vecmax(settled*abs(gate - high))
      let vgd = vecmax(settled*abs(gate - low))
    end
    let vds = vecmax(settled*abs(drain - source))
    let vgb = vecmax(settled*abs(gate - bulk))
    let vdb = vecmax(settled*abs(high - bulk))
    if vecmax(settled*abs(low - bulk)) > vdb
      let vdb = vecmax(settled*abs(low - bulk))
    end
    if vgs > $vgs_worst
      set vgs_worst = "$&vgs"
      set vgs_where = "$switch $k"
    end
    if vgd > $vgd_worst
      set vgd_worst = "$&vgd"
      set vgd_where = "$switch $k"
    end
    if vds > $vds_worst
      set vds_worst = "$&vds"
      set vds_where = "$switch $k"
    end
    if vgb > $vgb_worst
      set vgb_worst = "$&vgb"
    end
    if vdb > $vdb_worst
      set vdb_worst = "$&vdb"
    end
  end
end

* BOOST AFTER START-UP
let boost_input = v(xinput_high.gate) - v(input_high_in)
let boost_output = v(xoutput_high.gate) - v(output_high_in)
meas tran boost_input_v avg boost_input from=150n to=155n
let boost_summing = v(xsumming.xsumming.gate) - v(summing_out)
meas tran boost_output_v avg boost_output from=150n to=155n
meas tran boost_summing_v avg boost_summing from=150n to=155n

* FIGURES
echo worst Vgs at $vgs_where, Vgd at $vgd_where, Vds at $vds_where (switch, device index)
echo vgs_max_v = $vgs_worst
echo vgd_max_v = $vgd_worst
echo vds_max_v = $vds_worst
echo vgb_max_v = $vgb_worst
echo vdb_max_v = $vdb_worst
.endc
.end
