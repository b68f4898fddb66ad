# severn-hold

severn-hold is a two-channel time-interleaved sample-and-hold for the column readout ADC of an image sensor, on IHP SG13G2 sg13_lv devices at 1.2 V. It samples a 20 MS/s differential pixel stream and hands alternate samples to two 10 MS/s sub-ADCs, with 1.0 Vpp differential full scale.

One fully differential folded-cascode OTA with an NMOS input pair serves both channels. While channel A tracks the input, the OTA holds channel B in flip-around mode, and at the next clock edge the roles swap. The OTA is never reset, so its offset is common to both channels. The inputs are sampled on the bottom plates of cap_cmim capacitors through bootstrapped switches. A switched-capacitor CMFB sets the output common mode, a wide-swing cascode bias mirrors a 10 uA reference current, and an rppd ladder makes vocm and vcmi. A transistor-level divide-by-two and non-overlap generator makes the phases from the 20 MHz clock, with the sampling edges retimed and advanced. Nothing is trimmed.

```
             200 ohm        +------------------ channel A -------------------+
 sensor ---/\/\--+-- vinp --| bootstrapped input switches -> Cs 3.0 pF/side   |-- outap/outan
 buffer          |   vinn   | PMOS top-plate switches to vcmi (advanced phase) |   1.5 pF/side own MIM
 (bench)         |          | bootstrapped flip-around and output switches     |   + 0.5 pF sub-ADC
                 |          +----------------------+---------------------------+
                 |                 summing nodes   |   OTA outputs
                 |              +------------------+-----------------+   +------+
                 |              | folded-cascode OTA, NMOS input pair |---| SC   |
                 |              +------------------+-----------------+   | CMFB |
                 |          +----------------------+-----------------+   +------+
                 +----------| channel B, phases exchanged              |-- outbp/outbn
                            +------------------------------------------+
 clk ----> phase_generator (divide-by-two, retimed advanced edges, non-overlap) --> phases, hold_a, hold_b
 rst_n, clk, hold_a, hold_b --> control (synthesised) --> divider reset, ready, strobe_a, strobe_b
 iref ---> bias (wide-swing cascode) --> vbn vbnc vbp vbpc        reference (rppd) --> vocm vcmi
```

## Results

The core (OTA, CMFB and both channels) is drawn by layout/core.py, passes DRC and LVS, and returns to every whole-circuit bench as its extracted netlist. Bias, reference and phase generator are still schematics with estimated wire loads. Every figure below is on the extracted core, from the CI run of commit 14bfe84 on a clean clone (2026-12-20), which gave the same figures as the earlier `signoff sim` runs that the datasheet names. With the model and the control logic not built, the best verdict signoff/sample_hold.toml can give is SIGNOFF OPEN; signoff/core.toml ended SIGNOFF PASS.

| Row | Limit | tt | Worst corner | Bench |
|---|---|---|---|---|
| SFDR, 0.9 Vpp at 4.84375 MHz | at least 64 dB | 76.71 dB | 66.93 dB at ss_hot | sfdr |
| Hold settling error at 40 ns | at most 0.05% | 0.01288 % | 0.01489 % at ss_hot | settling |
| Output noise, sampling plus hold (.noise estimate) | at most 200 uV | judged at ss_hot only | 131.8 uV at ss_hot | noise |
| OTA phase margin in hold | at least 60 deg | 76.17 deg | 69.85 deg at ff_cold | stability |
| CMFB loop margin | at least 55 deg | 99.93 deg | 91.46 deg at ss_cold | stability |
| Output common mode at 1.5 us | at most 10 mV | 0.3789 mV | 2.97 mV at ss_cold | startup |
| Power at 20 MS/s | at most 3.6 mW | 1.986 mW | 2.347 mW at ff_cold | sfdr |
| Held output against sampled input | at most 5 mV | 1.634 mV | 2.362 mV at ss_hot | function |
| Interleave image spur, worst of 20 mismatch samples | at most -60 dBc | -72.35 dBc | judged at tt only | mismatch |
| fs/2 spur from the offset difference, worst of 20 samples (own row) | at most -64 dBc | -66.94 dBc | judged at tt only | mismatch |

The SFDR at every corner is set by a spur at fs/2 from an offset difference between the drawn channels (about 90 uV at tt, 285 uV at ss_hot); the datasheet gives the cause found so far.

The datasheet (doc/datasheet.md) has every row at every corner, the mismatch, full-scale and crossed-corner runs, the layout and the limits of use.

![Output spectrum at tt, extracted core, signoff sim of commit 1975554](doc/plots/spectrum_tt.png)

## Use

The project needs ngspice 45, the IHP SG13G2 PDK under `$PDK_ROOT`, KLayout's Python module in `$PYTHON_EXE`, Python 3 with `venv`, Icarus Verilog, Yosys, OpenROAD with OpenROAD-flow-scripts under `$FLOW_HOME`, and `signoff`, the sign-off tool that judges every bench against the specification's limits. The last line of a `signoff run` gives the verdict, and only SIGNOFF PASS is signed off. Both commands below make their own Python environment in `build/venv` on a fresh machine.

| Command | What it does |
|---|---|
| `make layout` | Draws the core into build/layout/core.gds with `$PYTHON_EXE` (a Python with the klayout module) |
| `make control` | Synthesises rtl/control.sv with Yosys and writes its gate-level SPICE to build/control/control.sp |
| `make flow` | Takes rtl/control.sv through the PDK's OpenROAD flow at its slow and fast corners |
| `make spectrum CORNER=tt` | Runs the whole circuit with the extracted core on the sfdr bench at one corner, prints its SFDR, SNDR and power, and writes doc/plots/spectrum_CORNER.png |
| `make test` | Runs the measurement code's tests, the block benches at every corner, and `signoff run` on every configuration in signoff/ |
| `make crossed` | Runs each block's shortest bench at the crossed corners of benches/crossed.toml |
| `make fullscale` | Runs the sfdr bench with a 1.0 Vpp input at ss_hot and ss_cold |
| `make mismatch-corners` | Runs the mismatch bench with 20 samples at ss_hot, ss_cold and ff_cold |
| `make sfdr-sample SAMPLE=N` | Runs the sfdr bench with mismatch samples 1 to N at tt |
| `make release` | Runs the release bench at ss_cold and prints the first valid sample after an early and a late divider release |

While designing, `make sim BENCH=function CORNER=tt` runs one bench at one corner.

## Layout of the repository

| Folder | Contents |
|---|---|
| design/ | One SPICE subcircuit per block: ota, cmfb, bias, reference, bootstrap_switch (with the boosted pair), channel, phase_generator, and the levels above them (core, sample_hold_analog, and sample_hold with the control gates) |
| rtl/ | The control logic in SystemVerilog |
| synth/ | The script that writes the control logic's gate-level SPICE in the PDK cells' pin order |
| flow/ | The OpenROAD flow script, its configuration and constraints |
| model/ | The real-number SystemVerilog model, its block decks and the script that runs them |
| layout/ | The klayout.db script that draws the core |
| benches/ | Plain ngspice decks, the bench-side models (sensor buffer, clock, reset, iref, sub-ADC load), the block-bench script and the Icarus testbenches of the control logic |
| measure/ | Python measurement code used by the benches: coherent FFT, held-sample pairing, settling, interleave spurs, noise totals |
| tests/ | pytest tests of the measurement code, and tests/cases/faults/ with the planted faults' patches |
| signoff/ | The configurations (sample_hold, and core for the drawn core), the locked limits and the pending list |
| doc/ | Datasheet, design review table, design failure notes, plots |

## Open items

`signoff/pending` lists every row and part that is not met or not built, with its reason and best figure, and CI prints it. Every row of the specification is now built; what the list holds are the plan budgets that the circuit still misses (OTA gain, headroom at one crossed corner and slew, output pedestal, channel offset difference against its 80 uV budget, bootstrap device voltage and in-loop switch resistance at crossed corners).

## CI

`.ci/run` checks the tools, makes the Python environment and runs `make test`, printing the time of each stage and the total. On 8 cores, in a fresh clone of commit 14bfe84 with an empty HOME, it took 4104 s (68 minutes): 32 s for the Python environment, 9 s for pytest, 116 s for the block benches, 259 s for signoff/core.toml and 3677 s for signoff/sample_hold.toml. The CI run that landed commit c9c5d69 took 3795 s. The plan estimates 50 to 60 minutes for the finished project, and the model and the control logic are still to come. On the extracted core a whole-circuit run takes about twice as long as on the schematic (an sfdr run about 30 minutes on a loaded machine), so the whole-circuit benches carry time-outs of 60 to 120 minutes.
