# severn-hold datasheet

severn-hold is a two-channel time-interleaved sample-and-hold for a 20 MS/s image-sensor column ADC, on IHP SG13G2 sg13_lv devices at 1.2 V. One folded-cascode OTA holds each channel in turn in flip-around mode, so its offset is common to both channels. Inputs are sampled on the bottom plates of MIM capacitors through bootstrapped switches, and the top-plate and summing-node switches are boosted NMOS pairs.

The core (OTA, CMFB and both channels) is drawn by layout/core.py and passes DRC and LVS. Its extracted netlist, with wiring capacitance, is what every whole-circuit bench simulates. Bias, reference and phase generator are not drawn yet and are simulated as schematics with estimated wire loads. The extracted figures come from two runs of commit 1975554 on 2026-12-20, which this document calls the sign-off runs. The `signoff run` stage of a CI run on a clean clone gave signoff/core.toml (SIGNOFF PASS), the settling and noise rows at their corners and 15 of the 20 mismatch samples. Its four sfdr runs hit the default 30-minute time-out of a run on the loaded machine (the sfdr bench now has a longer one), and the run was stopped before its other benches, so the function, stability, start-up and phase-timing figures and the SFDR figures marked (a) come from `signoff sim` of the same commit on the extracted core. A cell that says not run was not simulated on the extracted core.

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
| rst_n | input | asynchronous, active low; holds the divider so that channel A samples on the first rising clk edge after release |
| iref | input | 10 uA reference current; the pin sits at an NMOS diode voltage (about 0.25 V) |
| outap, outan, outbp, outbn | output | held outputs of channel A and B, common mode near vdd/2, each side with 1.5 pF of the IP's own MIM |
| hold_a, hold_b | output | high while that channel is held; its sub-ADC keeps the value present when hold falls |

## Timing

At a rising clk edge where channel A samples, phi1e falls about 0.2 ns after the edge and opens A's top-plate pair (the sampling instant). Channel B's output switch opens on the same edge while B's loop is still closed, and hold_b falls. The loop-opening phase phi1 falls 2.8 ns (ff_cold) to 4.8 ns (ss_cold) later, which gives the closed loop time to absorb the output switch's kick. phi2 rises after a non-overlap gap of 0.5 ns to 1.0 ns and closes A's loop. Each channel therefore holds for about 45 ns of each 100 ns. A channel output stays constant for the whole of its next track phase.

## Reset and start-up

While rst_n is low the divider holds channel A in track and channel B in hold. Both output switches are closed, the CMFB banks swap on every clk edge, and small clamps hold the top plates at vcmi, so the output common mode is kept at its operating point under reset. rst_n can be released at any time after the supply has settled, with clk running. The outputs are valid 18 samples (900 ns) after release. The start-up bench releases reset at 195 ns and at 1.0 us after the start of a 100 ns supply ramp and reports the worse.

## Performance

Every binding row at the four locked corners (tt: 1.2 V, 27 C; ss_hot: 1.08 V, 85 C; ss_cold: 1.08 V, -20 C; ff_cold: 1.32 V, -20 C), extracted core, from the sign-off runs; (a) marks a figure from `signoff sim`.

| Figure | Limit | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| SFDR, 0.9 Vpp at 4.84375 MHz (dB) | at least 64 | 76.71 (a) | not run | not run | 77.84 (a) |
| Power at 20 MS/s (mW) | at most 3.6 at tt | 1.986 (a) | not run | not run | 2.347 (a) |
| Settling error 40 ns into hold (%) | at most 0.05 | 0.01288 | 0.01489 | 0.01088 | 0.0115 |
| Held output against sampled input (mV) | at most 5 | 1.634 (a) | 2.362 (a) | 1.742 (a) | 1.46 (a) |
| Output pedestal across the swing (mV) |  | 0.8695 (a) | 0.6436 (a) | 0.5082 (a) | 1.005 (a) |
| OTA phase margin in hold, worse of two levels (deg) | at least 60 | 76.17 (a) | 77.82 (a) | 77.82 (a) | 69.85 (a) |
| CMFB loop margin, worse of two levels (deg) | at least 55 | 99.93 (a) | 97.01 (a) | 91.46 (a) | 101.8 (a) |
| Output common mode at 1.5 us, worse of two releases (mV) | at most 10 | 0.3789 (a) | 0.7557 (a) | 2.97 (a) | 0.2591 (a) |
| Output noise, sampling plus hold, .noise estimate (uV rms) | at most 200 at ss_hot |  | 131.8 |  |  |
| Non-overlap gap, shortest of four lines (ns) | at least 0.5 (own row) | 0.6536 (a) | 0.8489 (a) | 0.8889 (a) | 0.5368 (a) |
| Non-overlap gap, longest of four lines (ns) | at most 1.0 (own row) | 0.6853 (a) | 0.8986 (a) | 0.9391 (a) | 0.5592 (a) |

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

![Output spectrum at tt, sfdr bench, extracted core, signoff sim of commit 1975554 (doc/plots/spectrum.py)](plots/spectrum_tt.png)

On the extracted core the largest spur at tt and ff_cold is at fs/2 (-76.7 dBc and -77.8 dBc) without any mismatch, which points to a systematic offset difference of about 90 uV between the drawn channels. Its cause in the layout has not been traced.

![Settling error against time at ss_hot, settling bench, extracted core, sign-off run](plots/settling_ss_hot.png)

## Mismatch

The image spur and the fs/2 spur from the channel offset difference are judged over 20 fixed-seed mismatch samples at tt on the extracted core (sign-off run):

| Figure | Worst over the samples | Sample | Limit |
|---|---|---|---|
| Image spur (dBc) | -72.35 | 7 | at most -60 |
| fs/2 spur from the offset difference (dBc) | -67.17 | 14 | at most -64 (own row) |
| Channel offset difference (uV) | 278.8 | 14 | |
| Sampling-instant skew (ps) | 15.71 | 7 | |
| Channel gain mismatch (%) | 0.006916 | 14 | |

The sign-off run had finished 15 of the 20 samples when these figures were taken, so they are the worst of those 15. On the schematic before the drawn core, the worst of all 20 was an offset difference of 214 uV (sample 15, fs/2 spur -69.5 dBc) and an image spur of -78.2 dBc (sample 16).

`make mismatch-corners` runs the same bench with 20 samples at ss_hot, ss_cold and ff_cold. It was started on the schematic with estimated wire loads and stopped after 9 samples at ss_hot to free the cores for the sign-off run, so only these are recorded:

| Sample at ss_hot | Gain mismatch (%) | Skew (ps) | Offset difference (uV) | Image spur (dBc) | fs/2 spur (dBc) |
|---|---|---|---|---|---|
| 1 | 0.0034 | 4.2 | 13 | -83.6 | -93.5 |
| 2 | 0.0045 | 3.5 | 279 | -84.7 | -67.2 |
| 3 | 0.0021 | 13.7 | 43 | -73.6 | -83.3 |
| 4 | 0.0103 | 7.1 | 33 | -78.4 | -85.6 |
| 5 | 0.0029 | -2.7 | 28 | -87.2 | -87.3 |
| 6 | -0.0018 | 1.1 | 130 | -94.1 | -73.8 |
| 7 | 0.0121 | 6.4 | 165 | -78.8 | -71.7 |
| 8 | 0.0116 | 4.7 | 98 | -80.7 | -76.3 |
| 9 | 0.0096 | 3.6 | 67 | -82.8 | -79.5 |

Over these nine samples the worst image spur is -73.6 dBc, the worst offset difference 279 uV and the largest skew 13.7 ps. ss_cold and ff_cold were not run.

`make sfdr-sample SAMPLE=N` runs the sfdr bench with mismatch samples 1 to N and reads sample N. It was not run, because the worst offset sample at tt (sample 15) needs 15 whole sfdr runs.

## Full scale and crossed corners

`make fullscale` runs the sfdr bench with a 1.0 Vpp input at ss_hot and ss_cold. Its only run so far (schematic with estimated wire loads) hit the 30-minute time-out of a run while the machine was loaded, before the sfdr bench had its longer time-out, so no full-scale SFDR is recorded yet. At 0.9 Vpp the same schematic gave 81.2 dB at ss_hot and 94.0 dB at ss_cold (sfdr bench, run build/runs/sfdr_slow of that worktree).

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

## Block figures

From the block benches at the locked corners (`make blocks` in the sign-off run), schematic.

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

The core measures 238,184 um2 (signoff's bounding-box area, core configuration of the sign-off run) and carries 8,025 fF of wiring capacitance. DRC has zero errors and LVS matches 28 ports. The input pair is a common-centroid ABBA row with a dummy at each end. The sampling capacitors of both channels are one array of 64 unit MIMs of 11.11 um inside a ring of dummies, and channel A is drawn as the mirror image of channel B about the OTA's axis. The core's own row (core_hold: both channels hold DC levels from bench phases, extracted, at tt, ss_hot and ff_cold) reads between 1.38 mV and 2.53 mV against 5 mV, worst at ss_hot. signoff/core.toml ended SIGNOFF PASS in the sign-off run, with the planted array_column fault caught by LVS.

![Core layout (layout/core.py)](plots/layout.png)

## Limits of use

- The first 18 samples (900 ns) after rst_n rises are not valid. Channel A's input switches have no off phase under reset, so their boost capacitors start empty.
- Each held value carries a fraction of a percent of the other channel's previous value, the same for both channels, so it shapes the frequency response and makes no spur.
- Bootstrapped devices sit in the p-substrate. Their gate-to-bulk and drain-to-bulk voltages exceed the model's 1.6 V flags at ff_cold, while the gate oxide sees only Vgs. Vgs, Vgd and Vds of every bootstrap device stay at or below 1.43 V (bootstrap_stress bench, ff_cold, schematic).
- The boosted pairs lift their boost capacitors from vcmi, so the reference ladder runs at 400 uA to keep vcmi within a few millivolts.

## Not met or not built

Each item below is in signoff/pending with its best figure.

- sample_hold:spec:model_sndr: not built yet: the real-number SystemVerilog model and the block runs that feed it come after the drawn core
- sample_hold:spec:model_agreement: not built yet: needs the real-number model; transistor SFDR at tt was 84.4 dB on the schematic before the channel repairs (sfdr bench)
- sample_hold:spec:logic_bench: not built yet: the control logic (reset synchroniser, ready, one strobe per channel) has no RTL yet
- sample_hold:spec:logic_reset: not built yet: the control logic has no RTL yet
- sample_hold:spec:flow_routing: not built yet: the control logic has not been taken through the OpenROAD flow
- sample_hold:spec:flow_setup: not built yet: the control logic has not been taken through the OpenROAD flow
- sample_hold:spec:flow_hold: not built yet: the control logic has not been taken through the OpenROAD flow
- real_number_model: not built yet: model in Icarus with gain error, settling constant, switch distortion, noise, channel gain mismatch and skew from block runs at the same corner
- model_agreement_bench: not built yet: no agreement bench runs the model and the transistors on the same 128-sample input
- control_flow: not built yet: no script takes the control logic through the kit's OpenROAD flow at slow and fast corners with a 5% derate
- control_logic: not built yet: synthesisable control logic inside sample_hold with ready and one strobe per channel, each strobe derived from its own channel's hold signal, run with the transistor divider in the function bench (design review case S1); ready must cover the start-up after release
- fault_circuit_model: not built yet: planted circuit fault that moves a figure of the model
- fault_logic: not built yet: planted logic fault
- plan_ota_gain: unmet plan budget: OTA A0 55.6 dB mid-scale and 54.2 dB at 0.225 V per side at tt, 51.7 dB and 47.3 dB at ss_hot (ota_gain bench, schematic), against 70 dB and 60 dB; the sg13_lv NMOS intrinsic gain limits a plain folded cascode
- plan_ota_headroom: unmet plan budget: output-stack margin at the 0.225 V peaks is positive at every locked and crossed corner, but 29.5 mV at fs_hot (1.08 V, 85 C) against 30 mV; locked corners 31.2 mV or more (ota_gain bench, schematic)
- plan_ota_slew: unmet plan budget: slew 148 uA per side at tt and 96 uA at ff_cold (ota_gain, schematic), against 190 uA; the tail carries 570 uA to 640 uA at its hold Vds instead of 420 uA, so the conducting input device starves its folding node
- plan_output_pedestal: unmet plan budget: signal-dependent output pedestal 0.21 mV differential across the swing at tt (function bench pedestal_span_mv, schematic), against 0.1 mV
- plan_offset_difference: unmet plan budget: channel offset difference up to 214 uV over the 20 mismatch samples at tt (mismatch bench offset_diff_uv, schematic), against 80 uV; the fs/2 spur is -69.5 dBc, inside the project's own 64 dBc row
- plan_r8_overshoot: not built yet: the stability cross-check against the overshoot of a transient step (design review R8)
- plan_bootstrap_stress: unmet plan budget: largest Vgs, Vgd or Vds of a bootstrap device 1.47 V at ss_cold_hv (ss, 1.32 V, -20 C, a crossed corner; bootstrap_stress bench, schematic, make crossed), against 1.45 V; 1.43 V at ff_cold
- plan_loop_switch_ron: unmet plan budget: in-loop switch resistance 319 ohm at ss_cold_xp (ss, 1.08 V, -20 C with the bcs passives, a crossed corner; switch_ron bench, schematic with wire estimates, make crossed), against 300 ohm; 291 ohm at ss_hot and 252 ohm at ss_cold (make blocks)
