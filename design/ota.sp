.subckt ota inp inn outp outn vcmfb vbn vbnc vbp vbpc vdd vss

* INPUT PAIR
* Two instances so that each half draws its own mismatch
xinp foldn inp tail vss sg13_lv_nmos w=100u l=0.25u ng=10 ; gm/Id near 20, small gate for channel memory
xinn foldp inn tail vss sg13_lv_nmos w=100u l=0.25u ng=10
xtail tail vbn vss vss sg13_lv_nmos w=588u l=1u ng=42 ; 42 bias units, 420 uA

* PMOS SOURCES
xsrcp foldp vbp vdd vdd sg13_lv_pmos w=900u l=0.5u ng=90 ; 430 uA, wide for headroom at ss_hot
xsrcn foldn vbp vdd vdd sg13_lv_pmos w=900u l=0.5u ng=90

* PMOS CASCODES
xcasp outp vbpc foldp vdd sg13_lv_pmos w=600u l=0.5u ng=60 ; 210 uA branch, wide for headroom at ss_hot
xcasn outn vbpc foldn vdd sg13_lv_pmos w=600u l=0.5u ng=60

* NMOS CASCODES
xncasp outp vbnc sinkp vss sg13_lv_nmos w=300u l=1u ng=30
xncasn outn vbnc sinkn vss sg13_lv_nmos w=300u l=1u ng=30

* NMOS SINKS
* The common-mode loop drives these gates, so vcmfb sits near vbn at balance
xsinkp sinkp vcmfb vss vss sg13_lv_nmos w=294u l=1u ng=21 ; 21 bias units
xsinkn sinkn vcmfb vss vss sg13_lv_nmos w=294u l=1u ng=21

.ends ota
