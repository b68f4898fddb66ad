.subckt bias iref vbn vbnc vbp vbpc vdd vss

* NMOS REFERENCE STACK
* iref closes the loop at the top of the cascode, so the sink replica keeps the OTA sink Vds
xnref nref vbn vss vss sg13_lv_nmos w=14u l=1u ng=1 ; bias unit, 10 uA
xnrefc iref vbnc nref vss sg13_lv_nmos w=14u l=1u ng=1
xtie iref vbn vss rppd w=2u l=2u b=0 ; gate tie, carries no current

* START BRANCH
* Uncascoded pull-down so that vbnc can come up before any cascode conducts
xnstart pstart vbn vss vss sg13_lv_nmos w=14u l=1u ng=1
xpstart pstart pstart vdd vdd sg13_lv_pmos w=14u l=0.5u ng=1

* NMOS CASCODE GATE
xpfeed vbnc pstart vdd vdd sg13_lv_pmos w=14u l=0.5u ng=1
xnbias vbnc vbnc vss vss sg13_lv_nmos w=1.8u l=1u ng=1 ; long diode, sets sink Vds

* PMOS SOURCE GATE
xnpull1 npull1 vbn vss vss sg13_lv_nmos w=14u l=1u ng=1
xnpull1c vbp vbnc npull1 vss sg13_lv_nmos w=14u l=1u ng=1
xpref pref vbp vdd vdd sg13_lv_pmos w=14u l=0.5u ng=1 ; source replica, OTA density
xprefc vbp vbpc pref vdd sg13_lv_pmos w=19u l=0.5u ng=1

* PMOS CASCODE GATE
xnpull2 npull2 vbn vss vss sg13_lv_nmos w=14u l=1u ng=1
xnpull2c vbpc vbnc npull2 vss sg13_lv_nmos w=14u l=1u ng=1
xpbias vbpc vbpc vdd vdd sg13_lv_pmos w=3u l=1u ng=1 ; long diode, sets source Vsd

* WIRE ESTIMATES
cwvbn vbn vss 20f
cwvbnc vbnc vss 20f
cwvbp vbp vdd 20f
cwvbpc vbpc vdd 20f
.ends bias
