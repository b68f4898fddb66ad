Drawn core alone: both channels hold DC levels, held output against the sampled input
.include $ROOT/benches/bench_models.sp
.include $ROOT/design/bias.sp
.include $ROOT/design/reference.sp

* SUPPLY, BIAS AND REFERENCE
vdd vdd 0 pwl(0 0 100n {vdd})
xiref iref vdd iref_source
xbias iref vbn vbnc vbp vbpc vdd 0 bias
xref vocm vcmi vdd 0 reference

* PHASES
* 100 ns cycle, 200 ps edges behind 100 ohm. phi1e falls at 50.05 ns (channel A samples) and opens
* channel B's output switches, phi1 3.6 ns later as the phase generator does at tt, and phi2 rises
* 0.7 ns after that. phi2e falls at 100.05 ns, which samples channel B and opens channel A's output
* switches. The CMFB banks follow phi1 and phi2, and the reset clamps stay off.
vphi1 sphi1 0 pulse(0 {vdd} 4.35n 200p 200p 49.1n 100n)
vphi1b sphi1b 0 pulse({vdd} 0 4.35n 200p 200p 49.1n 100n)
vphi1e sphi1e 0 pulse(0 {vdd} 4.35n 200p 200p 45.5n 100n)
vphi1eb sphi1eb 0 pulse({vdd} 0 4.35n 200p 200p 45.5n 100n)
vphi2 sphi2 0 pulse(0 {vdd} 54.35n 200p 200p 49.1n 100n)
vphi2b sphi2b 0 pulse({vdd} 0 54.35n 200p 200p 49.1n 100n)
vphi2e sphi2e 0 pulse(0 {vdd} 54.35n 200p 200p 45.5n 100n)
vphi2eb sphi2eb 0 pulse({vdd} 0 54.35n 200p 200p 45.5n 100n)
vcmfb1 scmfb1 0 pulse(0 {vdd} 4.35n 200p 200p 49.1n 100n)
vcmfb1b scmfb1b 0 pulse({vdd} 0 4.35n 200p 200p 49.1n 100n)
vcmfb2 scmfb2 0 pulse(0 {vdd} 54.35n 200p 200p 49.1n 100n)
vcmfb2b scmfb2b 0 pulse({vdd} 0 54.35n 200p 200p 49.1n 100n)
voutaen soutaen 0 pulse(0 {vdd} 54.35n 200p 200p 45.5n 100n)
voutaenb soutaenb 0 pulse({vdd} 0 54.35n 200p 200p 45.5n 100n)
voutben soutben 0 pulse(0 {vdd} 4.35n 200p 200p 45.5n 100n)
voutbenb soutbenb 0 pulse({vdd} 0 4.35n 200p 200p 45.5n 100n)
vclampb sclampb 0 {vdd}
rphi1 sphi1 phi1 100
rphi1b sphi1b phi1b 100
rphi1e sphi1e phi1e 100
rphi1eb sphi1eb phi1eb 100
rphi2 sphi2 phi2 100
rphi2b sphi2b phi2b 100
rphi2e sphi2e phi2e 100
rphi2eb sphi2eb phi2eb 100
rcmfb1 scmfb1 cmfb1 100
rcmfb1b scmfb1b cmfb1b 100
rcmfb2 scmfb2 cmfb2 100
rcmfb2b scmfb2b cmfb2b 100
routaen soutaen outa_en 100
routaenb soutaenb outa_enb 100
routben soutben outb_en 100
routbenb soutbenb outb_enb 100
rclampb sclampb clampb 100

* INPUT
* One level per sampling instant, changed 5 ns after it. Both channels see both ends of the swing.
vsig sig 0 pwl(0 0 905n 0 906n 0.45 955n 0.45 956n -0.45 1005n -0.45 1006n -0.45 1055n -0.45
+ 1056n 0.45 1105n 0.45 1106n 0.25 1155n 0.25 1156n -0.25 1205n -0.25 1206n -0.25 1255n -0.25
+ 1256n 0.25 1305n 0.25 1306n 0)
xbuf sig vinp vinn sensor_buffer

* CORE
* The loop ports are joined here as one level up joins them
xdut vinp vinn vcmi vocm vbn vbnc vbp vbpc phi1 phi1b phi1e phi1eb phi2 phi2b phi2e phi2eb
+ cmfb1 cmfb1b cmfb2 cmfb2b outa_en outa_enb outb_en outb_enb clampb
+ outap outan outbp outbn sump sumn sumn sump vcmfb vcmfb vdd 0 core
xloada outap outan 0 adc_load
xloadb outbp outbn 0 adc_load

.control
save v(vdd) v(sig) v(outap) v(outan) v(outbp) v(outbn) v(vcmfb) v(phi1e) v(phi2e)
tran 0.1n 1365n 0 0.25n uic
let outa = v(outap) - v(outan)
let outb = v(outbp) - v(outbn)
let common = (v(outap) + v(outan) + v(outbp) + v(outbn))/4

* HELD ERROR
* Channel A samples at 100k + 50.15 ns and is read at 100k + 101 ns, channel B samples at
* 100k + 100.15 ns and is read at 100k + 151 ns, just after each output switch opens.
set error_a = 0
set error_b = 0
foreach k 9 10 11 12
  let sample_a = 100n*$k + 50.15n
  let read_a = 100n*$k + 101n
  let sample_b = 100n*$k + 100.15n
  let read_b = 100n*$k + 151n
  meas tran sampled_a find v(sig) at=$&sample_a
  meas tran held_a find outa at=$&read_a
  meas tran sampled_b find v(sig) at=$&sample_b
  meas tran held_b find outb at=$&read_b
  let this_a = abs(held_a - sampled_a)*1000
  let this_b = abs(held_b - sampled_b)*1000
  echo sample $k channel A $&sampled_a V held $&held_a V, channel B $&sampled_b V held $&held_b V
  if this_a > $error_a
    set error_a = "$&this_a"
  end
  if this_b > $error_b
    set error_b = "$&this_b"
  end
end
meas tran common_end find common at=1351n
let common_mv = (common_end - 0.5*v(vdd)[length(v(vdd))-1])*1000

* FIGURES
echo error_a_mv = $error_a
echo error_b_mv = $error_b
let error_mv = max($error_a, $error_b)
print error_mv common_mv
set wr_singlescale
set wr_vecnames
wrdata core_hold.txt v(sig) outa outb common v(phi1e) v(phi2e)
.endc
.end
