# Amplifier design failures

## Folded cascode gain far below 70 dB

The first sizing (L = 0.3 um to 0.5 um everywhere) gave 51 dB mid-scale on ota_gain at tt. The sg13_lv NMOS has an intrinsic gain (gm/gds) of only 18 to 28 at gm/Id near 20 and Vds of 0.2 V, even at L = 2 um, so each cascoded side reaches a gm Rout of a few hundred. Longer sinks, NMOS cascodes and input devices raised A0 to 55 dB mid-scale and 53 dB at the peaks (tt), which is still short of 70 dB and 60 dB. We expect the target to need gain boosting of both cascodes.

## PMOS cascode in triode from the bias diode

On ota_gain at tt the first bias gave vbpc = 0.10 V, because the 1 um by 3 um PMOS diode needed 1.1 V of Vsg at 10 uA. The PMOS cascodes sat in triode and the gain collapsed to 20 dB. The diodes were resized by a sweep (PMOS 3 um by 1 um, NMOS 1.8 um by 1 um), which leaves every output-stack device at least 45 mV beyond 2 Id/gm at the 0.225 V peaks at ss_cold.

## Mirror error from short current sources

With L = 0.5 um sinks and tail, the tail drew 550 uA instead of 420 uA on ota_gain at tt, because its Vds was 0.3 V above the replica's. The current sources were moved to L = 1 um, which keeps the OTA at 0.92 mA. Note that a larger tail (44 units) lowered the slew current at tt from 189 uA to 169 uA, since the PMOS sources no longer carry the whole tail current, so the tail stays at 42 units.

## Loop-bench ties swamped by gate leakage

On ota_loop at tt, 1 Tohm ties left the summing nodes 0.35 V away from their transient values, because the input pair's gate leakage is about 16 pA. Ties to fixed voltages also left the OTA open loop at DC, so its outputs went to a rail. The bench now closes both loops at DC with 100 Mohm resistor pairs and sets the tie sources from the transient, which brings op_mismatch_mv to 2 mV. The loop gains are read from 100 kHz up.

## Differential kick from the CMFB refresh

On ota_loop at tt the differential output settled to within 0.1 mV in 10 ns after the step, then seemed to drop by 6 mV at the next phi1 edge, so error_pct_40ns read 1.4% against the 200 ns value. A waveform of the same bench shows that every phase edge swaps the CMFB banks and leaves a differential glitch of about 7 mV that is gone within 5 ns, and that the bench took its final value 1 ns after a phi1 edge, inside such a glitch. The circuit was not at fault. The bench now reads its final value at 1.195 us, 3 ns before the next edge, and looks for the settling time constant only before the first edge after the step. error_pct_40ns fell to 0.0007% at tt and 0.0025% at ss_hot.

## Slow settling tail from the PMOS bias lines

The settling bench at ss_hot read 0.043% at 15 ns, 0.030% at 40 ns and 0.0086% at 100 ns, with a tail that decayed with a time constant near 50 ns. At every hold start the OTA slews and the folding node that takes the whole tail current drops by about 230 mV. This kicks vbpc by about 48 mV and vbp by about 10 mV through the gate capacitance of the cascodes and sources, and both recovered through 10 uA diode branches. An AC impedance run with the OTA as load gave recovery constants of 35 ns on vbp and 20 ns on vbpc at ss_hot. While the lines recover, the output common mode and the OTA's gain at full swing drift.

We raised the vbp branch to 70 uA and the vbpc branch to 40 uA with the diodes and replicas scaled to keep their densities. That alone brought ss_hot to 0.0055% at 40 ns, but ss_cold rose to 0.0104%, with a hump that peaked near 30 ns. A probe run showed vbn, vbnc and vcmfb still moving at 30 ns, and vbn (21 ns recovery, now loaded by the larger pull-downs) pulling the PMOS lines through their pull-down mirrors.

The pull-downs and the start branch now mirror a quiet reference node (vref) that only the iref diode drives. vbn drives only the tail and gets its own cascoded diode at 60 uA, fed by a PMOS mirror of vref, and the vbnc diode runs at 40 uA. Every bias line now recovers in 10 ns or less at the four corners (the same AC run gives vbp 5.5 ns to 9.7 ns, vbpc 5.3 ns to 6.6 ns, vbn 2.5 ns to 3.7 ns and vbnc 2.2 ns to 7.1 ns). The settling error at 40 ns is now between 0.0042% (ff_cold) and 0.0075% (ss_hot), and what is left is a hump near 25 ns that decays with about 10 ns.

Two faults came up on the way:

- A PMOS mirror from the uncascoded start branch gave 50% too much current, because that branch runs at 0.7 V of Vds. The vbn mirror therefore takes its current from a cascoded copy of the reference.
- With a 14 um by 2 um PMOS diode in that mirror, its drain sat so low at ss_cold that the reference copy was in triode and the operating point did not converge. A 28 um by 1 um diode keeps it saturated, and the vbn diode is 6.2 units wide to take up the mirror's 2% to 4% of excess current. vbn stays within 1.1 mV of vref at the four corners.

## Output stack in triode at the hot corners

ota_gain at ss_hot gave -25 mV of output-stack margin at the 0.225 V peaks and A0 of 40 dB there. The crossed corners at 1.08 V and 85 C were as bad (-20 mV to -28 mV). The PMOS sources needed 2 Id/gm of 0.148 V and the PMOS cascodes 0.14 V, against 0.315 V for the pair, and the bias gave the sources and the sinks more Vds than they needed.

The sources were widened from 600 um to 900 um and the cascodes from 400 um to 600 um, which lowers their 2 Id/gm by about 15 mV each. The vbpc diode (20 um by 1 um) and the vbnc diode (four 3 um by 1 um fingers) then split each stack's headroom between its two devices at ss_hot. The worst margin over the thirteen locked and crossed corners is now 29.5 mV (fs_hot), and A0 at the peaks at ss_hot rose from 40.0 dB to 47.3 dB. SFDR at ss_hot rose from 68.6 dB to 82.4 dB. The wider PMOS devices add capacitance at the folding nodes, so the hold-loop phase margin at ff_cold fell from 73.6 to 65.5 degrees (worse of mid-scale and the +0.45 V peak), which leaves less room for the extracted core than before.

## Second DC solution in the gain bench

After the bias change ota_gain stopped at tt and ff_cold, because its DC sweep never reached 0.45 V differential. The bench's common-mode servo had gone to -11 V, where the sink models leak about 150 uA through the gate, and both outputs sat near 0 V. The servo is now clamped to the rails. The bench also printed a margin of 1000 mV when the peaks were not found, and it now stops with an error instead.

## Slew current lost to the tail's output conductance

The slew copy in ota_gain gives 148 uA at tt and 96 uA at ff_cold, against 202 uA and 169 uA before the bias change and 190 uA in the plan. The tail is mirrored at about 0.2 V of Vds but runs at 0.5 V to 0.7 V in hold at 1.2 V and 1.32 V, where it carries 570 uA to 640 uA instead of 420 uA. The sg13_lv NMOS gains 24% to 35% of current over that Vds change even at L = 3 um, so a longer tail does not help. Once the tail carries more than one PMOS source, the conducting input device starves its folding node and the other input device takes part of the tail, which is what the slew copy sees. The bias change raised the tail by a few percent and the sources now carry about 5% less at high Vsd, which took the rest. The same excess makes the folding branches carry less than the sinks at vbn, so the output common mode in ota_loop sits below vocm by 20 mV at tt, 12 mV at ss_hot, 7 mV at ss_cold and 30 mV at ff_cold. The earlier bias gave 9 mV at tt and 15 mV at ff_cold on the same bench. The settling and SFDR rows are met at every corner with this offset included. It is not resolved. A PMOS source current that follows the tail's real current, or a few percent more source current, would bring the common mode back.
