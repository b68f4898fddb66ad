# Phase generator failures

## Bottom-plate phase not advanced enough

In the first netlist the phi1 path had as many stages after the kill gate as the phi1e path, and phase_timing at tt gave an advance of only 0.11 ns against the 0.2 ns minimum. Three inverters with lengthened devices were added between the kill gate and the phase latch. At L = 0.4 um the advance reached 0.52 ns at ss_hot, so the length was brought down to 0.26 um, which gives 0.22 ns at ff_cold and 0.48 ns at ss_hot.

## Non-overlap gap too short at ff_cold

With the gap set by gate delays alone (two long-channel inverters in each feedback path), phase_timing gave 0.47 ns at ff_cold and 0.98 ns at ss_cold. Gate delays in sg13_lv spread by slightly more than two between those corners, which is the full width of the 0.5 ns to 1.0 ns window. Part of the gap now comes from an rppd and MIM delay, whose spread is about 1.5.

## Slow RC edge made the gap worse at ss_cold

The first RC delay sat between two minimum inverters with 16 kohm and 24 fF, and phase_timing gave a gap of 1.52 ns at ss_cold against 0.70 ns at ff_cold. The slow edge into a weak inverter, followed by the three-device PMOS stack of the latch NOR, spread more than plain gate delays. The RC is now driven from the phi1b and phi2b lines and read by a stronger inverter, the NOR PMOS stack was widened, and the feedback enters on the device next to the output.

## Operating point failed with three generators in one deck

The first phase_timing deck held three generators (50%, 40% and 60% duty). At ss_cold its operating point went to NaN after gmin and source stepping, and ngspice stopped with "Transient op failed, timestep too small". The deck now holds one generator and repeats the transient after changing the clock pulse and the reset release with alter. Note that a single generator still needs source stepping for its operating point at tt, ss_cold and ff_cold, so larger decks may need nodesets on the phase lines (phi1 high, phi2 low under reset).
