One channel tracking and holding DC levels and a sine
.include $ROOT/benches/bench_models.sp
.include $ROOT/design/channel.sp
.include $ROOT/design/bootstrap_switch.sp
.option rshunt=1e12

* SUPPLY AND REFERENCE
vsupply vdd 0 {vdd}
vreference vcmi 0 {0.8*vdd}
vmid ocm 0 {0.5*vdd}

* PHASES
* 100 ns cycle. The top plates open at 50 ns (sampling instant), the input switches 0.3 ns later,
* and hold starts after a 0.75 ns gap. The output switches open at 100 ns, 0.3 ns ahead of the hold phase.
vtrk trk_source 0 pulse(0 {vdd} 1.05n 100p 100p 49.15n 100n)
vtrkb trkb_source 0 pulse({vdd} 0 1.05n 100p 100p 49.15n 100n)
vtrke trke_source 0 pulse(0 {vdd} 1.05n 100p 100p 48.85n 100n)
vtrkeb trkeb_source 0 pulse({vdd} 0 1.05n 100p 100p 48.85n 100n)
vhld hld_source 0 pulse(0 {vdd} 51.05n 100p 100p 49.15n 100n)
vhldb hldb_source 0 pulse({vdd} 0 51.05n 100p 100p 49.15n 100n)
vhlde hlde_source 0 pulse(0 {vdd} 51.05n 100p 100p 48.85n 100n)
vhldeb hldeb_source 0 pulse({vdd} 0 51.05n 100p 100p 48.85n 100n)
rtrk trk_source trk 100
rtrkb trkb_source trkb 100
rtrke trke_source trke 100
rtrkeb trkeb_source trkeb 100
rhld hld_source hld 100
rhldb hldb_source hldb 100
rhlde hlde_source hlde 100
rhldeb hldeb_source hldeb 100

* INPUT
* Differential levels of +0.45, -0.45, 0, +0.25 and -0.25 V, one a cycle, then a 0.9 Vpp sine at 4.84375 MHz from 600 ns
vlevels levels 0 pwl(0 0.45 100n 0.45 101n -0.45 200n -0.45 201n 0 300n 0 301n 0.25 400n 0.25 401n -0.25 500n -0.25 501n 0)
vsine sig levels sin(0 0.45 4.84375meg 600n)
xbuffer sig vinp vinn sensor_buffer

* CHANNEL
xchannel vinp vinn sump sumn otap otan outp outn vcmi trk trkb trke trkeb hld hldb hlde hldeb vdd vdd 0 channel
xload outp outn 0 adc_load

* OTA STAND-IN
* Transconductor with 3 mS and 1 Mohm per side (gain 3000), slew-limited at 200 uA per side, and an
* output common-mode servo to vdd/2. The load capacitance sets its pole.
bota_p 0 otap i = 200u*tanh(3m*(v(sumn)-v(sump))/400u) - 1m*((v(otap)+v(otan))/2 - 0.5*vdd)
bota_n 0 otan i = -200u*tanh(3m*(v(sumn)-v(sump))/400u) - 1m*((v(otap)+v(otan))/2 - 0.5*vdd)
rota_p otap ocm 1meg
rota_n otan ocm 1meg
cota_inp sumn 0 100f   ; input pair gate
cota_inn sump 0 100f
cota_outp otap 0 200f   ; CMFB and output stack
cota_outn otan 0 200f

* OTHER CHANNEL STAND-IN
* An ideal 3 pF flip-around capacitor per side closes the OTA loop while this channel tracks, as the other channel would.
sother_outp otap other_outp trk 0 ideal
sother_sump other_sump sump trk 0 ideal
cother_p other_outp other_sump 3p
sother_outn otan other_outn trk 0 ideal
sother_sumn other_sumn sumn trk 0 ideal
cother_n other_outn other_sumn 3p
.model ideal sw(vt={0.5*vdd} vh=0.05 ron=10 roff=1e12)

.control
set num_threads=1
save v(vdd) v(sig) v(vinp) v(vinn) v(outp) v(outn) v(otap) v(otan) v(sump) v(sumn) i(vtrk) i(vtrkb) i(vtrke) i(vtrkeb) i(vhld) i(vhldb) i(vhlde) i(vhldeb)
tran 0.1n 1105n 0 0.25n

* HOLD ERROR
* Sample k is taken at 100k + 50 ns and read 1 ns after its output switch opens at 100k + 100 ns.
let output = v(outp) - v(outn)
let ota_output = v(otap) - v(otan)
set error_worst = 0
set error_dc_worst = 0
foreach k 0 1 2 3 4 5 6 7 8 9 10
  let sample_time = 100n*$k + 50n
  let read_time = 100n*$k + 101n
  meas tran sampled find v(sig) at=$&sample_time
  meas tran held find output at=$&read_time
  let error = abs(held - sampled)*1000
  echo sample $k input $&sampled V held $&held V error $&error mV
  if error > $error_worst
    set error_worst = "$&error"
  end
  if $k < 6 and error > $error_dc_worst
    set error_dc_worst = "$&error"
  end
end

* PEDESTAL
meas tran before_pos find ota_output at=99.9n
meas tran after_pos find output at=101n
meas tran before_neg find ota_output at=199.9n
meas tran after_neg find output at=201n

* PHASE LINE LOADS
* Charge drawn over the first rising edge of each line, over vdd
meas tran charge_trk integ i(vtrk) from=101n to=104n
meas tran charge_trke integ i(vtrke) from=101n to=104n
meas tran charge_hld integ i(vhld) from=151n to=154n
meas tran charge_hlde integ i(vhlde) from=151n to=154n
meas tran charge_trkb integ i(vtrkb) from=150.2n to=153.2n
meas tran charge_trkeb integ i(vtrkeb) from=150n to=153n
meas tran charge_hldb integ i(vhldb) from=200.2n to=203.2n
meas tran charge_hldeb integ i(vhldeb) from=200n to=203n
meas tran supply_level find v(vdd) at=100n

* FIGURES
let pedestal_mv_pos = (after_pos - before_pos)*1000
let pedestal_mv_neg = (after_neg - before_neg)*1000
echo hold_error_mv = $error_worst
echo hold_error_dc_mv = $error_dc_worst
print pedestal_mv_pos pedestal_mv_neg
let load_trk_pf = abs(charge_trk)/supply_level*1e12
let load_trkb_pf = abs(charge_trkb)/supply_level*1e12
let load_trke_pf = abs(charge_trke)/supply_level*1e12
let load_trkeb_pf = abs(charge_trkeb)/supply_level*1e12
let load_hld_pf = abs(charge_hld)/supply_level*1e12
let load_hldb_pf = abs(charge_hldb)/supply_level*1e12
let load_hlde_pf = abs(charge_hlde)/supply_level*1e12
let load_hldeb_pf = abs(charge_hldeb)/supply_level*1e12
print load_trk_pf load_trkb_pf load_trke_pf load_trkeb_pf load_hld_pf load_hldb_pf load_hlde_pf load_hldeb_pf
.endc
.end
