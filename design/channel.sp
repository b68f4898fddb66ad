.subckt channel vinp vinn sump sumn otap otan outp outn vcmi trk trkb trke trkeb hld hldb hlde hldeb clampb vdd vss

.subckt inverter_delay in out vdd vss wn=1u wp=2u
xn out in vss vss sg13_lv_nmos w={wn} l=0.26u ng=1
xp out in vdd vdd sg13_lv_pmos w={wp} l=0.26u ng=1
.ends inverter_delay

* INPUT SWITCHES
xinputp vinp bottomp trk trkb vdd vss bootstrap_switch wsw=30u ngsw=6 wboost=26u whelp=4u   ; 41 ohm at 0.85 V, ss_cold
xinputn vinn bottomn trk trkb vdd vss bootstrap_switch wsw=30u ngsw=6 wboost=26u whelp=4u

* SAMPLING CAPACITORS
* The MIM top plate (PLUS) faces the summing node, so the bottom plate with its substrate load is on the driven side.
xsamplep topp bottomp cap_cmim w=11.11u l=11.11u m=16   ; 3.0 pF in units of the drawn array, kT/C
xsamplen topn bottomn cap_cmim w=11.11u l=11.11u m=16

* TOP-PLATE SWITCHES
* A boosted NMOS pair, because the part of its channel charge that stays on a top plate sets a
* channel offset. In channel_track, 2 nm more length in one side's switch moved the offset by
* 4 uV with this pair and by 75 uV with a PMOS of the same Ron.
xtop topp vcmi topn vcmi vcmi trke trkeb vdd vss boosted_pair wsw=13u ngsw=2 wboost=18u whelp=4u   ; 137 ohm at ss_cold, track lag with the 200 ohm source

* RESET CLAMPS
* Under reset the held channel has never sampled, so its top plates are clamped to vcmi. The summing
* nodes then sit at their hold common mode at release, and no charge is dumped into vcmi.
xclampp topp clampb vcmi vdd sg13_lv_pmos w=2u l=0.13u ng=1 ; 5 kohm, kept small for its junction
xclampn topn clampb vcmi vdd sg13_lv_pmos w=2u l=0.13u ng=1

* SUMMING-NODE SWITCHES
* NMOS with a boosted gate, because its channel charge for a given Ron is about a third of a PMOS's,
* and that charge is handed to the other channel through the summing nodes.
xsumming topp sump topn sumn vcmi hld hldb vdd vss boosted_pair wsw=9u ngsw=2 wboost=16u whelp=4u   ; 200 ohm at ss_cold

* FLIP-AROUND SWITCHES
* The flip-around switches follow the hold phase a little late. When they open, their boost
* capacitors take charge from the OTA outputs, which must not reach the summing nodes before
* the summing-node switches are off.
xflipdelay hld flip_enb vdd vss inverter_delay wn=1u wp=2u   ; about 0.15 ns at tt, long channel
xflipdrive flip_enb flip_en vdd vss inverter_delay wn=1u wp=2u
xflipp otap bottomp flip_en flip_enb vdd vss bootstrap_switch wsw=16u ngsw=4 wboost=20u whelp=2u   ; loop 275 ohm with summing switch, ss_cold
xflipn otan bottomn flip_en flip_enb vdd vss bootstrap_switch wsw=16u ngsw=4 wboost=20u whelp=2u

* OUTPUT SWITCHES
* The held value depends on how fast the boosted gate falls, so the discharge path is four times
* the cell's default. With the default a 5% change in one side's pull-down moved the channel
* offset by 0.2 mV.
xoutputp otap outp hlde hldeb vdd vss bootstrap_switch wsw=4u ngsw=2 wboost=12u whelp=1u discharge=4   ; small for a constant charge
xoutputn otan outn hlde hldeb vdd vss bootstrap_switch wsw=4u ngsw=2 wboost=12u whelp=1u discharge=4

* OUTPUT CAPACITORS
xholdp outp vss cap_cmim w=31.5u l=31.5u   ; 1.5 pF
xholdn outn vss cap_cmim w=31.5u l=31.5u

.ends channel
