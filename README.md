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

The core (OTA, CMFB and both channels) is drawn by layout/core.py, passes DRC and LVS, and returns to every whole-circuit bench as its extracted netlist. Bias, reference, phase generator and the control gates are schematics with estimated wire loads. Every figure below is from the CI run of commit 5f0bd8b on a clean clone with an empty HOME (2026-12-21), in which signoff/sample_hold.toml and signoff/core.toml both ended SIGNOFF PASS.

| Row | Limit | tt | Worst corner | Netlist | Bench |
|---|---|---|---|---|---|
| SFDR, 0.9 Vpp at 4.84375 MHz | at least 64 dB | 76.63 dB | 66.92 dB at ss_hot | extracted | sfdr |
| Hold settling error at 40 ns | at most 0.05% | 0.01289 % | 0.01493 % at ss_hot | extracted | settling |
| Output noise, sampling plus hold (.noise estimate) | at most 200 uV | judged at ss_hot only | 131.8 uV at ss_hot | extracted | noise |
| OTA phase margin in hold | at least 60 deg | 76.19 deg | 69.87 deg at ff_cold | extracted | stability |
| CMFB loop margin | at least 55 deg | 99.94 deg | 91.30 deg at ss_cold | extracted | stability |
| Output common mode at 1.5 us | at most 10 mV | 0.381 mV | 2.967 mV at ss_cold | extracted | startup |
| Power at 20 MS/s | at most 3.6 mW | 1.987 mW | judged at tt only | extracted | sfdr |
| Strobed output against sampled input, with the control gates | at most 5 mV | 1.693 mV | 2.695 mV at ss_hot | extracted | function |
| Strobes missing their own channel's held sample (own row) | 0 | 0 | 0 at every corner | extracted | function |
| Interleave image spur, worst of 20 mismatch samples | at most -60 dBc | -72.25 dBc | judged at tt only | extracted | mismatch |
| fs/2 spur from the offset difference, worst of 20 samples (own row) | at most -64 dBc | -66.95 dBc | judged at tt only | extracted | mismatch |
| SNDR, 4096 samples, worst of 20 mismatch samples | at least 56 dB | 64.88 dB | 61.29 dB at ss_hot | model | model |
| Model SFDR against transistor SFDR, same input | at most 3 dB | 0.20 dB | judged at tt only | model and extracted | agreement |
| Control logic testbench failures, unknown outputs in the reset test | 0 | 0, 0 | not a corner | RTL | logic |
| Routing violations, worst setup and hold slack (slow and fast, 5% derate) | 0, at least 0 ns | 0, 3.466 ns, 0.269 ns | not a corner | routed | flow |

The SFDR at every corner is set by a spur at fs/2 from an offset difference between the drawn channels (about 95 uV at tt, 285 uV at ss_hot), which the model reproduces; the datasheet gives the cause found so far. The core measures 238,184 um2. The model now fits each channel's gain (-0.058% on A and -0.054% on B at tt).

The datasheet (doc/datasheet.md) has every row at every corner, the timing of hold, strobe and ready, the model and control logic, the mismatch, full-scale and crossed-corner runs, the layout and the limits of use.

![Output spectrum at tt, extracted core, CI run of commit 5f0bd8b](doc/plots/spectrum_tt.png)

## Use

The project needs ngspice 45, the IHP SG13G2 PDK under `$PDK_ROOT`, KLayout's Python module in `$PYTHON_EXE`, Python 3 with `venv`, Icarus Verilog, Yosys, OpenROAD with OpenROAD-flow-scripts under `$FLOW_HOME`, and `signoff`, the sign-off tool that judges every bench against the specification's limits. The last line of a `signoff run` gives the verdict, and only SIGNOFF PASS is signed off. Both commands below make their own Python environment in `build/venv` on a fresh machine.

| Command | What it does |
|---|---|
| `make layout` | Draws the core into build/layout/core.gds with `$PYTHON_EXE` (a Python with the klayout module) |
| `make control` | Synthesises rtl/control.sv with Yosys and writes its gate-level SPICE to build/control/control.sp |
| `make flow` | Takes rtl/control.sv through the PDK's OpenROAD flow at its slow and fast corners |
| `make spectrum CORNER=tt` | Runs the whole circuit with the extracted core on the sfdr bench at one corner, prints its SFDR, SNDR and power, and writes doc/plots/spectrum_CORNER.png |
| `make test` | Runs the measurement code's tests, `signoff run` on every configuration in signoff/ and the block benches at every corner, then prints the run time of every bench |
| `make crossed` | Runs each block's shortest bench at the crossed corners of benches/crossed.toml |
| `make fullscale` | Runs the sfdr bench with a 1.0 Vpp input at ss_hot and ss_cold |
| `make mismatch-corners` | Runs the mismatch bench with 20 samples at ss_hot, ss_cold and ff_cold |
| `make sfdr-sample SAMPLE=N` | Runs the sfdr bench with mismatch samples 1 to N at tt |
| `make release` | Runs the release bench at ss_cold and prints the first valid sample after an early and a late divider release |
| `make spread` | Runs the whole-circuit benches at tt and ss_hot as committed, with the maximum step halved and with reltol divided by ten, for their numerical spread (about 11 CPU hours) |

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

`signoff/pending` lists every row and part that is not met or not built, with its reason and best figure, and CI prints it. Every row of the specification is built and met. The list holds the plan budgets that the circuit still misses (OTA gain, headroom at one crossed corner and slew, output pedestal, channel offset difference against its 80 uV budget, bootstrap device voltage and in-loop switch resistance at crossed corners), the CI budget, and the accuracy rule that the latest CI change does not yet meet.

## CI

`.ci/run` checks the tools, makes the Python environment and runs `make test`. The long configuration, signoff/sample_hold.toml, starts first. The block benches and signoff/core.toml wait until it has started its agreement run, the last long run that signoff queues, and then fill the cores that its tail leaves idle. Each stage prints its time, and at the end `make test` prints the wall time of every bench summed over the run folders that signoff leaves, and the total against a budget of 400 minutes. A run folder whose time cannot be read fails the step.

In a fresh clone of commit 5f0bd8b with an empty HOME on 8 cores, CI took 5515 s (92 minutes), against a budget of 60 minutes: 31 s for the Python environment, 18 s for pytest, 5453 s for signoff/sample_hold.toml, and beside its tail 878 s for signoff/core.toml and 414 s for the block benches. The numerical-spread runs shared the machine at lower priority from minute 55 on, which lengthened the tail. The bench run times summed to 669 minutes, against 400:

| Bench | Runs | Minutes |
|---|---|---|
| model | 81 | 199.9 |
| sfdr | 4 | 85.4 |
| mismatch | 20 | 76.6 |
| function | 4 | 73.5 |
| startup | 4 | 47.3 |
| core_hold (signoff/core.toml) | 3 | 39.4 |
| block benches | 24 | 37.0 |
| agreement | 1 | 33.3 |
| phase_timing | 4 | 20.3 |
| stability | 4 | 19.2 |
| settling | 4 | 18.6 |
| planted faults | 6 | 10.8 |
| flow, noise, logic | 3 | 7.8 |

The landing CI before this change took 6926 s. The sfdr, mismatch and settling decks now read from the sixth sample after the divider release instead of the 18th, the stability and noise decks read their ties at 545 ns, and the whole-circuit decks use trapezoidal integration at reltol 3e-4. These cut the simulations from about 565 to 476 CPU minutes, but the 80 model runs grew to about 100 CPU s each with the channel gains, and signoff starts the agreement run only after them. The failure notes on simulation cost and accuracy give the numbers, the numerical spread of every whole-circuit figure and the moves that the changes made.
