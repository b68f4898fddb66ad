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

The core (OTA, CMFB and both channels) is drawn by layout/core.py, passes DRC and LVS, and returns to every whole-circuit bench as its extracted netlist. Bias, reference, phase generator and the control gates are schematics with estimated wire loads. Every figure below is from the CI run of commit 0f49ae3 on a clean clone with an empty HOME (2026-12-20), in which signoff/sample_hold.toml and signoff/core.toml both ended SIGNOFF PASS.

| Row | Limit | tt | Worst corner | Netlist | Bench |
|---|---|---|---|---|---|
| SFDR, 0.9 Vpp at 4.84375 MHz | at least 64 dB | 76.72 dB | 66.94 dB at ss_hot | extracted | sfdr |
| Hold settling error at 40 ns | at most 0.05% | 0.01288 % | 0.01489 % at ss_hot | extracted | settling |
| Output noise, sampling plus hold (.noise estimate) | at most 200 uV | judged at ss_hot only | 131.8 uV at ss_hot | extracted | noise |
| OTA phase margin in hold | at least 60 deg | 76.17 deg | 69.85 deg at ff_cold | extracted | stability |
| CMFB loop margin | at least 55 deg | 99.93 deg | 91.46 deg at ss_cold | extracted | stability |
| Output common mode at 1.5 us | at most 10 mV | 0.379 mV | 2.967 mV at ss_cold | extracted | startup |
| Power at 20 MS/s | at most 3.6 mW | 1.986 mW | judged at tt only | extracted | sfdr |
| Strobed output against sampled input, with the control gates | at most 5 mV | 1.683 mV | 2.687 mV at ss_hot | extracted | function |
| Strobes missing their own channel's held sample (own row) | 0 | 0 | 0 at every corner | extracted | function |
| Interleave image spur, worst of 20 mismatch samples | at most -60 dBc | -72.35 dBc | judged at tt only | extracted | mismatch |
| fs/2 spur from the offset difference, worst of 20 samples (own row) | at most -64 dBc | -66.90 dBc | judged at tt only | extracted | mismatch |
| SNDR, 4096 samples, worst of 20 mismatch samples | at least 56 dB | 64.87 dB | 61.29 dB at ss_hot | model | model |
| Model SFDR against transistor SFDR, same input | at most 3 dB | 0.23 dB | judged at tt only | model and extracted | agreement |
| Control logic testbench failures, unknown outputs after reset | 0 | 0, 0 | not a corner | RTL | logic |
| Routing violations, worst setup and hold slack (slow and fast, 5% derate) | 0, at least 0 ns | 0, 3.466 ns, 0.269 ns | not a corner | routed | flow |

The SFDR at every corner is set by a spur at fs/2 from an offset difference between the drawn channels (about 95 uV at tt, 285 uV at ss_hot), which the model reproduces; the datasheet gives the cause found so far. The core measures 238,184 um2.

The datasheet (doc/datasheet.md) has every row at every corner, the timing of hold, strobe and ready, the model and control logic, the mismatch, full-scale and crossed-corner runs, the layout and the limits of use.

![Output spectrum at tt, extracted core, CI run of commit 0f49ae3](doc/plots/spectrum_tt.png)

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

`.ci/run` checks the tools, makes the Python environment and runs `make test`, printing the time of each stage and the total. On 8 cores, in a fresh clone of commit 0f49ae3 with an empty HOME, it took 6398 s (107 minutes): 31 s for the Python environment, 16 s for pytest, 121 s for the block benches, 340 s for signoff/core.toml and 5878 s for signoff/sample_hold.toml. The plan estimated 50 to 60 minutes for the finished project, and the aim is 30 minutes, so CI is about twice the estimate and 13 minutes inside the 120-minute limit. The extracted core roughly doubles every whole-circuit run. In this run the sfdr run at ss_hot took 29 minutes and the agreement run 34 minutes on the loaded machine, and the agreement run started only after 60 minutes, which sets the length of the stage. The 81 model runs took 59 to 88 CPU seconds each. The whole-circuit benches carry time-outs of 60 to 120 minutes.
