.subckt channel vinp vinn sump sumn otap otan outp outn vcmi trk trkb trke trkeb hld hldb hlde hldeb clampb vdd vss

* INPUT SWITCHES
xinputp vinp bottomp trk trkb vdd vss bootstrap_switch wsw=30u ngsw=6 wboost=26u whelp=4u   ; 41 ohm at 0.85 V, ss_cold
xinputn vinn bottomn trk trkb vdd vss bootstrap_switch wsw=30u ngsw=6 wboost=26u whelp=4u

* SAMPLING CAPACITORS
* The MIM top plate (PLUS) faces the summing node, so the bottom plate with its substrate load is on the driven side.
xsamplep topp bottomp cap_cmim w=44.6u l=44.6u   ; 3.0 pF, kT/C
xsamplen topn bottomn cap_cmim w=44.6u l=44.6u

* TOP-PLATE SWITCHES
xtopp topp trkeb vcmi vdd sg13_lv_pmos w=40u l=0.13u ng=8   ; track lag with the 200 ohm source
xtopn topn trkeb vcmi vdd sg13_lv_pmos w=40u l=0.13u ng=8

* RESET CLAMPS
* Under reset the held channel has never sampled, so its top plates are clamped to vcmi. The summing
* nodes then sit at their hold common mode at release, and no charge is dumped into vcmi.
xclampp topp clampb vcmi vdd sg13_lv_pmos w=2u l=0.13u ng=1 ; 5 kohm, kept small for its junction
xclampn topn clampb vcmi vdd sg13_lv_pmos w=2u l=0.13u ng=1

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

* WIRE ESTIMATES
cwire_topp topp vss 20f
cwire_topn topn vss 20f
cwire_bottomp bottomp vss 30f   ; includes the MIM bottom plate to substrate
cwire_bottomn bottomn vss 30f
cwire_outp outp vss 10f
cwire_outn outn vss 10f
cwire_trk trk vss 20f
cwire_trkb trkb vss 20f
cwire_trke trke vss 20f
cwire_trkeb trkeb vss 20f
cwire_hld hld vss 20f
cwire_hldb hldb vss 20f
cwire_hlde hlde vss 20f
cwire_hldeb hldeb vss 20f
.ends channel
