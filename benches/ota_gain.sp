OTA open-loop gain, slew current and output-stack headroom
.include $ROOT/benches/bench_models.sp
.include $ROOT/design/ota.sp

* SUPPLIES AND REFERENCES
vdd vdd 0 {vdd}
vddota vddota 0 {vdd}
vddslew vddslew 0 {vdd}
xiref iref vdd iref_source
xbias iref vbn vbnc vbp vbpc vdd 0 bias
xref vocm vcmi vdd 0 reference

* GAIN COPY
* Inputs sit at the hold common mode. A bench-side servo holds the output common mode at vocm.
* The servo is clamped to the rails, because below ground the sink models leak enough through
* the gate to give a second DC solution with both outputs near 0 V.
vid id 0 0
bip inp 0 v = 1.3*{vdd} - 0.6 + 0.5*v(id)
bin inn 0 v = 1.3*{vdd} - 0.6 - 0.5*v(id)
bcm vcmfb 0 v = max(0, min({vdd}, v(vbn) + 20*(0.5*(v(outp) + v(outn)) - v(vocm))))
xdut inp inn outp outn vcmfb vbn vbnc vbp vbpc vddota 0 ota
cloadp outp 0 1p
cloadn outn 0 1p

* SLEW COPY
* Outputs are held by sources, inputs fully steered, sink gates at their balanced bias
.param ssign=1 soffset=0.225
bsip sinp 0 v = 1.3*{vdd} - 0.6 + 0.15*{ssign}
bsin sinn 0 v = 1.3*{vdd} - 0.6 - 0.15*{ssign}
bscm scmfb 0 v = v(vbn)
bslewp slewp 0 v = 0.5*{vdd} - {ssign}*{soffset}
bslewn slewn 0 v = 0.5*{vdd} + {ssign}*{soffset}
vslewp slewp soutp 0
vslewn slewn soutn 0
xslew sinp sinn soutp soutn scmfb vbn vbnc vbp vbpc vddslew 0 ota

.control
set num_threads=1

* GAIN SWEEP
dc vid -4m 4m 4u
let vod = v(outp) - v(outn)
let gain = abs(deriv(vod))
let vid_pos = 1
let vid_neg = 1
meas dc vid_mid find v(id) when vod=0
meas dc vid_pos find v(id) when vod=0.45
meas dc vid_neg find v(id) when vod=-0.45
meas dc gain_mid find gain when vod=0
meas dc gain_pos find gain when vod=0.45
meas dc gain_neg find gain when vod=-0.45
if vid_pos > 0.5 | vid_neg > 0.5
  echo "the output never reaches 0.45 V differential"
  quit 1
end
let a0_mid_db = db(gain_mid)
let a0_peak_db = db(0.5*(gain_pos + gain_neg - abs(gain_pos - gain_neg)))
echo "a0_mid_db = $&a0_mid_db"
echo "a0_peak_db = $&a0_peak_db"
set vidmid = $&vid_mid
set vidpos = $&vid_pos
set vidneg = $&vid_neg

* SUPPLY CURRENT AT BALANCE
alter vid = $vidmid
op
let idd_ma = -1000*i(vddota)
let vod_mid = v(outp) - v(outn)
echo "vod at balance $&vod_mid"
echo "idd_ma = $&idd_ma"

* HEADROOM AT THE PEAKS
* Saturation voltage is taken as 2 Id/gm, the gm/Id estimate used for the headroom plan
set margin = 1
foreach point $vidpos $vidneg
  alter vid = $point
  op
  let m1 = v(xdut.sinkp) - 2*@n.xdut.xsinkp.nsg13_lv_nmos[ids]/@n.xdut.xsinkp.nsg13_lv_nmos[gm]
  let m2 = v(xdut.sinkn) - 2*@n.xdut.xsinkn.nsg13_lv_nmos[ids]/@n.xdut.xsinkn.nsg13_lv_nmos[gm]
  let m3 = v(outp) - v(xdut.sinkp) - 2*@n.xdut.xncasp.nsg13_lv_nmos[ids]/@n.xdut.xncasp.nsg13_lv_nmos[gm]
  let m4 = v(outn) - v(xdut.sinkn) - 2*@n.xdut.xncasn.nsg13_lv_nmos[ids]/@n.xdut.xncasn.nsg13_lv_nmos[gm]
  let m5 = v(vddota) - v(xdut.foldp) - 2*abs(@n.xdut.xsrcp.nsg13_lv_pmos[ids]/@n.xdut.xsrcp.nsg13_lv_pmos[gm])
  let m6 = v(vddota) - v(xdut.foldn) - 2*abs(@n.xdut.xsrcn.nsg13_lv_pmos[ids]/@n.xdut.xsrcn.nsg13_lv_pmos[gm])
  let m7 = v(xdut.foldp) - v(outp) - 2*abs(@n.xdut.xcasp.nsg13_lv_pmos[ids]/@n.xdut.xcasp.nsg13_lv_pmos[gm])
  let m8 = v(xdut.foldn) - v(outn) - 2*abs(@n.xdut.xcasn.nsg13_lv_pmos[ids]/@n.xdut.xcasn.nsg13_lv_pmos[gm])
  echo "margins at vid $point: sink $&m1 $&m2 ncas $&m3 $&m4 src $&m5 $&m6 pcas $&m7 $&m8"
  let worst = $margin
  foreach device m1 m2 m3 m4 m5 m6 m7 m8
    let worst = 0.5*(worst + {$device} - abs(worst - {$device}))
  end
  set margin = $&worst
end
let vdsat_margin_mv = 1000*$margin
echo "vdsat_margin_mv = $&vdsat_margin_mv"

* SLEW CURRENT
* Each polarity is taken at the start of the swing and at mid-scale
set slew = 1
foreach steer 1 -1
  foreach offset 0.225 0
    alterparam ssign = $steer
    alterparam soffset = $offset
    reset
    op
    let current = abs(i(vslewp))
    let worst = 0.5*($slew + current - abs($slew - current))
    let current = abs(i(vslewn))
    let worst = 0.5*(worst + current - abs(worst - current))
    set slew = $&worst
  end
end
let slew_ua = 1e6*$slew
echo "slew_ua = $&slew_ua"
.endc
.end
