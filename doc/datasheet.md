# severn-hold datasheet

severn-hold is a two-channel time-interleaved sample-and-hold for a 20 MS/s image-sensor column ADC, on IHP SG13G2 sg13_lv devices at 1.2 V. One folded-cascode OTA holds each channel in turn in flip-around mode, so its offset is common to both channels. Inputs are sampled on the bottom plates of MIM capacitors through bootstrapped switches, and the top-plate and summing-node switches are boosted NMOS pairs.

A synthesised control block synchronises the reset, raises ready once the outputs are valid and strobes each sub-ADC half a period after that channel's hold ends. A real-number SystemVerilog model, fed by short block runs of the transistors, gives the 4096-sample SNDR.

The core (OTA, CMFB and both channels) is drawn by layout/core.py and passes DRC and LVS. Its extracted netlist, with wiring capacitance, is what every whole-circuit bench and every block run of the model simulates. Bias, reference, phase generator and the control gates are not drawn and are simulated as schematics with estimated wire loads.

Every figure below names its run. The circuit of the drawn core, bias, reference and phase generator is the same in all of them. Since commit 5f0bd8b the sfdr, mismatch and settling decks read from the sixth sample after the divider release instead of the 18th, the stability and noise decks read their ties at 545 ns, and every whole-circuit deck runs trapezoidal integration at reltol 3e-4; the figures moved by at most 0.09 dB, 5 uV and 0.011 mV (failure notes on simulation cost and accuracy). Since commit c9c5d69 the whole-circuit decks release the divider at 145.2 ns instead of 155 ns (in the same clk low phase, where the synchroniser releases it), and the function deck runs with the control gates; the CI run of commit 0f49ae3 gave the same sfdr, settling, noise, stability and mismatch figures as the runs of commit c9c5d69 to the digits shown.

| Run | Figures | Netlist |
|---|---|---|
| CI run of commit 5f0bd8b on a clean clone with an empty HOME, 2026-12-21 (green; SIGNOFF PASS on signoff/sample_hold.toml and signoff/core.toml) | every row of both configurations, the model, agreement, logic and flow, the spectra, settling and agreement plots | extracted core; bias, reference, phase generator and control gates schematic |
| CI run of commit 0f49ae3 on a clean clone with an empty HOME, 2026-12-20 (green; SIGNOFF PASS on both) | the layout's area and wiring, with the 18-sample pre-roll and gear integration | extracted core; the rest schematic |
| `signoff sim` of the function bench at tt, commit de219be | timing of hold, strobe and ready against clk | extracted core, control gates |
| `make release` at ss_cold, commit de219be | first valid sample after release | extracted core |
| `signoff sim` of commit c9c5d69 | mismatch at tt, 20 samples, with the mean and sigma of each figure | extracted core |
| `make sfdr-sample SAMPLE=20`, `make fullscale`, `make mismatch-corners`, commit c9c5d69 | SFDR with mismatch at tt, full-scale SFDR, mismatch at the other corners | extracted core |
| `make crossed`, `make blocks` (CI run of commit 1975554) | crossed corners and block figures | schematic with estimated wire loads |
| `signoff sim` of commit c0f995f at tt | noise split by block | schematic |

## Operating conditions

| Parameter | Value |
|---|---|
| Supply | 1.08 V to 1.32 V, 1.2 V nominal |
| Temperature | -20 C to 85 C |
| Clock | 20 MHz; each rising edge is one sampling instant, alternately channel A and channel B |
| Input | 1.0 Vpp differential full scale, common mode 0.60 V, from a source of 200 ohm per side |
| Reference current | 10 uA sourced into iref |
| Load | 0.5 pF per side on each channel output (sub-ADC) |

## Ports

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.2 V nominal |
| vinp, vinn | input | differential input |
| clk | input | 20 MHz sample clock |
| rst_n | input | asynchronous, active low; synchronised to falling clk edges, it holds the divider so that channel A samples on the first rising clk edge after the synchronised release |
| iref | input | 10 uA reference current; the pin sits at an NMOS diode voltage (about 0.25 V) |
| outap, outan, outbp, outbn | output | held outputs of channel A and B, common mode near vdd/2, each side with 1.5 pF of the IP's own MIM |
| hold_a, hold_b | output | high while that channel is held; its sub-ADC keeps the value present when hold falls |
| ready | output | high from ten clk periods after the synchronised release; low while rst_n is low |
| strobe_a, strobe_b | output | high for half a clk period, from the first falling clk edge after that channel's hold ends to the next rising edge; low until ready |

## Timing

At a rising clk edge where channel A samples, phi1e falls about 0.2 ns after the edge and opens A's top-plate pair (the sampling instant). Channel B's output switch opens on the same edge while B's loop is still closed, and hold_b falls. The loop-opening phase phi1 falls 2.8 ns (ff_cold) to 4.8 ns (ss_cold) later, which gives the closed loop time to absorb the output switch's kick. phi2 rises after a non-overlap gap of 0.5 ns to 1.0 ns and closes A's loop. Each channel therefore holds for about 45 ns of each 100 ns. A channel output stays constant for the whole of its next track phase, and its strobe rises half a period after its hold ends, in the middle of that constant stretch.

| Event, from the rising clk edge where channel A samples | tt |
|---|---|
| hold_b falls, outb keeps B's sample | 0.30 ns |
| hold_a rises | 4.64 ns |
| strobe_b rises (first falling clk edge after hold_b fell) | 25.89 ns |
| strobe_b falls, hold_a falls (next rising edge) | 50.30 ns |
| strobe_a rises | 75.89 ns |

These are the crossings at vdd/2 in the function bench at tt with 10 fF on each strobe and on ready (`signoff sim`, extracted core, control gates, commit de219be). The sub-ADC of channel A samples outa on the rising edge of strobe_a.

## Reset and start-up

rst_n is synchronised by two flops on falling clk edges. The divider is released 0.46 ns after the second falling clk edge after rst_n rises, and channel A samples on the next rising edge. While rst_n is low the divider holds channel A in track and channel B in hold. Both output switches are closed, the CMFB banks swap on every clk edge, and small clamps hold the top plates at vcmi, so the output common mode is kept at its operating point under reset. rst_n can be released at any time after the supply has settled, with clk running.

ready rises ten clk periods (500 ns) after the divider release and falls as soon as rst_n falls. The first strobe after ready is strobe_a, and it reads the ninth sample after release. Samples before ready are not valid. The first sample after release can be hundreds of millivolts off: at ss_cold its error differs by 431 mV after an early release and by 465 mV after a late one from the error of the same input level 16 samples later. Channel A's input switches have no off phase under reset, so their boost capacitors are not recharged before the first sample; this was not traced further. At ss_cold, the corner with the slowest start-up, every sample from the second after an early release (45 ns after a 100 ns supply ramp) and from the third after a release at 995 ns is within 0.5 mV of that error (`make release`, extracted core, commit de219be). ready therefore leaves six samples of margin. The start-up bench releases the divider at 195 ns and at 995 ns after the start of the supply ramp and reports the worse common-mode error. It prints no figure unless the divider reset is still low 5 ns before the late release.

## Performance

Every binding row at the four locked corners (tt: 1.2 V, 27 C; ss_hot: 1.08 V, 85 C; ss_cold: 1.08 V, -20 C; ff_cold: 1.32 V, -20 C), all on the extracted core, from the CI run of commit 5f0bd8b. signoff's table labels these rows "met on the schematic", while the netlist of each run (cells.spice) holds the core as extracted by the project; bias, reference, phase generator and control gates are schematics.

| Figure | Limit | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| SFDR, 0.9 Vpp at 4.84375 MHz (dB) | at least 64 | 76.63 | 66.92 | 69.42 | 77.79 |
| Power at 20 MS/s (mW) | at most 3.6 at tt | 1.987 | 1.676 | 1.676 | 2.348 |
| Settling error 40 ns into hold (%) | at most 0.05 | 0.01289 | 0.01493 | 0.01086 | 0.01150 |
| Strobed output against sampled input, 16 strobes after ready (mV) | at most 5 | 1.693 | 2.695 | 1.934 | 1.340 |
| Strobes that miss their own channel's held sample (own row) | 0 | 0 | 0 | 0 | 0 |
| Output pedestal across the swing (mV) |  | 0.891 | 0.659 | 0.516 | 1.030 |
| OTA phase margin in hold, worse of two levels (deg) | at least 60 | 76.19 | 77.87 | 77.92 | 69.87 |
| Two-pole margin from a 4 mV step's overshoot, worse level (deg) | printed only | 75.25 | 74.59 | 74.96 | 74.49 |
| CMFB loop margin, worse of two levels (deg) | at least 55 | 99.94 | 97.05 | 91.30 | 101.8 |
| Output common mode at 1.5 us, worse of two releases (mV) | at most 10 | 0.381 | 0.747 | 2.967 | 0.244 |
| Output noise, sampling plus hold, .noise estimate (uV rms) | at most 200 at ss_hot | not judged | 131.8 | not judged | not judged |
| Non-overlap gap, shortest of four lines (ns) | at least 0.5 (own row) | 0.6536 | 0.8489 | 0.8889 | 0.5368 |
| Non-overlap gap, longest of four lines (ns) | at most 1.0 (own row) | 0.6853 | 0.8986 | 0.9391 | 0.5592 |

The power row is the supply power of sample_hold_analog in the sfdr bench, so the 33 control gates are not in it. The function bench runs them and prints an estimate of their supply power, averaged from 700 ns to 1400 ns (seven pairs of clk periods from ready on). ngspice gives no current at a port inside a subcircuit, so the estimate sums the DC source currents of the gates' PMOS devices on vdd and leaves out their charge currents. It read 16.3 uW at tt in the CI run of commit 5f0bd8b, and 13.55 uW in a run of the same deck with gear integration, so it depends on where the time points fall on the switching edges. On the gates alone, with clk, rst_n and hold signals of the same timing and a 0 V source in their vdd pin, the same sum read 13.44 uW against 11.10 uW through the pin. The gates therefore draw about 11 uW to 16 uW, less than 1% of the power row at tt.

The function rows are now read where the sub-ADC samples, at the rising edge of each strobe, 25.9 ns after the channel's hold ends. Between 5 ns after the output switch opens (where the sfdr and mismatch benches read) and the strobe, the open switch couples 0.47e-3 (tt) to 0.76e-3 (ss_hot) of the OTA's next step onto the held output (a fit over channel A's strobes in the function bench), which the function figures include and the sfdr figures do not.

The stability bench also steps the held loop by 4 mV at the loop break and reads the OTA output's overshoot, at most 0.07% (ff_cold). A two-pole loop with that overshoot has 74 deg to 75 deg of margin, within 5.3 deg of the .ac double injection at every corner. The loop's excess phase near crossover acts like a delay rather than a second pole, so it barely overshoots even at 70 deg, and the step is a weak check of the .ac figure rather than a second measurement of it.

The noise is an estimate from .noise, because ngspice has no periodic noise analysis and its devices make no noise in a transient. The estimate adds the noise across the sampling capacitors in track to the noise at the sub-ADC load in hold, with the sensor's 200 ohm included. The extracted netlist renumbers devices, so the split by block comes from the noise bench at tt on the schematic with estimated wire loads (`signoff sim` of commit c0f995f):

| Contribution at tt | uV rms |
|---|---|
| Sampling (track) | 54.3 |
| Hold, all sources | 111.1 |
| OTA (input pair 20% of it) | 91.5 |
| Output switch | 48.9 |
| Flip-around and summing-node switches | 37.2 |
| CMFB | 9.0 |
| Everything else | 10.7 |

![Output spectrum at tt, sfdr bench, extracted core, CI run of commit 5f0bd8b (doc/plots/spectrum.py)](plots/spectrum_tt.png)

![Output spectrum at ss_hot, the worst corner, sfdr bench, extracted core, CI run of commit 5f0bd8b (doc/plots/spectrum.py)](plots/spectrum_ss_hot.png)

At every corner the largest spur of the extracted core is at fs/2, without any mismatch: -76.6 dBc at tt, -77.8 dBc at ff_cold, -69.4 dBc at ss_cold and -66.9 dBc at ss_hot (CI run of commit 5f0bd8b). It is an offset difference between the drawn channels of about 90 uV at tt and 285 uV at ss_hot, and it sets the SFDR at every corner; the third harmonic is at -90.1 dBc at tt and -79.6 dBc at ss_hot. On the schematic the same bench gave 81.2 dB at ss_hot and 94.0 dB at ss_cold. So SFDR meets its 64 dB row at every corner with 2.9 dB to spare at ss_hot. The 70 dB stretch row is judged at tt only, where it is met; ss_hot and ss_cold fall below 70 dB. The extracted capacitances point to the top-plate routing of the sampling array (see the layout failure notes); it is not repaired in this revision.

![Settling error against time at ss_hot, settling bench, extracted core, CI run of commit 5f0bd8b (doc/plots/settling.py)](plots/settling_ss_hot.png)

## Mismatch

The specification judges the image spur over 20 fixed-seed mismatch samples at tt, and the project's own nyquist_spur row judges the fs/2 spur of the channel offset difference over the same samples. `make mismatch-corners` runs the same bench with 20 samples at each other locked corner. All on the extracted core, commit c9c5d69 (tt: `signoff sim` of the mismatch bench; the other corners: `make mismatch-corners`). The sample that gives each worst figure is in brackets; A - B is the signed offset difference of the two channels.

| Corner | Image spur, worst (dBc) | fs/2 spur, worst (dBc) | Offset difference, worst (uV) | Mean of A - B (uV) | Sigma of A - B (uV) | Skew, largest (ps) | Gain mismatch, largest (%) | Samples with the fs/2 spur above -64 dBc |
|---|---|---|---|---|---|---|---|---|
| tt | -72.35 (7) | -66.94 (20) | 286 (20) | -122 | 110 | 15.7 (7) | 0.0069 (14) | 0 of 20 |
| ss_hot | -68.19 (7) | -62.57 (20) | 473 (20) | -337 | 96 | 25.3 (7) | -0.0179 (16) | 5 of 20 |
| ss_cold | -66.49 (7) | -64.43 (20) | 382 (20) | -279 | 75 | 30.4 (7) | -0.0275 (10) | 0 of 20 |
| ff_cold | -74.16 (7) | -65.55 (13) | 336 (13) | 52 | 135 | 11.7 (7) | 0.0202 (5) | 0 of 20 |

The CI run of commit 5f0bd8b, with the shorter pre-roll and trapezoidal integration, gave a worst image spur at tt of -72.25 dBc (sample 7) and an fs/2 spur of -66.95 dBc (sample 20). The image spur meets -60 dBc at every corner, worst -66.5 dBc at ss_cold. The fs/2 spur meets the project's -64 dBc at tt, where its row judges it, but not at ss_hot: 5 of the 20 samples there lie between -64 dBc and -62.6 dBc, so `make mismatch-corners` ends with that row missed. The mean of A - B is a systematic offset difference of the drawn core, -337 uV at ss_hot against a random part of about 100 uV (one sigma). Its cause is found: channel A's p-side top plate carries 18 fF more stray capacitance to vss than its n side, and channel B's only 5 fF more, because the array's column order gives each top plate a track of a different length (see the layout failure notes). In a scratch run at ss_hot with 12.8 fF added to A's n-side top plate in the extracted netlist, samples 1 and 2 gave A - B of +21 uV and +39 uV, against -315 uV and -299 uV without it. The drawn core is not yet repaired.

`make sfdr-sample SAMPLE=20` runs the sfdr bench at tt with mismatch samples 1 to 20, so that sample 20, the worst offset difference at tt, is among them (extracted core, commit c9c5d69). Its own row (sfdr_mismatch, at least 64 dB) is met by all 20:

| Sample at tt | SFDR (dB) | SNDR (dB) | fs/2 spur (dBc) | Image spur (dBc) |
|---|---|---|---|---|
| none | 76.71 | 75.88 | -76.71 | -84.51 |
| 20 (worst offset difference) | 67.36 | 66.97 | -67.36 | -77.95 |
| 14 | 67.77 | 67.02 | -67.77 | -75.14 |
| 7 (worst image spur) | 72.49 | 71.28 | -77.72 | -72.49 |
| best of 20 (19) | 87.25 | 84.47 | -87.25 | -91.56 |

The sfdr bench reads the fs/2 and image spurs from the spectrum. Where a spur sets the SFDR (the fs/2 spur of samples 20 and 14, the image spur of sample 7) it lies within 0.6 dB of the mismatch bench's estimate from gain, skew and offset; smaller spurs, below about -77 dBc, differ by up to 8 dB, which was not analysed. No sfdr run with mismatch was made at the other corners; at ss_hot the mismatch bench's fs/2 spur of -62.6 dBc would set the SFDR of that sample below 64 dB.

## Full scale and crossed corners

`make fullscale` runs the sfdr bench with a 1.0 Vpp input (0.5 V amplitude, the whole of the specified full scale) at ss_hot and ss_cold, on the extracted core (commit c9c5d69). No row judges it; the SFDR row of the specification is at 0.9 Vpp.

| Figure at 1.0 Vpp | ss_hot | ss_cold |
|---|---|---|
| SFDR (dB) | 67.80 | 70.40 |
| SNDR (dB) | 66.90 | 70.09 |
| fs/2 spur (dBc) | -67.80 | -70.40 |
| Third harmonic (dBc) | -75.22 | -87.56 |
| Fifth harmonic (dBc) | -85.68 | -92.28 |

At ss_hot the third harmonic grows by 5 dB from 0.9 Vpp to 1.0 Vpp (-80.2 dBc to -75.2 dBc), which points to the OTA's output stack nearing its headroom at the 0.25 V peaks; no run checked the margin at 1.0 Vpp. The fs/2 spur of the channel offset difference still sets the SFDR.

`make crossed` runs each block's shortest bench at the crossings that the specification's ranges allow: ss at 1.32 V and -20 C (ss_cold_hv), ff at 1.08 V and 85 C (ff_hot_lv), sf and fs at 1.08 V at both temperature ends, and the slow and fast corners with the opposite res, cap and hbt corners (ss_hot_xp, ss_cold_xp, ff_cold_xp). Figures are schematic, with estimated wire loads.

| Figure | ss_cold_hv | ff_hot_lv | sf_cold | sf_hot | fs_cold | fs_hot | ss_hot_xp | ss_cold_xp | ff_cold_xp |
|---|---|---|---|---|---|---|---|---|---|
| Input switch Ron at 0.85 V (ohm) | 24.1 | 37.7 | 39.7 | 42.3 | 35.5 | 38.5 | 43.8 | 43.8 | 22.3 |
| In-loop switch resistance, worst (ohm) | 211 | 241 | 273 | 278 | 236 | 245 | 286 | 319 | 171 |
| Largest Vgs, Vgd or Vds of a bootstrap device (V) | 1.47 | 1.19 | 1.28 | 1.23 | 1.24 | 1.22 | 1.26 | 1.28 | 1.43 |
| OTA A0 mid-scale (dB) | 58.2 | 53.2 | 54.5 | 52.1 | 54.9 | 52.6 | 51.7 | 54.1 | 59.4 |
| OTA A0 at 0.225 V per side (dB) | 57.2 | 48.2 | 52.6 | 47.7 | 52.9 | 47.7 | 47.3 | 52.3 | 58.3 |
| Output-stack margin at the peaks (mV) | 45.3 | 32.0 | 32.6 | 34.3 | 35.2 | 29.5 | 31.2 | 32.6 | 47.8 |
| OTA slew current per side (uA) | 135 | 147 | 199 | 177 | 189 | 161 | 186 | 205 | 96 |
| Hold-loop settling error at 40 ns (%) | 0.0007 | 0.0030 | 0.0010 | 0.0019 | 0.0009 | 0.0023 | 0.0013 | 0.0010 | 0.0004 |
| Hold-loop phase margin (deg) | 71.8 | 70.6 | 73.7 | 74.3 | 72.8 | 73.1 | 76.2 | 71.7 | 70.2 |
| CMFB loop margin (deg) | 80.8 | 77.7 | 77.7 | 78.4 | 77.7 | 78.6 | 79.3 | 75.3 | 81.4 |
| Reference settling constant (ns) | 2.82 | 1.98 | 2.38 | 2.42 | 2.38 | 2.42 | 2.37 | 1.96 | 2.82 |
| Non-overlap gap, shortest (ns) | 0.662 | 0.633 | 0.754 | 0.728 | 0.754 | 0.729 | 0.771 | 0.806 | 0.613 |
| Non-overlap gap, longest (ns) | 0.696 | 0.668 | 0.816 | 0.791 | 0.774 | 0.748 | 0.822 | 0.857 | 0.635 |
| Channel skew from the phase generator (ps) | 0.2 | 0.3 | 0.0 | 0.0 | 0.3 | 0.1 | 0.4 | 0.0 | 0.1 |

Every block keeps working at the crossings, and no specification row is judged on these benches. Three plan budgets are missed, and each is in signoff/pending: the largest bootstrap device voltage reaches 1.47 V at ss_cold_hv against 1.45 V, the in-loop switch resistance reaches 319 ohm at ss_cold_xp against 300 ohm, and the output-stack margin is 29.5 mV at fs_hot against 30 mV. Before the repairs of this revision, the output stack sat 20 mV to 28 mV in triode at the peaks at ff_hot_lv, sf_hot and fs_hot.

## Real-number model

model/sample_hold.sv models sample_hold_analog for the records that are too long for the transistors. Each channel samples at its own instant after the clk edge, through the lag of the source, top-plate and input-switch resistances over the sampling capacitor, with the switch's resistance curving over the swing. It holds that value through the hold loop's static transfer (a cubic in the sampled level) plus the channel's offset, settles from the OTA's previous output with a slew limit and one time constant over the hold time, and adds seeded Gaussian noise at the level of the .noise estimate.

The model bench takes every parameter from short block runs at the same corner and mismatch sample, on the extracted core, and then runs a coherent 4096-sample record at 0.9 Vpp (991 cycles). A run took 59 to 88 CPU seconds before the channel gains were fitted, and 93 to 114 CPU seconds in the CI run of commit 5f0bd8b, which is the source of the figures below. With the gain samples added, one run took 107 to 112 CPU seconds at tt and at ss_cold without mismatch, of which the channel deck took 83 to 84 (11,473 Newton iterations at tt) and the hold-loop deck 20 (2,751 iterations). Skipping the plain Newton attempt at each operating point (`noopiter`) and ten noise points a decade took the hold-loop deck to 16 CPU seconds (2,350 iterations at tt, 2,225 at ss_cold) and moved the noise totals by less than 0.2%. In the channel deck `noopiter` left 462 iterations to the operating point at tt, and the transient's 11,455 against 11,473 before, and it moved no fitted parameter by more than its numerical error. All times are from `signoff sim` and single ngspice runs on a loaded machine. The settling constant at tt comes from a step that rings, so it is not a single pole; with a 45 ns hold this does not move the model's record.

Each channel's gain error is fitted from its held output at 0.45 V against its held output at 0 V, relative to the hold loop's transfer at 0.45 V, and the model applies it to that channel. A gain sample is only taken where both channels' previous samples and the tracking input were at the same level, because a held output that follows a full-scale step of the OTA came out 0.4 mV lower at tt in the channel deck's 30 ns period. Half the gain difference appears as the image spur, so the 0.0275% gain mismatch at ss_cold in the mismatch table gives about -77 dBc. The model reads its parameters from a file that must name every parameter, and it stops on a missing or unknown name.

The hold-loop and channel decks place bias, reference and phase generator ahead of the core, in the order of sample_hold_analog, because ngspice draws the mismatch of each device in the order of the flattened instances. The hold loop's phase generator is unpowered, with its outputs open. Both decks start from the same tied state, and the bench stops when the OTA's input-referred offset at that operating point differs between them by more than 1 uV. The input switch sweep simulates a lone schematic switch, so its devices get draws of their own and do not follow the drawn core's mismatch sample.

| Parameter | Block run | tt, no mismatch |
|---|---|---|
| Input switch resistance at mid-scale, and its curvature over one side's swing | DC sweep of the input switch (its schematic, since the extracted core is one flat cell) | 27.1 ohm, 0.80 ohm/V2 |
| Top-plate switch resistance | same sweep | 85.0 ohm |
| Hold loop transfer, linear and cubic terms | DC transfer of the hold loop from a tied operating point | 0.99817, -4.49e-4 V^-2 |
| Settling constant and steepest slope | 0.45 V step of the channel deck | 0.49 ns, 0.25 V/ns |
| Channel offsets, A and B | 346 ns transient of phase generator and both channels | -143.1 uV, -47.4 uV |
| Sampling delay, A minus B | same transient, ramp samples | 3.3 ps |
| Channel gain errors, A and B | same transient, 0 V and 0.45 V levels | -0.0581%, -0.0537% |
| Noise, sampling plus hold | .noise estimate of the hold loop in track and in hold | 119.5 uV rms |

| Figure | Limit | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| Model SNDR, 4096 samples, worst of 20 mismatch samples (dB) | at least 56 | 64.88 | 61.29 (sample 14) | 63.16 | 63.93 |
| Third harmonic of the hold loop's static transfer at 0.9 Vpp, no mismatch (dBc, own row) | at most -64 at tt | -92.84 | not judged | not judged | not judged |

The model's noise is on in the model_sndr runs, so their SNDR is set by the .noise estimate together with the fs/2 spur of the offset difference. The agreement bench drives the model, with its noise off because ngspice transients are noiseless, and the transistors (extracted core) with the same 128-sample input at tt:

| Figure at tt | Model | Transistors |
|---|---|---|
| SFDR (dB) | 76.43 | 76.63 |
| fs/2 spur (dBc) | -76.43 | -76.63 |
| Image spur (dBc) | -85.21 | -84.27 |
| Third harmonic (dBc) | -92.86 | -90.12 |

The SFDRs differ by 0.20 dB against the specification's 3 dB (CI run of commit 5f0bd8b; 0.23 dB before the gains were fitted). Both are set by the fs/2 spur of the drawn channels' offset difference, which the channel deck reads as -95 uV at tt.

![Model against transistor spectrum at tt, agreement bench, model and extracted core, CI run of commit 5f0bd8b (doc/plots/agreement.py)](plots/agreement_tt.png)

## Control logic

rtl/control.sv holds the two-flop reset synchroniser on falling clk edges, a counter that raises ready ten periods after the divider release, and the two strobes, each made from its own channel's hold signal sampled on falling clk edges and ended by a copy taken on the next rising edge. Yosys maps it to the PDK's standard cells (33 cells, 536 transistors), and the Makefile writes their SPICE with every instance in the PDK subcircuit's pin order and its supplies connected. The function bench runs it with the transistors at every corner.

| Figure | Limit | Result |
|---|---|---|
| Failures of the Icarus testbench around the model (503 checks) | 0 | 0 |
| Unknown outputs in the reset test in Icarus, in reset and after the release (46 looks at four outputs) | 0 | 0 |
| Routing violations after detailed routing | 0 | 0 |
| Worst setup slack, slow and fast corners, 5% derate (ns) | at least 0 | 3.466 |
| Worst hold slack, slow and fast corners, 5% derate (ns) | at least 0 | 0.269 |

The testbench checks the synchroniser's delay, ready exactly ten periods after the release, no strobe before ready, each strobe's edges and channel, the value each strobe finds, and a reset asserted in the middle of a strobe. The flow takes rtl/control.sv through the PDK's stock OpenROAD flow with the slow and fast libraries, on a die of 99.84 um by 102.06 um with 69 cells at 36% utilisation, in about two minutes. The setup slack is mostly the output budget of 5 ns after the launching falling edge that the constraints give the analog blocks and the sub-ADCs. All from the CI run of commit 0f49ae3, except the reset test.

The reset test starts with every input unknown and asserts rst_n. It looks at the four outputs with clk and the hold inputs still unknown, and again after four clk periods in reset. Then hold_a and hold_b are driven by the model's phase generator and rst_n is released. Every output is looked at 1 ns after every clk edge for 22 periods, through the divider release, ready and at least four strobes of each channel, and every unknown output at every look is counted. The test prints no figure if either channel strobes fewer than four times. Its result in the table is from `signoff sim` of the logic bench with this change. On a copy of rtl/control.sv with the ready counter taken out of the reset branch, the test counted 61 unknown outputs (ready and the strobes after the divider release), where the test before this change counted none.

## Block figures

From the block benches at the locked corners (`make blocks` in the CI run of commit 1975554), schematic.

| Figure | Plan budget | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| Input switch Ron at 0.85 V (ohm) | at most 60 at ss_cold | 29.2 | 45 | 39.9 | 22.7 |
| In-loop switch resistance, worst over the swing (ohm) | at most 300 at ss_cold | 207 | 291 | 252 | 176 |
| Output switch Ron, worst (ohm) |  | 259 | 413 | 368 | 199 |
| Largest Vgs, Vgd or Vds of a bootstrap device (V) | at most 1.45 | 1.33 | 1.26 | 1.32 | 1.42 |
| OTA A0 mid-scale (dB) | at least 70 | 55.6 | 51.7 | 54.1 | 59.4 |
| OTA A0 at 0.225 V per side (dB) | at least 60 | 54.2 | 47.3 | 52.3 | 58.3 |
| Output-stack margin at the peaks (mV) | at least 30 | 44.7 | 31.2 | 32.6 | 47.8 |
| OTA slew current per side (uA) | at least 190 | 148 | 186 | 205 | 96.1 |
| OTA supply current (mA) | about 0.9 | 0.872 | 0.866 | 0.859 | 0.88 |
| Hold-loop settling error at 40 ns (%) |  | 4.45e-05 | 0.00114 | 0.0012 | 0.000267 |
| Reference settling constant (ns) | at most 300 | 2.36 | 2.4 | 2.84 | 1.96 |
| Reference ladder current (uA) | 400 | 396 | 322 | 327 | 486 |

## Layout

The core measures 238,184 um2 (signoff's bounding-box area, signoff/core.toml in the CI run of commit 0f49ae3) and carries 8,025 fF of wiring capacitance. DRC has zero errors and LVS matches 249 devices and 37 ports. The input pair is a common-centroid ABBA row with a dummy at each end. The sampling capacitors of both channels are one array of 64 unit MIMs of 11.11 um inside a ring of dummies, and channel A is drawn as the mirror image of channel B about the OTA's axis. The core's own row (core_hold: both channels hold DC levels from bench phases, extracted, at tt, ss_hot and ff_cold) reads between 1.38 mV and 2.53 mV against 5 mV, worst at ss_hot. signoff/core.toml ended SIGNOFF PASS, with the planted array_column fault caught by LVS.

![Core layout (layout/core.py)](plots/layout.png)

## Limits of use

- Samples before ready are not valid. ready rises ten clk periods after the synchronised release, which is 11 to 12 periods after rst_n rises, depending on where in the period rst_n rises.
- The sub-ADC must sample on the rising edge of its strobe. The strobes come straight from the PDK's nor4_1 cells and were simulated with 10 fF (function bench) and timed with 20 fF (flow); a larger strobe input needs a buffer.
- Each held value carries a fraction of a percent of the other channel's previous value, the same for both channels, so it shapes the frequency response and makes no spur.
- Bootstrapped devices sit in the p-substrate. Their gate-to-bulk and drain-to-bulk voltages exceed the model's 1.6 V flags at every locked corner, while the gate oxide sees only Vgs. Vgs, Vgd and Vds of every bootstrap device stay at or below 1.42 V at the locked corners (bootstrap_stress bench, worst at ff_cold, schematic) and reach 1.47 V at the crossed corner ss_cold_hv.
- The boosted pairs lift their boost capacitors from vcmi, so the reference ladder runs at 400 uA to keep vcmi within a few millivolts.

## Not met or not built

Every row of the specification is built and met in the CI run of commit 5f0bd8b. The specification judges its SFDR stretch row (at least 70 dB) at tt only, where the extracted core meets it with 76.63 dB; at ss_hot (66.92 dB) and ss_cold (69.42 dB) the SFDR lies below 70 dB because of the fs/2 spur under plan_offset_difference. What remains are budgets of the plan, each in signoff/pending with its best figure:

- plan_ota_gain: unmet plan budget: OTA A0 55.6 dB mid-scale and 54.2 dB at 0.225 V per side at tt, 51.7 dB and 47.3 dB at ss_hot (ota_gain bench, schematic), against 70 dB and 60 dB; the sg13_lv NMOS intrinsic gain limits a plain folded cascode
- plan_ota_headroom: unmet plan budget: output-stack margin at the 0.225 V peaks is positive at every locked and crossed corner, but 29.5 mV at fs_hot (1.08 V, 85 C) against 30 mV; locked corners 31.2 mV or more (ota_gain bench, schematic)
- plan_ota_slew: unmet plan budget: slew 148 uA per side at tt and 96 uA at ff_cold (ota_gain, schematic), against 190 uA; the tail carries 570 uA to 640 uA at its hold Vds instead of 420 uA, so the conducting input device starves its folding node
- plan_output_pedestal: unmet plan budget: signal-dependent output pedestal 0.89 mV differential across the swing at tt and 1.03 mV at ff_cold on the extracted core (function bench pedestal_span_mv, CI run of commit 5f0bd8b; 0.21 mV at tt on the schematic), against 0.1 mV
- plan_offset_difference: unmet plan budget: channel offset difference up to 286 uV over the 20 mismatch samples at tt and 473 uV at ss_hot on the extracted core (mismatch bench offset_diff_uv, signoff sim and make mismatch-corners of commit c9c5d69), against 80 uV; a systematic part from unequal top-plate strays of the drawn channels (mean of A - B -122 uV at tt, -337 uV at ss_hot) is not yet repaired; the fs/2 spur is -66.9 dBc at tt (-66.95 dBc, sample 20, in the CI run of commit 5f0bd8b), inside the project's own -64 dBc row, and -62.6 dBc at ss_hot, where that row is not judged
- plan_bootstrap_stress: unmet plan budget: largest Vgs, Vgd or Vds of a bootstrap device 1.47 V at ss_cold_hv (ss, 1.32 V, -20 C, a crossed corner; bootstrap_stress bench, schematic, make crossed), against 1.45 V; 1.42 V at ff_cold (make blocks)
- plan_loop_switch_ron: unmet plan budget: in-loop switch resistance 319 ohm at ss_cold_xp (ss, 1.08 V, -20 C with the bcs passives, a crossed corner; switch_ron bench, schematic with wire estimates, make crossed), against 300 ohm; 291 ohm at ss_hot and 252 ohm at ss_cold (make blocks)
