.subckt bootstrap_switch in out en enb vdd vss wsw=30u ngsw=6 wboost=26u whelp=4u discharge=1

* SWITCH
xmain in gate out vss sg13_lv_nmos w={wsw} l=0.13u ng={ngsw}   ; Ron from the caller

* BOOST CAPACITOR
xboost top bottom cap_cmim w={wboost} l={wboost}   ; about 0.9 of vdd reaches the gate

* RECHARGE IN OFF PHASE
* Both PMOS on the boosted plate have their wells on it, since it is the highest node of the cell.
xrecharge top gate vdd top sg13_lv_pmos w={whelp} l=0.13u ng=1   ; recharge well inside 48 ns
xground bottom enb vss vss sg13_lv_nmos w={2*whelp} l=0.13u ng=1   ; outruns the gate discharge

* BOOST PATH
xfollow in gate bottom vss sg13_lv_nmos w={2*whelp} l=0.13u ng=1   ; bottom plate tracks input
* The pass device is kept narrow so that the gate rises no faster than the bottom plate can follow.
* A faster gate pulls the floating bottom plate below ground and overstresses the release device.
xpass gate pass top top sg13_lv_pmos w={whelp} l=0.13u ng=1
xassist in en bottom vss sg13_lv_nmos w={whelp/4} l=0.13u ng=1   ; limits the bottom-plate dip
xrelease pass en bottom vss sg13_lv_nmos w=1u l=0.13u ng=1   ; pass gate to bottom plate
xblock pass en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1   ; pass gate high when off

* GATE DISCHARGE
* The pull-down is a quarter of the cascode so that the cascode source stays up while the bottom
* plate is still falling. A stronger one puts 1.5 V across the cascode at ff_cold.
xcascode gate vdd middle vss sg13_lv_nmos w={discharge*whelp} l=0.13u ng=1
xdischarge middle enb vss vss sg13_lv_nmos w={discharge*whelp/4} l=0.13u ng=1

.ends bootstrap_switch

* BOOSTED SWITCH PAIR
* Two NMOS switches, one for each side, share one boosted gate, so both open at exactly the same
* instant. The boost capacitor is lifted by ref (vcmi) rather than by a switched node, because
* the top plates and the summing nodes hold the channel's charge and must not feed it.
.subckt boosted_pair ap bp an bn ref en enb vdd vss wsw=7u ngsw=2 wboost=14u whelp=1u

* SWITCHES
xmainp ap gate bp vss sg13_lv_nmos w={wsw} l=0.13u ng={ngsw}   ; Ron from the caller, minimum L for the least charge
xmainn an gate bn vss sg13_lv_nmos w={wsw} l=0.13u ng={ngsw}

* BOOST CAPACITOR
xboost top bottom cap_cmim w={wboost} l={wboost}   ; about 0.7 of vdd reaches the gate

* RECHARGE IN OFF PHASE
xrecharge top gate vdd top sg13_lv_pmos w={whelp} l=0.13u ng=1   ; as in the bootstrapped switch
xground bottom enb vss vss sg13_lv_nmos w={2*whelp} l=0.13u ng=1

* BOOST PATH
xfollow ref gate bottom vss sg13_lv_nmos w={2*whelp} l=0.13u ng=1
xpass gate pass top top sg13_lv_pmos w={whelp} l=0.13u ng=1
xassist ref en bottom vss sg13_lv_nmos w={whelp/4} l=0.13u ng=1   ; limits the bottom-plate dip
xrelease pass en bottom vss sg13_lv_nmos w=1u l=0.13u ng=1
xblock pass en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1

* GATE DISCHARGE
xcascode gate vdd middle vss sg13_lv_nmos w={whelp} l=0.13u ng=1   ; pull-down a quarter of it, as in the bootstrapped switch
xdischarge middle enb vss vss sg13_lv_nmos w={whelp/4} l=0.13u ng=1

.ends boosted_pair
