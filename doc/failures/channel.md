# Channel and bootstrapped switch: design failures

## Cascode overstress when the switch opens

A first gate pull-down as wide as its cascode put 1.50 V across the cascode at ff_cold, in a scratch transient of the bootstrap cell at 0.91 V input. The pull-down grounded the cascode source before the bottom plate had fallen, while the gate still sat at vin + vdd. The pull-down is now a quarter of the cascode width, so the cascode source stays near vdd - Vt until the gate has come down, and bootstrap_stress reports 1.41 V at most at ff_cold.

## Bottom plate dips below ground when the switch closes

bootstrap_stress at ff_cold showed 1.62 V from gate to source on the release device at 0.35 V input. The pass device charged the main gate from the boost capacitor faster than the follow device could lift the floating bottom plate, which dipped to -0.29 V. An assist device (gate on en) as wide as the follow device removed the dip but lifted the bottom plate before the gate, which put 1.67 V on the recharge PMOS. The fix is a quarter-width assist device and a pass device of half the earlier width, which gives at most 1.42 V on any device at ff_cold.

## Narrow output switch overstresses its main device

Halving the output switch to 2 um cut the output pedestal from 0.96 mV to 0.58 mV at tt in channel_track, but bootstrap_stress at ff_cold then showed 1.48 V gate to source on the main device. Its out pin lags the input through the slower RC at the start of hold, while the gate is already boosted above the input. The output switch stays at 4 um and the pedestal is left above its budget for now.

## Tracking lag on the sine

channel_track at ss_cold gave a 9.2 mV hold error on the sine samples with a 20 um top-plate switch, against 1.0 mV on the DC levels. The error grows with the input slope, which points to the track time constant of the 200 ohm source, the input switch and the top-plate switch on 3 pF. Doubling the top-plate switch to 40 um brought it to 6.5 mV. Most of the rest is set by the 200 ohm source itself, so it is a delay common to both channels.

## Channel offset difference from switch charge on the summing nodes

The mismatch bench at tt gave up to 2.27 mV of offset difference between the channels over its 20 samples (sample 8), an fs/2 spur of -49 dBc. Splitting each held output into its value just before the output switch opens and the step at the opening showed 1.91 mV of sample 8 in the hold loop and 0.35 mV in the step. A probe of sample 1 (0.96 mV) showed how the loop part is handed over. The output switches of the held channel open on the sampling edge, their boost capacitors draw charge from the OTA outputs, and the OTA outputs dip by 30 mV differentially. The PMOS summing-node switches opened 0.35 ns later, with the summing nodes still 20 mV to 25 mV away from their settled difference. The next channel inherits that charge, and it also inherits part of the outgoing switches' own channel charge, whose spread comes from the kit's 2 nm length spread and does not shrink with width.

We removed the cause in four steps:

- The phases that open the hold loop now trail the sampling edge by 3.6 ns at tt (2.8 ns at ff_cold, 4.8 ns at ss_cold), so the closed loop takes up the output-switch kick first. With the PMOS switches kept, sample 1 fell from 0.96 mV to 0.52 mV.
- The summing-node switches are a pair of 9 um NMOS with one gate, boosted from vcmi, at 200 ohm at ss_cold (loop 275 ohm). Sample 1 fell to 0.15 mV.
- With that pair, the flip-around switches first opened on the same edge. Their boost capacitors then took charge from the OTA outputs while the slower boosted summing gate was still high, and the summing-node difference jumped by 22 mV. The flip-around switches now follow the hold phase through two long-channel inverters, about 0.15 ns at tt, and they are still open before the input switches close.
- The output switch was very sensitive to the fall rate of its own boosted gate. In channel_track, 5% more pull-down on one side moved the channel offset by 0.2 mV, and the pull-down is a 0.25 um device. Its discharge path is now four times wider, which moved the same 5% by 0.05 mV and the pedestal from about 1 mV to 0.1 mV. In channel_track, 2 nm more length in one top-plate switch moved the offset by 75 uV with the 40 um PMOS and by 4 uV with a boosted 13 um NMOS pair of the same Ron, so the top-plate switches were changed too.

The first attempt, with the first three steps, reached 0.52 mV in sample 4 and was stopped after eight samples. Its step at the output switch opening was 0.27 mV to 0.39 mV in most samples, which the last step addresses. With all four steps the 20 samples at tt give at most 0.21 mV (sample 15, fs/2 spur -69.5 dBc), sample 8 gives 0.14 mV, and the worst image spur is -78.2 dBc. The function bench at tt gives 1.37 mV of held-output error and a pedestal span of 0.43 mV.
