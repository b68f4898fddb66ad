# severn-hold datasheet

Two-channel time-interleaved sample-and-hold for a 20 MS/s image-sensor column ADC, on IHP SG13G2 sg13_lv devices. One folded-cascode OTA holds each channel in turn in flip-around mode. Inputs are sampled on the bottom plates of MIM capacitors through bootstrapped switches.

All figures here are schematic figures from `signoff run signoff/sample_hold.toml` of 2026-12-19 (rows) and from `make blocks` of the same day (block benches), with the kit's pre-layout junction areas and estimated wire loads. No block has been drawn, so no figure is extracted and no area is given yet.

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

## Performance

Figures at each corner of the limits (tt: 1.2 V, 27 C; ss_hot: 1.08 V, 85 C; ss_cold: 1.08 V, -20 C; ff_cold: 1.32 V, -20 C).

| Figure | Limit | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| SFDR, 0.9 Vpp at 4.84375 MHz (dB) | at least 64 | 85.4 | 68.6 | 77.2 | 78.9 |
| SNDR of the same record (dB) | | 85.1 | 68.1 | 76.9 | 78.9 |
| HD3 (dBc) | | -85.4 | -68.6 | -77.2 | -78.9 |
| fs/2 spur, no mismatch (dBc) | | -131 | -126 | -129 | -143 |
| Settling error 40 ns into hold (%) | at most 0.05 | 0.0061 | 0.033 | 0.0062 | 0.0049 |
| Held output against sampled input (mV) | at most 5 | 2.30 | 2.85 | 1.87 | 3.26 |
| Output pedestal across the swing (mV) | | 2.36 | 1.88 | 1.60 | 2.86 |
| OTA phase margin in hold (deg) | at least 60 | 80.3 | 82.3 | 82.7 | 73.6 |
| CMFB loop margin (deg) | at least 55 | 110.5 | 109.4 | 105.3 | 109.3 |
| Output common mode at 1.5 us against final (mV) | at most 10 | 0.14 | 0.89 | 0.53 | 0.04 |
| Power at 20 MS/s (mW) | at most 3.6 at tt | 1.28 | 1.13 | 1.12 | 1.45 |
| Output noise, sampling plus hold (uV rms) | at most 200 at ss_hot | | 145.8 | | |

The noise is an estimate from .noise, because ngspice has no periodic noise analysis and its devices make no noise in a transient. The estimate adds the noise across the sampling capacitors in track to the noise at the sub-ADC load in hold, with the sensor's 200 ohm included. At ss_hot the parts are:

| Contribution | uV rms |
|---|---|
| Sampling (track) | 70.2 |
| Hold, all sources | 127.8 |
| OTA (input pair 20% of it) | 102.0 |
| Output switch | 57.9 |
| Flip-around and summing-node switches | 48.6 |
| CMFB | 6.6 |
| Everything else | 12.9 |

The reference and bias are common mode and contribute nothing measurable to the differential output.

The interleave image spur was run on 20 fixed-seed mismatch samples at tt. Its worst is -73.5 dBc against -60 dBc. Over the samples the gain mismatch stays within 0.04% and the sampling-instant skew within 8.5 ps. The channel offset difference, which no row limits, reaches 2.27 mV in one sample, and its fs/2 spur -49 dBc.

![Output spectrum at tt, sfdr bench, schematic](plots/spectrum_tt.png)

## Block figures

From the block benches (`make blocks`), schematic.

| Figure | Plan budget | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| Input switch Ron at 0.85 V (ohm) | at most 60 at ss_cold | 29.8 | 46.3 | 41.0 | 23.1 |
| In-loop switch resistance, worst over the swing (ohm) | at most 300 at ss_cold | 127 | 236 | 245 | 84 |
| Output switch Ron, worst (ohm) | | 259 | 412 | 369 | 198 |
| OTA A0 mid-scale (dB) | at least 70 | 53.5 | 50.2 | 52.6 | 56.6 |
| OTA A0 at 0.225 V per side (dB) | at least 60 | 51.4 | 40.0 | 49.9 | 55.3 |
| Output-stack margin at the peaks (mV) | at least 30 | 55.8 | -25.2 | 43.5 | 55.7 |
| OTA slew current per side (uA) | at least 190 | 202 | 215 | 212 | 169 |
| OTA supply current (mA) | about 0.9 | 0.92 | 0.91 | 0.90 | 0.93 |
| Reference settling constant (ns) | at most 300 | 26 | 26 | 31 | 21 |
| Reference ladder current (uA) | about 40 | 40.0 | 32.5 | 33.0 | 49.1 |
| Channel skew from the phase generator (ps) | at most 5 | 0.0 | 0.0 | 0.1 | 0.1 |
| Non-overlap gap (ns) | 0.5 to 1.0 | 0.70 | 0.96 | 1.04 | 0.51 |
| Advance of the sampling edge (ns) | 0.2 to 0.5 | 0.31 | 0.48 | 0.45 | 0.22 |

## Limits of use

- The first 900 ns after rst_n rises are not valid. While rst_n holds the divider, channel A's input switches have no off phase to charge their boost capacitors and the CMFB banks are not refreshed, so the output common mode starts up to 0.27 V high. The benches discard the first 18 samples.
- Each held value carries about 0.45% of the other channel's previous value (function bench at tt). The term is the same for both channels, so it shapes the frequency response and makes no spur.
- Bootstrapped devices sit in the p-substrate. Their gate-to-bulk and drain-to-bulk voltages reach 2.09 V at ff_cold (bootstrap_stress bench), above the model's 1.6 V flags, while the gate oxide sees only Vgs. Vgs, Vgd and Vds of every bootstrap device stay at or below 1.42 V.

## Not met or not built

Each item below is in signoff/pending with its best figure.

- Layout, extraction, DRC and LVS of the core, and so the area.
- The real-number model (model_sndr, model_agreement rows).
- The control logic with ready and one strobe per channel, and its OpenROAD flow (logic and flow rows).
- The planted faults.
- Plan budgets missed by the first cut: OTA gain (53.5 dB against 70 dB), output-stack margin at ss_hot (-25 mV), slew at ff_cold (169 uA), output pedestal (2.86 mV against 0.1 mV), channel offset difference (2.27 mV against 80 uV), non-overlap gap at ss_cold (1.04 ns).
