# Channel and bootstrapped switch: design failures

## Cascode overstress when the switch opens

A first gate pull-down as wide as its cascode put 1.50 V across the cascode at ff_cold, in a scratch transient of the bootstrap cell at 0.91 V input. The pull-down grounded the cascode source before the bottom plate had fallen, while the gate still sat at vin + vdd. The pull-down is now a quarter of the cascode width, so the cascode source stays near vdd - Vt until the gate has come down, and bootstrap_stress reports 1.41 V at most at ff_cold.

## Bottom plate dips below ground when the switch closes

bootstrap_stress at ff_cold showed 1.62 V from gate to source on the release device at 0.35 V input. The pass device charged the main gate from the boost capacitor faster than the follow device could lift the floating bottom plate, which dipped to -0.29 V. An assist device (gate on en) as wide as the follow device removed the dip but lifted the bottom plate before the gate, which put 1.67 V on the recharge PMOS. The fix is a quarter-width assist device and a pass device of half the earlier width, which gives at most 1.42 V on any device at ff_cold.

## Narrow output switch overstresses its main device

Halving the output switch to 2 um cut the output pedestal from 0.96 mV to 0.58 mV at tt in channel_track, but bootstrap_stress at ff_cold then showed 1.48 V gate to source on the main device. Its out pin lags the input through the slower RC at the start of hold, while the gate is already boosted above the input. The output switch stays at 4 um and the pedestal is left above its budget for now.

## Tracking lag on the sine

channel_track at ss_cold gave a 9.2 mV hold error on the sine samples with a 20 um top-plate switch, against 1.0 mV on the DC levels. The error grows with the input slope, which points to the track time constant of the 200 ohm source, the input switch and the top-plate switch on 3 pF. Doubling the top-plate switch to 40 um brought it to 6.5 mV. Most of the rest is set by the 200 ohm source itself, so it is a delay common to both channels.
