.subckt channel vinp vinn sump sumn otap otan outp outn vcmi trk trkb trke trkeb hld hldb hlde hldeb vdd vss

* INPUT SWITCHES
xinputp vinp bottomp trk trkb vdd vss bootstrap_switch wsw=30u ngsw=6 wboost=26u whelp=4u   ; 41 ohm at 0.85 V, ss_cold
xinputn vinn bottomn trk trkb vdd vss bootstrap_switch wsw=30u ngsw=6 wboost=26u whelp=4u

* SAMPLING CAPACITORS
* The MIM top plate (PLUS) faces the summing node, so the bottom plate with its substrate load is on the driven side.
xsamplep topp bottomp cap_cmim w=11.11u l=11.11u m=16   ; 3.0 pF in 16 units of the array, kT/C
xsamplen topn bottomn cap_cmim w=11.11u l=11.11u m=16

* TOP-PLATE SWITCHES
xtopp topp trkeb vcmi vdd sg13_lv_pmos w=40u l=0.13u ng=8   ; track lag with the 200 ohm source
xtopn topn trkeb vcmi vdd sg13_lv_pmos w=40u l=0.13u ng=8

* SUMMING-NODE SWITCHES
xsump topp hldb sump vdd sg13_lv_pmos w=48u l=0.13u ng=8   ; 170 ohm at 0.80 V, ss_cold
xsumn topn hldb sumn vdd sg13_lv_pmos w=48u l=0.13u ng=8

* FLIP-AROUND SWITCHES
xflipp otap bottomp hld hldb vdd vss bootstrap_switch wsw=16u ngsw=4 wboost=20u whelp=2u   ; loop 245 ohm with summing switch, ss_cold
xflipn otan bottomn hld hldb vdd vss bootstrap_switch wsw=16u ngsw=4 wboost=20u whelp=2u

* OUTPUT SWITCHES
xoutputp otap outp hlde hldeb vdd vss bootstrap_switch wsw=4u ngsw=2 wboost=12u whelp=1u   ; small for a constant charge
xoutputn otan outn hlde hldeb vdd vss bootstrap_switch wsw=4u ngsw=2 wboost=12u whelp=1u

* OUTPUT CAPACITORS
xholdp outp vss cap_cmim w=31.5u l=31.5u   ; 1.5 pF
xholdn outn vss cap_cmim w=31.5u l=31.5u

.ends channel
