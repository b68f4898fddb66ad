stability: channel B held at mid-scale and at the +0.45 V peak, differential and common-mode loop gain by double injection
.include $ROOT/benches/bench_models.sp
.include $ROOT/benches/whole_circuit.sp
.include $ROOT/design/core.sp
.include $ROOT/benches/hold_ties.sp

* SUPPLY, REFERENCE CURRENT AND INPUT
vdd vdd 0 dc {vdd} pwl(0 0 100n {vdd})
xiref iref vdd iref_source
vsig sig 0 dc 0
xbuf sig vinp vinn sensor_buffer

* CORE
xcore vinp vinn vcmi vocm vbn vbnc vbp vbpc phi1 phi1b phi1e phi1eb phi2 phi2b phi2e phi2eb
+ cmfb1 cmfb1b cmfb2 cmfb2b outa_en outa_enb outb_en outb_enb clampb
+ outap outan outbp outbn sump sumn ota_inp ota_inn vcmfb ota_cmfb vdd 0 core
xloada outap outan 0 adc_load
xloadb outbp outbn 0 adc_load

* LOOP BREAKS
* sumn drives the OTA's non-inverting input and sump its inverting one, as in sample_hold
* The pulse is a differential step for the overshoot check. It rises 29 ns into one of B's holds,
* 5 ns after the falling clk edge, and falls at the same point of B's next hold, so the loop is
* back at its own state well before the ties read it at 545 ns.
.param loop_step = 4m
.csparam loop_step = {loop_step}
vinjp ota_inp sumn dc 0 ac 0 pulse(0 {loop_step/2} 350n 50p 50p 100n 1u)
vinjn ota_inn sump dc 0 ac 0 pulse(0 {-loop_step/2} 350n 50p 50p 100n 1u)

* TIME STEP OVER THE OVERSHOOT
* The corners of this unconnected source put a breakpoint every 0.1 ns for 8 ns after the step,
* which holds the time step near 25 ps there. With the deck's 0.2 ns alone the integration error
* read as 0.16% of overshoot at ff_cold, where breakpoints every 0.1 ns and 0.05 ns both gave none.
vbreaks breaks 0 pwl(0 0
+ 350.00n 0 350.10n 0 350.20n 0 350.30n 0 350.40n 0 350.50n 0 350.60n 0 350.70n 0
+ 350.80n 0 350.90n 0 351.00n 0 351.10n 0 351.20n 0 351.30n 0 351.40n 0 351.50n 0
+ 351.60n 0 351.70n 0 351.80n 0 351.90n 0 352.00n 0 352.10n 0 352.20n 0 352.30n 0
+ 352.40n 0 352.50n 0 352.60n 0 352.70n 0 352.80n 0 352.90n 0 353.00n 0 353.10n 0
+ 353.20n 0 353.30n 0 353.40n 0 353.50n 0 353.60n 0 353.70n 0 353.80n 0 353.90n 0
+ 354.00n 0 354.10n 0 354.20n 0 354.30n 0 354.40n 0 354.50n 0 354.60n 0 354.70n 0
+ 354.80n 0 354.90n 0 355.00n 0 355.10n 0 355.20n 0 355.30n 0 355.40n 0 355.50n 0
+ 355.60n 0 355.70n 0 355.80n 0 355.90n 0 356.00n 0 356.10n 0 356.20n 0 356.30n 0
+ 356.40n 0 356.50n 0 356.60n 0 356.70n 0 356.80n 0 356.90n 0 357.00n 0 357.10n 0
+ 357.20n 0 357.30n 0 357.40n 0 357.50n 0 357.60n 0 357.70n 0 357.80n 0 357.90n 0
+ 358.00n 0)

iinjp 0 ota_inp dc 0 ac 0
iinjn 0 ota_inn dc 0 ac 0
vinjcm ota_cmfb vcmfb dc 0 ac 0
iinjcm 0 ota_cmfb dc 0 ac 0

.control
set failed = 0
set case = 0
foreach level 0 0.45

  * OPEN TIES AND QUIET INJECTION
  alter @vsig[dc] = $level
  alter vtiep = 0
  alter vtien = 0
  alter vtiecm = 0
  alter vtie1 = 0
  alter vtie2 = 0
  alter vtie3 = 0
  alter vtie4 = 0
  alter vtie5 = 0
  alter vtie6 = 0
  alter vtie9 = 0
  alter vtie10 = 0
  alter vtie7 = 0
  alter vtie8 = 0
  alter rfeedp resistance = 1e15
  alter rfeedn resistance = 1e15
  alter rtiep resistance = 1e15
  alter rtien resistance = 1e15
  alter rsensep resistance = 1e15
  alter rsensen resistance = 1e15
  alter rtiecm resistance = 1e15
  alter rtie1 resistance = 1e15
  alter rtie2 resistance = 1e15
  alter rtie3 resistance = 1e15
  alter rtie4 resistance = 1e15
  alter rtie5 resistance = 1e15
  alter rtie6 resistance = 1e15
  alter rtie9 resistance = 1e15
  alter rtie10 resistance = 1e15
  alter rtie7 resistance = 1e15
  alter rtie8 resistance = 1e15
  alter rstate1 resistance = 1e15
  alter rstate2 resistance = 1e15
  alter @vinjp[acmag] = 0
  alter @vinjn[acmag] = 0
  alter @iinjp[acmag] = 0
  alter @iinjn[acmag] = 0
  alter @vinjcm[acmag] = 0
  alter @iinjcm[acmag] = 0

  * TRANSIENT
  save all
  tran 0.1n 545n 0 0.2n uic
  set tranplot = $curplot

  * STALE TIES
  * A tied name that no longer reaches a core net makes a new node that only its tie touches.
  * Such a node stays at 0 V in the transient, where the ties are open.
  foreach node xcore.xchb.topp xcore.xchb.topn xcore.xchb.bottomp xcore.xchb.bottomn xcore.otap xcore.otan vcmfb xcore.xchb.xflipp.top xcore.xchb.xflipn.top xcore.xchb.xoutputp.top xcore.xchb.xoutputn.top xcore.xcha.xinputp.top xcore.xcha.xinputn.top xcore.xchb.xsumming.top xcore.xcha.xtop.top outap outan
    let swing = 0
    let swing = vecmax(abs(v($node)))
    if swing < 0.01
      echo "tie on $node reaches no other connection"
      set failed = 1
    end
  end

  * TRANSIENT STATE IN B'S HOLD
  let last = length(time) - 1
  let held_topp = v(xcore.xchb.topp)[last]
  let held_topn = v(xcore.xchb.topn)[last]
  let held_bottomp = v(xcore.xchb.bottomp)[last]
  let held_bottomn = v(xcore.xchb.bottomn)[last]
  let held_otap = v(xcore.otap)[last]
  let held_otan = v(xcore.otan)[last]
  let held_cm = v(vcmfb)[last]
  let held1 = v(xcore.xchb.xflipp.top)[last]
  let held2 = v(xcore.xchb.xflipn.top)[last]
  let held3 = v(xcore.xchb.xoutputp.top)[last]
  let held4 = v(xcore.xchb.xoutputn.top)[last]
  let held5 = v(xcore.xcha.xinputp.top)[last]
  let held6 = v(xcore.xcha.xinputn.top)[last]
  let held9 = v(xcore.xchb.xsumming.top)[last]
  let held10 = v(xcore.xcha.xtop.top)[last]
  let held7 = v(outap)[last]
  let held8 = v(outan)[last]
  let held_output = v(outbp)[last] - v(outbn)[last]
  echo "channel B holds $&held_output V at input level $level"

  * STEP RESPONSE OF THE HELD LOOP
  * The OTA output is read rather than outb. The feedback is taken at the OTA output, while outb
  * follows it through the output switch into 2 pF, a pole near the crossover that lies outside
  * the loop and would hide part of the overshoot.
  let step_output = v(xcore.otap) - v(xcore.otan)
  let step_start = 1000
  let step_final = 1000
  let step_max = 1000
  let step_min = 1000
  meas tran step_start avg step_output from=348n to=350n
  meas tran step_final avg step_output from=366n to=368n
  meas tran step_max max step_output from=350n to=368n
  meas tran step_min min step_output from=350n to=368n
  if step_start > 10 or step_final > 10 or step_max > 10 or step_min > 10
    echo "step response not measured"
    set failed = 1
  end
  let step_rise = step_final - step_start
  let peak = step_max
  if step_rise < 0
    let peak = step_min
  end
  if abs(step_rise) < 0.5 * loop_step
    echo "no step seen at the OTA output"
    set failed = 1
    let step_rise = 1
  end

  * SECOND-ORDER EQUIVALENT
  * Damping from the overshoot, then the phase margin of a two-pole loop with that damping. Without
  * a peak the overshoot read is the drift of the held output over the last 2 ns (below 0.01%), and
  * the margin comes out just under the 76.3 deg of critical damping.
  let overshoot = (peak - step_final) / step_rise
  if overshoot <= 0
    echo "step overshoot not measured"
    set failed = 1
    let overshoot = 1
  end
  let logarithm = ln(overshoot)
  let zeta = -logarithm / sqrt(pi * pi + logarithm * logarithm)
  let zeta4 = zeta * zeta * zeta * zeta
  let step_margin = 180 / pi * atan(2 * zeta / sqrt(sqrt(1 + 4 * zeta4) - 2 * zeta * zeta))
  let value = 100 * overshoot
  set overshoot_case = $&value
  set pm_step = $&step_margin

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
  alter vtie9 = $&held9
  alter vtie10 = $&held10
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
  alter rtie9 resistance = 1meg
  alter rtie10 resistance = 1meg
  alter rtie7 resistance = 100meg
  alter rtie8 resistance = 100meg
  alter rstate1 resistance = 10k
  alter rstate2 resistance = 10k
  op

  * LEAKAGE CORRECTION
  * Leakage through the ties shifts the tied nodes. One correction of the tie sources by the
  * shift found removes most of it.
  let fixp = {$tranplot}.tiep - 2 * (v(xcore.xchb.topp) - {$tranplot}.held_topp)
  let fixn = {$tranplot}.tien - 2 * (v(xcore.xchb.topn) - {$tranplot}.held_topn)
  let fixcm = {$tranplot}.tiecm - 3 * (v(vcmfb) - {$tranplot}.held_cm)
  alter vtiep = $&fixp
  alter vtien = $&fixn
  alter vtiecm = $&fixcm
  let fix1 = 2 * {$tranplot}.held1 - v(xcore.xchb.xflipp.top)
  alter vtie1 = $&fix1
  let fix2 = 2 * {$tranplot}.held2 - v(xcore.xchb.xflipn.top)
  alter vtie2 = $&fix2
  let fix3 = 2 * {$tranplot}.held3 - v(xcore.xchb.xoutputp.top)
  alter vtie3 = $&fix3
  let fix4 = 2 * {$tranplot}.held4 - v(xcore.xchb.xoutputn.top)
  alter vtie4 = $&fix4
  let fix5 = 2 * {$tranplot}.held5 - v(xcore.xcha.xinputp.top)
  alter vtie5 = $&fix5
  let fix6 = 2 * {$tranplot}.held6 - v(xcore.xcha.xinputn.top)
  alter vtie6 = $&fix6
  let fix9 = 2 * {$tranplot}.held9 - v(xcore.xchb.xsumming.top)
  alter vtie9 = $&fix9
  let fix10 = 2 * {$tranplot}.held10 - v(xcore.xcha.xtop.top)
  alter vtie10 = $&fix10
  let fix7 = 2 * {$tranplot}.held7 - v(outap)
  alter vtie7 = $&fix7
  let fix8 = 2 * {$tranplot}.held8 - v(outan)
  alter vtie8 = $&fix8
  op
  let mismatch = vector(17)
  let mismatch[0] = abs(v(xcore.xchb.topp) - {$tranplot}.held_topp)
  let mismatch[1] = abs(v(xcore.xchb.topn) - {$tranplot}.held_topn)
  let mismatch[2] = abs(v(xcore.otap) - {$tranplot}.held_otap)
  let mismatch[3] = abs(v(xcore.otan) - {$tranplot}.held_otan)
  let mismatch[4] = abs(v(vcmfb) - {$tranplot}.held_cm)
  let mismatch[5] = abs(v(xcore.xchb.xflipp.top) - {$tranplot}.held1)
  let mismatch[6] = abs(v(xcore.xchb.xflipn.top) - {$tranplot}.held2)
  let mismatch[7] = abs(v(xcore.xchb.xoutputp.top) - {$tranplot}.held3)
  let mismatch[8] = abs(v(xcore.xchb.xoutputn.top) - {$tranplot}.held4)
  let mismatch[9] = abs(v(xcore.xcha.xinputp.top) - {$tranplot}.held5)
  let mismatch[10] = abs(v(xcore.xcha.xinputn.top) - {$tranplot}.held6)
  let mismatch[11] = abs(v(outap) - {$tranplot}.held7)
  let mismatch[12] = abs(v(outan) - {$tranplot}.held8)
  let mismatch[13] = abs(v(xcore.xchb.bottomp) - {$tranplot}.held_bottomp)
  let mismatch[14] = abs(v(xcore.xchb.bottomn) - {$tranplot}.held_bottomn)
  let mismatch[15] = abs(v(xcore.xchb.xsumming.top) - {$tranplot}.held9)
  let mismatch[16] = abs(v(xcore.xcha.xtop.top) - {$tranplot}.held10)
  let op_mismatch_mv = 1000 * vecmax(mismatch)
  set mismatch_mv = $&op_mismatch_mv

  * DIFFERENTIAL LOOP
  * Voltage injection gives Tv = -vy/vx, current injection Ti = iy/ix, and the loop gain
  * T = (Tv Ti - 1)/(Tv + Ti + 2).
  alter @vinjp[acmag] = 0.5
  alter @vinjn[acmag] = 0.5
  alter @vinjn[acphase] = 180
  ac dec 20 100k 20g
  set dmplot = $curplot
  let tv = -(v(sumn) - v(sump)) / (v(ota_inp) - v(ota_inn))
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
  let dm_lowf_db = -1000
  let dm_crossover = -1
  let dm_phase = -1000
  meas ac dm_lowf_db find tdm_db at=100k
  meas ac dm_crossover when tdm_db=0 fall=1
  meas ac dm_phase find tdm_phase at=dm_crossover
  if dm_crossover < 0
    echo "no differential crossover found"
    set failed = 1
  end
  let margin = 180 + dm_phase
  set pm = $&margin
  let value = dm_lowf_db
  set dm_lowf = $&value
  let value = dm_crossover / 1e6
  set dm_mhz = $&value
  alter @iinjp[acmag] = 0
  alter @iinjn[acmag] = 0

  * COMMON-MODE LOOP
  alter @vinjcm[acmag] = 1
  ac dec 20 100k 20g
  set cmplot = $curplot
  let tv = -v(vcmfb) / v(ota_cmfb)
  alter @vinjcm[acmag] = 0
  alter @iinjcm[acmag] = 1
  ac dec 20 100k 20g
  let iy = i(vinjcm)
  let ti = iy / (1 - iy)
  let tcm = ({$cmplot}.tv * ti - 1) / ({$cmplot}.tv + ti + 2)
  let tcm_db = db(tcm)
  let tcm_phase = 180 / pi * cph(tcm)
  let cm_lowf_db = -1000
  let cm_crossover = -1
  let cm_phase = -1000
  meas ac cm_lowf_db find tcm_db at=100k
  meas ac cm_crossover when tcm_db=0 fall=1
  meas ac cm_phase find tcm_phase at=cm_crossover
  if cm_crossover < 0
    echo "no common-mode crossover found"
    set failed = 1
  end
  let margin = 180 + cm_phase
  set cmm = $&margin
  let value = cm_lowf_db
  set cm_lowf = $&value
  let value = cm_crossover / 1e6
  set cm_mhz = $&value
  alter @iinjcm[acmag] = 0

  * RESULTS OF THIS CASE
  let value = $pm_step - $pm
  set pm_difference = $&value
  if $case = 0
    set overshoot_mid = $overshoot_case
    set pm_step_mid = $pm_step
    set pm_difference_mid = $pm_difference
    set pm_mid = $pm
    set cmm_mid = $cmm
    set mismatch_mid = $mismatch_mv
    echo "dm_lowf_mid_db = $dm_lowf"
    echo "dm_crossover_mid_mhz = $dm_mhz"
    echo "cm_lowf_mid_db = $cm_lowf"
    echo "cm_crossover_mid_mhz = $cm_mhz"
  else
    set overshoot_peak = $overshoot_case
    set pm_step_peak = $pm_step
    set pm_difference_peak = $pm_difference
    set pm_peak = $pm
    set cmm_peak = $cmm
    set mismatch_peak = $mismatch_mv
    echo "dm_lowf_peak_db = $dm_lowf"
    echo "dm_crossover_peak_mhz = $dm_mhz"
    echo "cm_lowf_peak_db = $cm_lowf"
    echo "cm_crossover_peak_mhz = $cm_mhz"
  end
  set case = 1
  destroy $tranplot
end

* WORSE OF THE TWO CASES
* A margin is printed only when both operating points match their transients within 5 mV
* and every tie reaches its net.
let a = $mismatch_mid
let b = $mismatch_peak
let op_mismatch_mv = 0.5 * (a + b + abs(a - b))
echo "op_mismatch_mid_mv = $mismatch_mid"
echo "op_mismatch_peak_mv = $mismatch_peak"
print op_mismatch_mv
if $failed = 1
  echo "stability deck failed"
  quit 1
end
if op_mismatch_mv < 5
  echo "phase_margin_mid_deg = $pm_mid"
  echo "phase_margin_peak_deg = $pm_peak"
  echo "cmfb_margin_mid_deg = $cmm_mid"
  echo "cmfb_margin_peak_deg = $cmm_peak"
  let a = $pm_mid
  let b = $pm_peak
  let phase_margin_deg = 0.5 * (a + b - abs(a - b))
  let a = $cmm_mid
  let b = $cmm_peak
  let cmfb_margin_deg = 0.5 * (a + b - abs(a - b))
  print phase_margin_deg cmfb_margin_deg

  * STEP AGAINST .AC
  echo "overshoot_mid_pct = $overshoot_mid"
  echo "overshoot_peak_pct = $overshoot_peak"
  echo "pm_step_mid_deg = $pm_step_mid"
  echo "pm_step_peak_deg = $pm_step_peak"
  let a = $overshoot_mid
  let b = $overshoot_peak
  let overshoot_pct = 0.5 * (a + b + abs(a - b))
  let a = $pm_step_mid
  let b = $pm_step_peak
  let pm_step_deg = 0.5 * (a + b - abs(a - b))
  let pm_step_difference_deg = $pm_difference_mid
  if abs($pm_difference_peak) > abs($pm_difference_mid)
    let pm_step_difference_deg = $pm_difference_peak
  end
  print overshoot_pct pm_step_deg pm_step_difference_deg
else
  echo "operating point differs from the transient by more than 5 mV"
end
.endc
.end
