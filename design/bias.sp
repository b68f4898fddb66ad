.subckt bias iref vbn vbnc vbp vbpc vdd vss

* NMOS REFERENCE STACK
* iref closes the loop at the top of the cascode, so the sink replica keeps the OTA sink Vds
xnref nref vref vss vss sg13_lv_nmos w=14u l=1u ng=1 ; bias unit, 10 uA
xnrefc iref vbnc nref vss sg13_lv_nmos w=14u l=1u ng=1
xtie iref vref vss rppd w=2u l=2u b=0 ; gate tie, carries no current

* START BRANCH
* Uncascoded pull-down so that vbnc can come up before any cascode conducts
xnstart pstart vref vss vss sg13_lv_nmos w=14u l=1u ng=1
xpstart pstart pstart vdd vdd sg13_lv_pmos w=14u l=0.5u ng=1

* TAIL GATE
* The tail's drain kicks vbn at every hold start, so vbn gets its own diode at six times the
* reference current and the other branches mirror the quiet vref.
xnmir nmir vref vss vss sg13_lv_nmos w=14u l=1u ng=1
xnmirc pmir vbnc nmir vss sg13_lv_nmos w=14u l=1u ng=1
xpmir pmir pmir vdd vdd sg13_lv_pmos w=28u l=1u ng=2 ; low density keeps xnmir saturated at ss_cold
xpvbn vbn pmir vdd vdd sg13_lv_pmos w=168u l=1u ng=12 ; 60 uA
xnvbnc vbn vbnc nvbn vss sg13_lv_nmos w=87u l=1u ng=6
xnvbn nvbn vbn vss vss sg13_lv_nmos w=87u l=1u ng=6 ; 6.2 units absorb the mirror excess, vbn recovers in 4 ns

* NMOS CASCODE GATE
xpfeed vbnc pstart vdd vdd sg13_lv_pmos w=56u l=0.5u ng=4 ; 40 uA
xnbias vbnc vbnc vss vss sg13_lv_nmos w=12u l=1u ng=4 ; long diode, sets sink Vds 45 mV beyond 2 Id/gm at ss_hot

* PMOS SOURCE GATE
xnpull1 npull1 vref vss vss sg13_lv_nmos w=98u l=1u ng=7 ; 70 uA, vbp recovers in 10 ns
xnpull1c vbp vbnc npull1 vss sg13_lv_nmos w=98u l=1u ng=7
xpref pref vbp vdd vdd sg13_lv_pmos w=150u l=0.5u ng=15 ; source replica, OTA density
xprefc vbp vbpc pref vdd sg13_lv_pmos w=200u l=0.5u ng=20 ; cascode replica, OTA density

* PMOS CASCODE GATE
xnpull2 npull2 vref vss vss sg13_lv_nmos w=56u l=1u ng=4 ; 40 uA, vbpc recovers in 7 ns
xnpull2c vbpc vbnc npull2 vss sg13_lv_nmos w=56u l=1u ng=4
xpbias vbpc vbpc vdd vdd sg13_lv_pmos w=20u l=1u ng=4 ; long diode, splits the high-side headroom at ss_hot

* WIRE ESTIMATES
cwvbn vbn vss 20f
cwvbnc vbnc vss 20f
cwvbp vbp vdd 20f
cwvbpc vbpc vdd 20f
.ends bias
