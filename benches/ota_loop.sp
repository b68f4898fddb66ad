OTA in flip-around hold feedback, loop gains and step settling
.include $ROOT/benches/bench_models.sp
.include $ROOT/design/ota.sp
.include $ROOT/design/cmfb.sp

* SUPPLIES AND REFERENCES
vdd vdd 0 {vdd}
xiref iref vdd iref_source
xbias iref vbn vbnc vbp vbpc vdd 0 bias
xref vocm vcmi vdd 0 reference

* PHASES
* phi1 starts high, so the DC state of the .ac run is the phi1 half of the cycle
vphi1 phi1 0 pulse({vdd} 0 48n 0.2n 0.2n 51.6n 100n)
vphi1b phi1b 0 pulse(0 {vdd} 48n 0.2n 0.2n 51.6n 100n)
vphi2 phi2 0 pulse(0 {vdd} 50n 0.2n 0.2n 47.6n 100n)
vphi2b phi2b 0 pulse({vdd} 0 50n 0.2n 0.2n 47.6n 100n)

* OTA AND CMFB
xota gatep gaten outp outn cmfbota vbn vbnc vbp vbpc vdd 0 ota
xcmfb outp outn cmfbnet vocm vbn phi1 phi1b phi2 phi2b vdd 0 cmfb

* LOOP BREAKS
* Series voltage and shunt current injection at the OTA gates (differential) and at the
* sink gate net (common mode). The loop gain comes from both runs, so the loading on
* each side of the break is accounted for.
vinjp gatep sumn dc 0 ac 0
vinjn sump gaten dc 0 ac 0
iinjp 0 gatep dc 0 ac 0
iinjn gaten 0 dc 0 ac 0
vinjcm cmfbota cmfbnet dc 0 ac 0
iinjcm 0 cmfbota dc 0 ac 0

* FLIP-AROUND FEEDBACK
* The series sources make the 0.9 V channel-to-channel step at 1.001 us
vstepp platep outp pwl(0 0.225 1.001u 0.225 1.0015u -0.225)
vstepn platen outn pwl(0 -0.225 1.001u -0.225 1.0015u 0.225)
xcsp platep sump cap_cmim w=44.6u l=44.6u
xcsn platen sumn cap_cmim w=44.6u l=44.6u
csump sump 0 150f ; switch junctions and wire estimate
csumn sumn 0 150f

* LOADS
cloadp outp 0 0.7p
cloadn outn 0 0.7p
rswp outp chp 150
rswn outn chn 150
xmimp chp 0 cap_cmim w=31.5u l=31.5u
xmimn chn 0 cap_cmim w=31.5u l=31.5u
xadc chp chn 0 adc_load

* DC TIES
* Bench-only resistor pairs close the loops at DC around the capacitor-only nodes. After the
* transient, the tie sources are set so that the DC solution lands on the transient voltages.
* 100 Mohm is used, not 1 Tohm, because the input pair's gate leakage (about 16 pA) would
* move the nodes by volts through 1 Tohm.
.param tiep=0.96 tien=0.96 tiecm=0.25
rfeedp platep sump 100Meg
rfeedn platen sumn 100Meg
rtiep sump holdp 100Meg
rtien sumn holdn 100Meg
vholdp holdp 0 {tiep}
vholdn holdn 0 {tien}
rsenp outp cmfbnet 100Meg
rsenn outn cmfbnet 100Meg
rtiecm cmfbnet holdcm 100Meg
vholdcm holdcm 0 {tiecm}

* START OF HOLD
* The summing nodes start at the hold common mode and the outputs at the far end of the step
.ic v(gatep)={1.3*vdd-0.6} v(gaten)={1.3*vdd-0.6} v(cmfbnet)=0.25
.ic v(outp)={0.5*vdd-0.225} v(outn)={0.5*vdd+0.225} v(chp)={0.5*vdd-0.225} v(chn)={0.5*vdd+0.225}

.control
set num_threads=1

* TRANSIENT
tran 0.1n 1.21u 0 0.2n
let vod = v(chp) - v(chn)
meas tran tran_gatep find v(gatep) at=0.924u
meas tran tran_gaten find v(gaten) at=0.924u
meas tran tran_platep find v(platep) at=0.924u
meas tran tran_platen find v(platen) at=0.924u
meas tran tran_cm find v(cmfbnet) at=0.924u
meas tran tran_outp find v(outp) at=0.924u
meas tran tran_outn find v(outn) at=0.924u
* Each phase edge swaps the CMFB banks and leaves a differential glitch of a few ns, so every
* read stays clear of the edges at 1.048, 1.050, 1.148, 1.150 and 1.198 us.
meas tran vod_final find vod at=1.195u
meas tran vod_40 find vod at=1.041u
meas tran vod_start find vod at=1.0u
let error_pct_40ns = 100*abs(vod_40 - vod_final)/abs(vod_final)
let step = vod_final - vod_start
let level10 = vod_final - 0.1*step
let level1 = vod_final - 0.01*step
meas tran t10 when vod=level10 cross=last from=1.0u to=1.045u
meas tran t1 when vod=level1 cross=last from=1.0u to=1.045u
let settle_tau_ns = 1e9*(t1 - t10)/ln(10)
let vcmout = 0.5*(v(outp) + v(outn))
meas tran cm_final find vcmout at=1.195u
meas tran vocm_final find v(vocm) at=1.195u
let cm_error_mv = 1000*(cm_final - vocm_final)
echo "error_pct_40ns = $&error_pct_40ns"
echo "settle_tau_ns = $&settle_tau_ns"
echo "cm_error_mv = $&cm_error_mv"
set gatep = $&tran_gatep
set gaten = $&tran_gaten
set cmnode = $&tran_cm
set outp = $&tran_outp
set outn = $&tran_outn

* OPERATING POINT AT THE SAME INSTANT
let tie = 2*tran_gaten - tran_platep
alter vholdp = $&tie
let tie = 2*tran_gatep - tran_platen
alter vholdn = $&tie
let tie = 3*tran_cm - tran_outp - tran_outn
alter vholdcm = $&tie
op
let d1 = abs(v(gatep) - $gatep)
let d2 = abs(v(gaten) - $gaten)
let d3 = abs(v(cmfbnet) - $cmnode)
let d4 = abs(v(outp) - $outp)
let d5 = abs(v(outn) - $outn)
let worst = 0.5*(d1 + d2 + abs(d1 - d2))
let worst = 0.5*(worst + d3 + abs(worst - d3))
let worst = 0.5*(worst + d4 + abs(worst - d4))
let worst = 0.5*(worst + d5 + abs(worst - d5))
let op_mismatch_mv = 1000*worst
echo "op_mismatch_mv = $&op_mismatch_mv"

* DIFFERENTIAL LOOP
* Run A injects voltage, run B current. With vx, ix the gate-side voltage and current of
* run A and wx the gate voltage of run B, T = (1 - wx*ix/vx)/vx - 1.
alter @vinjp[acmag] = 1
alter @vinjn[acmag] = 1
ac dec 20 100k 10g
let vx = v(gatep)
let ix = -i(vinjp)
alter @vinjp[acmag] = 0
alter @vinjn[acmag] = 0
alter @iinjp[acmag] = 1
alter @iinjn[acmag] = 1
ac dec 20 100k 10g
let wx = v(gatep)
let tdm = (1 - wx*ac1.ix/ac1.vx)/ac1.vx - 1
let tdm_db = db(tdm)
let tdm_ph = 180/pi*cph(tdm)
meas ac dm_dc_db find tdm_db at=100k
meas ac dm_ugf when tdm_db=0 fall=1
meas ac dm_ph find tdm_ph at=dm_ugf
let phase_margin_deg = 180 + dm_ph
let dm_ugf_mhz = dm_ugf/1e6
echo "dm_ugf_mhz = $&dm_ugf_mhz"
echo "phase_margin_deg = $&phase_margin_deg"
alter @iinjp[acmag] = 0
alter @iinjn[acmag] = 0

* COMMON-MODE LOOP
alter @vinjcm[acmag] = 1
ac dec 20 100k 10g
let vx = v(cmfbota)
let ix = -i(vinjcm)
alter @vinjcm[acmag] = 0
alter @iinjcm[acmag] = 1
ac dec 20 100k 10g
let wx = v(cmfbota)
let tcm = (1 - wx*ac3.ix/ac3.vx)/ac3.vx - 1
let tcm_db = db(tcm)
let tcm_ph = 180/pi*cph(tcm)
meas ac cm_dc_db find tcm_db at=100k
meas ac cm_ugf when tcm_db=0 fall=1
meas ac cm_ph find tcm_ph at=cm_ugf
let cmfb_margin_deg = 180 + cm_ph
let cm_ugf_mhz = cm_ugf/1e6
echo "cm_ugf_mhz = $&cm_ugf_mhz"
echo "cmfb_margin_deg = $&cmfb_margin_deg"
.endc
.end
