# Phase generator failures

## Bottom-plate phase not advanced enough

In the first netlist the phi1 path had as many stages after the kill gate as the phi1e path, and phase_timing at tt gave an advance of only 0.11 ns against the 0.2 ns minimum. Three inverters with lengthened devices were added between the kill gate and the phase latch. At L = 0.4 um the advance reached 0.52 ns at ss_hot, so the length was brought down to 0.26 um, which gives 0.22 ns at ff_cold and 0.48 ns at ss_hot.

## Non-overlap gap too short at ff_cold

With the gap set by gate delays alone (two long-channel inverters in each feedback path), phase_timing gave 0.47 ns at ff_cold and 0.98 ns at ss_cold. Gate delays in sg13_lv spread by slightly more than two between those corners, which is the full width of the 0.5 ns to 1.0 ns window. Part of the gap now comes from an rppd and MIM delay, whose spread is about 1.5.

## Slow RC edge made the gap worse at ss_cold

The first RC delay sat between two minimum inverters with 16 kohm and 24 fF, and phase_timing gave a gap of 1.52 ns at ss_cold against 0.70 ns at ff_cold. The slow edge into a weak inverter, followed by the three-device PMOS stack of the latch NOR, spread more than plain gate delays. The RC is now driven from the phi1b and phi2b lines and read by a stronger inverter, the NOR PMOS stack was widened, and the feedback enters on the device next to the output.

## Operating point failed with three generators in one deck

The first phase_timing deck held three generators (50%, 40% and 60% duty). At ss_cold its operating point went to NaN after gmin and source stepping, and ngspice stopped with "Transient op failed, timestep too small". The deck now holds one generator and repeats the transient after changing the clock pulse and the reset release with alter. Note that a single generator still needs source stepping for its operating point at tt, ss_cold and ff_cold, so larger decks may need nodesets on the phase lines (phi1 high, phi2 low under reset).

## Gap on the active-low lines over the window at ss_cold

Once phase_timing read the gap on phi1b and phi2b as well (from one line rising to the other falling), the first netlist gave 0.509 ns at ff_cold and 1.091 ns at ss_cold, so the active-low lines broke the 1.0 ns limit. With the rppd shorted, the gate delays alone gave 0.27 ns and 0.68 ns (a factor of 2.5), and the rppd and MIM delay added 0.24 ns and 0.41 ns (a factor of 1.7, more than the 1.5 of the resistor and capacitor corners, because the inverter that reads the slow edge slows down too). No sizing of that pair fits a window whose ends differ by a factor of two. An inverter with its threshold moved towards vdd to read the edge made the spread worse (factor 2.1), because its weak NMOS then drove the latch.

The delay now starts at the predriver node (main_1n, main_2n) instead of the phi1b and phi2b lines, which removes two driver stages from the gap, and its capacitor is an NMOS gate instead of a MIM. The gate takes little charge below its threshold, which is highest at the slow corners, so the delay spreads by a factor of about 1.4 between ss_cold and ff_cold. With 12 kohm and a 2 um by 1.6 um gate the gap over all four lines is 0.537 ns to 0.559 ns at ff_cold and 0.889 ns to 0.939 ns at ss_cold, and it stays inside the window at every crossed corner. The operating point at ss_cold needs source stepping, as before.
