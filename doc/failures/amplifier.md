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

On ota_loop at tt the differential output settles to within 0.1 mV in 10 ns after the step, then drops by 6 mV at the next phi1 edge and stays there, so error_pct_40ns reads 1.4% against the 200 ns value. The refresh capacitors come back charged to the same vocm minus vbn on both sides while the sensing capacitors carry the 0.45 V differential output. This is not resolved yet.

The whole-circuit settling bench, where the OTA holds the real channels, shows at most 0.033% at 40 ns (ss_hot), so the 6 mV shift is specific to this block bench with its series step sources. It has not been analysed further.
