# Whole-circuit design failures

## No operating point for the whole circuit

The first function run at tt stopped with 'timestep too small' in the operating point. The summing nodes, the CMFB node, the boosted gates and the held outputs are defined only by capacitors, and the divider latches add more than one solution. Every whole-circuit bench now starts from a 100 ns supply ramp with `uic`, which is also the real power-up, and releases rst_n at 155 ns with the clock running.

## First sample after reset is invalid

The first function run at tt showed -117 mV of error on channel A's first sample after rst_n rose, and the output common mode 0.27 V high. While rst_n holds the divider, channel A's input switches have never had an off phase, so their boost capacitors are empty, and the CMFB banks are not refreshed. The common mode then needs about 900 ns of clocking to settle. The benches discard the first 18 samples (900 ns) after release. The control logic's ready output must cover this time, and is listed as pending with the logic.

## Memory of the other channel through the summing nodes

The function bench at tt showed each held value off by 0.9% of the other channel's previous value (4 mV at the ends of the swing). During the non-overlap gap the OTA runs open loop, and its summing nodes move by about 10 mV through the input pair's gate-drain capacitance. That charge, on the large input-pair gates, is shared into the next channel's top plates. Reducing the input pair from 200 um by 0.5 um to 100 um by 0.25 um per side halved the memory to about 0.45%, and the function error fell from 4.1 mV to 2.0 mV. The memory is the same for both channels, so it is a linear, time-invariant term that makes no spur in the sfdr bench (image below -100 dBc at tt).

## Mismatch bench read the memory as channel mismatch

The first mismatch run gave a 0.73% gain difference and 80 ps of skew with no device mismatch at all. Its levels alternated so that each channel's DC samples followed different values on the other channel. The stimulus now gives each level and the ramp to both channels in turn, and only samples whose predecessor had the same level (or was also on the ramp) are used.

## Operating-point ties swamped by leakage

In the stability bench at tt, 100 Mohm ties left the boosted gates 64 mV and the top plates 16 mV away from their transient voltages (gate leakage of the boosted switches, junction leakage of the summing-node switches). The ties are now 10 Mohm resistor pairs on the hold loops and 1 Mohm on the boosted gates, which brings the largest difference to about 1.3 mV. Both are far above the capacitors' impedance at the 100 kHz start of the loop-gain sweep.

## Power printed from a deck parameter

The first sfdr run at tt lost its power figure because `{vdd}` is not expanded inside `.control`. The deck now averages the product of the supply's current and voltage.

## Common mode lost under a long reset

With rst_n held until 1.0 us, the start-up bench at tt read 11.9 mV of output common-mode error at 1.5 us (limit 10 mV), against 0.14 mV for a release at 195 ns. The divider holds phi1 under reset, so one CMFB bank was never refreshed. We first gave the CMFB its own phase lines from the phase generator, equal to phi1 and phi2 in operation and swapping on every clk edge under reset. That held the OTA output at its common mode under reset, but the error rose to 15.4 mV. The waveforms showed why. Channel A's output capacitors were still at 0 V from power-up, because A's output switch never closes under reset, and A's first hold dumped them onto the OTA output. We then closed both output switches under reset (12.8 mV). What remained was the first hold after release. Channel B holds from power-up without ever having sampled, so the summing nodes sit near 0.6 V instead of 0.96 V, and at release B's top plates dump that difference into vcmi, which pulled vocm down by 70 mV. The CMFB then recovered with the refresh time constant of about 170 ns. Refresh banks of 200 fF (refresh ratio 0.5, from 0.29) brought the late release to 4.7 mV at tt, but ss_cold still read 11.9 mV. Small PMOS clamps from each top plate to vcmi, on only under reset, remove the cause: the held channel's top plates and so the summing nodes start at their hold common mode. The late release then read 0.01 mV at tt and 4.1 mV at ss_cold.

## Output switch enables in the wrong order

The separate output switch enables first came from a NAND and an inverter, so the active-high enable led. The held output common mode at tt moved from 0.606 V to 0.581 V. At turn-on the bootstrap's assist device (gate on the enable) and its bottom-plate pull-down (gate on the inverted enable) conducted together for a gate delay and bled the OTA output to ground at every hold start. The inverted enable now comes from a NOR of the advanced phase and reset, one stage ahead of the enable, as phi2eb leads phi2e.

## Reference ladder loaded by the boosted pairs

After the channels got boosted NMOS top-plate and summing-node pairs, the start-up bench at tt settled with vocm at 0.548 V and the output common mode at 0.539 V, against 0.600 V before. The pairs lift their boost capacitors from vcmi, so every phase draws about 16 uA on average from the ladder, whose Thevenin resistance at vcmi was 4.8 kohm. That pulled vcmi down by about 77 mV and vocm by 52 mV, and left the OTA output stack with less headroom at the low peak. The ladder now runs at 400 uA (ten 300 ohm units), which leaves a drop of a few millivolts and settles in under 3 ns.

## Extracted core too slow for CI

With the drawn core listed by its layout, the function bench at tt ran 3.5 to 4 times as long as on the schematic, and the whole sign-off run would have taken about 140 minutes against CI's 120. Magic extracts every finger of a multi-finger PCell as its own device, so the core had 718 MOS instances where the schematic has about 150. layout/merge_parallel.py merges devices whose nets and every parameter are equal into one instance with m, which ngspice evaluates once. The merged netlist gave the same function error at tt as the finger-by-finger one (1.6339 mV against 1.6337 mV) in half the time, and the benches now simulate it through the cell's extracted key.

## Strobe check tripped by output feedthrough

The first function run with the control gates at ss_hot missed strobe_check on 2 of 16 strobes. Every strobe came from its own channel, 25.9 ns after that channel's hold fell, but channel A's output had moved by up to 0.65 mV between the read point 5 ns after the switch opens and the strobe, against a drift limit of 0.5 mV. A fit over the 8 strobes of channel A gives a move of 0.47e-3 (tt) and 0.76e-3 (ss_hot) of the OTA's next step, with a residual of 2 uV, so the open output switch couples the OTA output's move to the other channel's value. Channel A sees it most in this deck because its neighbours in the staircase sit at the opposite end of the swing, while channel B's steps are only 60 mV. The circuit was not changed. The check's job is to prove that a strobe reads its own channel's held sample, which another channel or a track phase would miss by tens of millivolts, so its drift limit is now 5 mV, and the function error is taken at the strobe from every strobe that passes, so the feedthrough counts as error there (2.69 mV at ss_hot against 5 mV). The sfdr and mismatch benches still read 5 ns after the switch opens and do not see it.
