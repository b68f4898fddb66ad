Design review
=============

The plan was reviewed before design work by reading and hand calculation, one pass for each kind of
failure (ordinary operation; limits, errors and mode changes; budgets) and one for faults of any
kind. A second reading of the plan and the specification added the cases S1 and S2. The first
circuit was then read deck by deck with extra runs on a copy (C1 to C8), and the revised plan with
the drawn core, the control logic and the model was read against timed runs on a copy (R11 to R15).
The finished circuit was read again block by block, with its CI timed and its extraction compared
net by net between the channels (C9 to C17), and revision 3 of the plan was read against hand
calculations and short runs on a copy (R16 to R20). Rows whose fix belongs to a later part of
revision 3 say what they wait for. The last column names the bench or run that covers the case; the
datasheet gives the figures and the runs that made them.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - At ss_cold (1.08 V, -20 C) a transmission gate carrying the OTA output near vocm has both
       devices below threshold and reaches kilohms, which puts a signal-dependent pole near the
       crossover of the hold loop.
     - high
     - Flip-around and output switches are bootstrapped. vcmi is 0.80 vdd, so the PMOS summing-node
       and top-plate switches get about 0.3 V of overdrive. In-loop resistance at most 300 ohm over
       the swing at ss_cold.
     - ``switch_ron`` bench at every corner; ``settling`` and ``phase_margin`` rows at ss_cold
   * - R2
     - A transmission-gate output switch leaves a signal-dependent charge on the sub-ADC load, about
       20 mV differential at the ends of the swing.
     - high
     - Small bootstrapped NMOS output switch with nearly constant charge. Benches read the output
       after the switch opens, as the sub-ADC does.
     - ``function`` bench prints ``pedestal_pos_mv``, ``pedestal_neg_mv`` and ``pedestal_span_mv``;
       ``function`` and ``sfdr`` read after the switch opens
   * - R3
     - A 20 uA ladder with 20 pF per tap settles in 460 ns to 550 ns, so vocm is still 14 mV to 44 mV
       short at 1.5 us and the output common mode misses its 10 mV limit.
     - high
     - Ladder at about 40 uA with a few pF of decoupling, slowest mode at most 300 ns at ss_cold. CMFB
       refresh ratio at least 0.2.
     - ``startup_cm`` row at every corner; ``startup`` prints ``vocm_error_mv``;
       ``reference_settle`` bench
   * - R4
     - The noise budget left out the output switch's kT/C on the sub-ADC load and used 2kT/Cs for
       sampling instead of 2kT/(beta Cs). The real total was 186 uV to 200 uV.
     - high
     - Cs of 3.0 pF per side and 1.5 pF of the IP's own MIM on each channel output behind the output
       switch. Budget 127 uV.
     - ``noise`` row at ss_hot, from .noise at the sub-ADC load with each contribution printed
   * - R5
     - A noise factor of 1.5 does not fit current sources forced to high gm/Id by the headroom plan.
     - medium
     - Budget with n_f = 2.2.
     - ``noise`` bench prints the OTA contribution and the input pair's share
   * - R6
     - With gm/Id of 14 the output cascodes enter triode at the 0.315 V extreme at ss_cold, and A0
       falls to about 55 dB at the peaks.
     - medium
     - Output-stack devices at most 0.10 V saturation voltage at ss_cold with 30 mV margin at the
       peaks. A0 at least 70 dB mid-scale and 60 dB at the peaks.
     - ``ota_gain`` bench prints A0 at vocm and at 0.225 V per side; ``sfdr`` row at ss_cold
   * - R7
     - The boosted gate reaches about 2.1 V at ff_cold, beyond the old stress rule.
     - medium
     - Vgs, Vgd and Vds of every device at most 1.45 V, with a cascode on the gate discharge path.
       Gate-to-bulk and drain-to-bulk exceed it by design and are written down in the datasheet.
     - ``bootstrap_stress`` bench, read at ff_cold
   * - R8
     - Summing nodes, the CMFB node, boosted gates and held outputs reach DC only through capacitors,
       so .ac and .noise operate on a dead circuit. A margin read from ties and a linearised
       operating point needs a check that does not rest on them.
     - medium
     - Phase state from the DC levels of clk and rst_n. Each capacitor-only node is tied by a
       bench-only noiseless path to its voltage at the same instant of a transient in the same deck,
       and .noise runs from 1 kHz to 100 GHz. The planned 1 Tohm ties were swamped by gate and
       junction leakage, so the hold loops use 10 Mohm resistor pairs and the boosted gates 1 Mohm.
       The stability transient also steps the held loop by 4 mV at the loop break and reads the
       overshoot of the OTA output, with the time step held near 25 ps over the response.
     - ``stability`` and ``noise`` benches print ``op_mismatch_mv`` and fail above 5 mV; ``stability``
       prints ``overshoot_pct``, ``pm_step_deg`` and ``pm_step_difference_deg`` at every corner
   * - R9
     - CI takes about twice the old estimate.
     - medium
     - Short benches, model runs within one CPU minute, faults aimed at short benches.
     - ``.ci/run`` prints the time of each stage; the README records them. The CI run of commit
       0f49ae3 took 107 minutes against the plan's 50 to 60 (model runs 59 to 88 CPU seconds), inside
       the 120-minute limit
   * - R10
     - Output switches opened on the same edge as the feedback switches pick up flip-around charge,
       and a p/n difference leaves a channel offset difference of 0.5 mV to 0.7 mV (fs/2 spur near
       -62 dBc).
     - medium
     - Output switches open on the advanced edge while the loop is still closed, before the
       flip-around and summing-node switches.
     - ``mismatch`` prints ``offset_diff_uv`` and ``nyquist_dbc``; ``sfdr`` prints ``nyquist_dbc``
   * - S1
     - The control logic is not part of the whole-circuit runs. If rst_n cleared the strobe toggle
       directly and the divider through its synchroniser, the divider could start an odd number of
       edges late, and strobe_a would fire at the end of B's hold while outa slews.
     - high
     - rtl/control.sv makes each strobe from its own channel's hold signal, sampled on falling clk
       edges, and holds both strobes low until ready. The function deck runs sample_hold with the
       control gates.
     - Own row ``strobe_check`` on the ``function`` bench at every corner (each of the 16 strobes
       after ready must come from its own channel's hold and find that channel's held value); the
       ``logic`` bench checks the same in Icarus, and the planted fault logic_strobe_channel (channel
       B's hold flops fed from hold_a) is caught by it
   * - S2
     - A settling step between channels can start with the load already at its final value, since the
       channel output keeps that channel's previous sample. A slow OTA then passes the bench.
     - high
     - Both channels and the OTA output first hold the opposite full-scale level, then the next
       sample steps by 0.9 V and its hold is extended to 250 ns. Both channels, both polarities,
       worst reported.
     - ``settling`` bench, four cases. A one-off run of this deck at tt (schematic) with the
       friendly order, each load already at its final value, read at most 0.0009% against 0.0061%
       with the worst-load order.
   * - C1
     - The channel offset difference reached 2.27 mV in the worst of 20 mismatch samples at tt, an
       fs/2 spur of -49 dBc that no row judged. The channel charge of the PMOS summing-node switches
       and the kick of the output switches were handed from one channel to the other through the
       summing nodes, which are never reset.
     - high
     - Boosted NMOS pairs for the summing-node and top-plate switches, about a third of the channel
       charge for the same resistance. The loop opens 2.8 ns to 4.8 ns after the sampling edge, so the
       closed loop absorbs the output switch kick. Flip-around switches open 0.15 ns after the
       summing-node switches. Output switch discharge path four times stronger. Worst of 20 samples
       at tt now 214 uV (fs/2 spur -69.5 dBc) on the schematic, and 286 uV (-66.9 dBc, sample 20)
       on the extracted core, of which about -120 uV is a systematic difference of the drawn channels.
     - ``nyquist_spur`` row (``mismatch.nyquist_dbc``, 20 samples at tt). ``make sfdr-sample
       SAMPLE=20`` ran the sfdr bench with samples 1 to 20 at tt on the extracted core: sample 20
       gives 67.4 dB, the worst of the 20 (fs/2 spur)
   * - C2
     - The OTA output stack sat 25 mV in triode at the 0.225 V peaks at ss_hot, A0 there fell to
       40 dB and SFDR to 68.6 dB. Full scale was never run.
     - high
     - PMOS sources widened to 900 um and cascodes to 600 um, cascode gate diodes resized to split
       the headroom. Worst margin over the locked and crossed corners 29.5 mV (fs_hot), SFDR at ss_hot
       81.2 dB on the schematic. On the extracted core ss_hot gives 66.9 dB, set by the fs/2 spur of the
       drawn channels' offset difference, with the third harmonic at -80.2 dBc.
     - ``ota_gain`` at every corner and at the crossed corners (``make crossed``); ``sfdr`` row on the
       extracted core; ``make fullscale`` at 1.0 Vpp on the extracted core: 67.8 dB at ss_hot (third
       harmonic -75.2 dBc) and 70.4 dB at ss_cold
   * - C3
     - The divider holds phi1 under reset, so one CMFB bank is never refreshed, channel A's outputs are
       never connected and channel B holds without having sampled. Released at 1.0 us, the output
       common mode at 1.5 us missed its 10 mV limit (11.9 mV at tt).
     - medium
     - The CMFB gets its own phase lines, which swap on every clk edge under reset. Both output
       switches are closed under reset, and small PMOS clamps hold the top plates at vcmi. The refresh
       banks grew to 200 fF (refresh ratio 0.5).
     - ``startup`` runs a release at 195 ns and one at 1.0 us and reports the worse (``startup_cm``
       row); late release 0.01 mV at tt and 4.1 mV at ss_cold, schematic
   * - C4
     - Phase margin was read only with channel B holding mid-scale, where the OTA is healthiest.
     - medium
     - The stability bench also holds the +0.45 V peak and prints the worse of the two cases.
     - ``phase_margin`` and ``cmfb_margin`` rows on the extracted core
   * - C5
     - A tail with a 30 ns to 60 ns time constant set the settling figure (0.030% at 40 ns at
       ss_hot). At every hold start the folding node kicked vbpc and vbp, which recovered through
       10 uA branches.
     - high
     - vbp and vbpc branches at 70 uA and 40 uA mirrored from a quiet reference node, and vbn with
       its own 60 uA diode. Every bias line recovers within 10 ns. The ota_loop bench read its final
       value inside a CMFB refresh glitch and now reads clear of it.
     - ``settling`` row on the extracted core; ``ota_loop`` block bench
   * - C6
     - With the old tail, a 5.5% slower loop on the extracted core would fail the settling row at
       ss_hot.
     - medium
     - As C5. Routing of the drawn core shields the bias and reference lines from the phase lines,
       whose coupling into vbn had brought the tail back on the first extraction.
     - ``settling`` row on the extracted core (worst 0.0149% at ss_hot); the datasheet shows the
       settling error against time at ss_hot
   * - C7
     - The non-overlap gap was 0.51 ns at ff_cold and 1.04 ns at ss_cold, and phi1b and phi2b were
       never read.
     - low
     - The gap delay starts at the predrivers, and its capacitor is an NMOS gate, whose delay spreads
       less over the corners than a MIM and gate delays. Gap 0.54 ns to 0.94 ns on all four lines at
       the locked and crossed corners.
     - ``phase_gap_min`` and ``phase_gap_max`` rows on ``phase_timing``, with the planted
       ``gap_resistor`` fault
   * - C8
     - ``analyze_tone`` took the tone's bin from a fixed cycle count and never checked it, so a 63-cycle
       record read as 31 cycles printed an SFDR of -139 dB and passed.
     - medium
     - The record's cycle count and length come from the bench's post command, and a record whose
       largest bin is not the named one fails.
     - pytest cases ``test_tone_outside_the_named_bin_is_refused`` and
       ``test_sfdr_refuses_a_record_read_with_the_wrong_cycle_count``
   * - R11
     - The control gates triple the time of every whole-circuit run, and Yosys writes their SPICE in
       its own pin order without supplies.
     - high
     - sample_hold_analog holds core, bias, reference and phase generator with the divider reset as
       a port, and sample_hold adds the gates. Only the function deck runs the gates. synth/gates.py
       writes every instance in the kit subcircuit's pin order with its supplies (33 cells, 536
       transistors with ready at ten periods).
     - ``function`` and ``function_typical`` rows with the gates; the stage times that ``.ci/run``
       prints
   * - R12
     - No model run fits one CPU minute when it is fed by whole-circuit decks.
     - high
     - Block runs of the hold loop alone from a tied operating point, the input switch, and a 246 ns
       transient of phase generator and both channels for skew and offsets. The channel deck ties the
       divider latch through 100 ohm, because with 10 kohm 3 of 20 mismatch samples at tt started with
       channel B.
     - ``model`` bench, 59 to 88 CPU seconds a run in the CI run of commit 0f49ae3; the planted fault
       circuit_model (NMOS cascode-gate diode ten times too narrow) is caught by the own row
       ``model_loop_hd3`` at tt
   * - R13
     - The model's noise makes the agreement row fail at tt, since ngspice transients are noiseless.
     - high
     - The agreement run switches the model's noise off and prints that it is off; model_sndr keeps
       it on.
     - ``model_agreement`` row: 0.23 dB at tt in the CI run of commit 0f49ae3
   * - R14
     - The reset synchroniser moves every deck's timing by two periods.
     - high
     - Every deck without the gates releases the divider just after a falling clk edge, where the
       synchroniser does, and times its stimulus from that release. ready rises ten periods after
       the release, and the function deck runs 16 strobes past it.
     - ``function`` row and ``strobe_check``; ``make release`` at ss_cold finds the held outputs
       valid from the second sample after an early release and the third after a late one, against
       the ninth, which the first strobe after ready reads
   * - R15
     - signoff renames the inner nets of an extracted cell only where the cell is instanced at the
       deck's top level, and ngspice silently makes a new node for a stale name, so the noise ties
       would hold nothing on the extracted core.
     - medium
     - The stability and noise decks instance core at their top level and share one tie include.
       A tied node whose transient never leaves 0 V fails the deck.
     - ``noise``, ``phase_margin`` and ``cmfb_margin`` rows on the extracted core
   * - C9
     - CI took 6,926 s of its 7,200 s limit. The sfdr deck costs about 31 CPU minutes on the extracted
       core, each mismatch sample about 8 and each model run 1 to 1.5, every whole-circuit deck spends
       18 samples before its first read, and signoff queues the agreement run behind all of them.
     - high
     - Pre-rolls cut to 6 samples after the divider release (sfdr, mismatch, settling) and to 390 ns
       after the reset release (stability, noise), trapezoidal integration at reltol 3e-4 in every
       whole-circuit deck, and the block benches and the core configuration run beside the long
       configuration. The simulations then took 476 CPU minutes against about 565, but CI still
       took 92 minutes, and most figures moved by more than their numerical spread (see R18), so
       the fix is open.
     - ``.ci/run`` prints each stage's time and the run time of every bench; pending items
       ``ci_budget`` and ``ci_numerical_spread``
   * - C10
     - The drawn channels' offset difference puts the fs/2 spur between -64 dBc and -62.6 dBc in 5 of
       20 mismatch samples at ss_hot, although the SFDR row, judged without mismatch, passes there.
     - high
     - Open: waits for the equal-channels work of revision 3, which budgets the charge each top plate
       receives between its sampling instant and its read.
     - pending item ``plan_offset_difference``; ``make mismatch-corners`` records the fs/2 spur at
       every corner
   * - C11
     - The model's channel gains were never fitted, so both stayed 0, and the model kept the default
       of any parameter missing from its file.
     - medium
     - The channels deck holds four more samples at 0.45 V and fits each channel's gain from its held
       level against 0 V. The model stops on a missing or an unknown parameter.
     - ``model`` bench printing ``gain_a_pct`` and ``gain_b_pct``; pytest cases in which a missing
       parameter must stop the model
   * - C12
     - The hold-loop deck had no phase generator ahead of the core, so ngspice drew another die for
       it than for the channel deck and the whole-circuit decks.
     - low
     - An unpowered phase generator is placed ahead of the core, in the order of sample_hold_analog.
       Both decks print the OTA's input-referred offset at their operating point, and the bench
       stops when they differ by more than 1 uV. The input-switch sweep has its own draw, as the
       datasheet states.
     - ``model`` bench at every corner and sample
   * - C13
     - The reset test looked at the outputs only while rst_n was low, and missed a ready counter left
       out of the reset branch.
     - low
     - The test releases rst_n with the model's hold signals, looks at every output after every clk
       edge through ready and four strobes of each channel, and counts every unknown output.
     - ``logic_reset`` row; on a copy of the RTL without the counter's reset the test counted 61
       unknown outputs
   * - C14
     - The loop-port joins (sump to ota_inn, sumn to ota_inp, vcmfb to ota_cmfb) carry no wire load.
     - low
     - Open: waits for the equal-channels work, which gives each join a load from its strap length.
     - ``sfdr``, ``settling`` and ``noise`` rows once the loads are in place
   * - C15
     - The power row leaves out the control gates, and the start-up deck could not tell a late release
       that never happened from an early one.
     - low
     - The function deck prints an estimate of the gates' supply power at tt, which the datasheet
       gives beside the power row. The start-up deck requires the divider reset low 5 ns before the
       late release and prints no figure otherwise.
     - ``startup_cm`` row; a copy with the late release moved before the check printed no figure
   * - C16
     - On the extracted core at ss_hot the settling error rises to about 0.03% near 25 ns and decays
       with about 10 ns, which the schematic does not show.
     - medium
     - Open: waits for the equal-channels work, which traces it with runs.
     - ``settling`` row
   * - C17
     - A held output keeps 8.5e-4 (tt) to 2.1e-3 (ss_hot) of the other channel's previous sample,
       four to eleven times the estimate from the feedback factor, and no bench measures it.
     - medium
     - Open: waits for the equal-channels work, which adds a figure for it at every corner.
     - none yet
   * - R16
     - The planned power-down state lets the external reference current charge the iref pin to 3 V to
       4.7 V, and the bias then draws milliamps.
     - high
     - Open: waits for the power-down mode, in which an NMOS shorts the iref pin to vss.
     - none yet
   * - R17
     - The first CI budget (300 CPU minutes, 45 minutes) was below what the rows need.
     - high
     - 60 minutes on 8 cores and at most 400 minutes of summed bench run time, as for C9.
     - ``.ci/run`` stage times and bench run times; pending item ``ci_budget`` (5,515 s and
       669 minutes in the clean-clone CI of commit 5f0bd8b)
   * - R18
     - The planned tolerances were tighter than the simulator's own error, and halving the step alone
       misses the larger error from reltol.
     - medium
     - Each whole-circuit figure's numerical spread was measured at tt and ss_hot with the maximum
       step halved and with reltol divided by ten, and each change of deck length or setting is
       compared with it. ``make spread`` repeats the measurement.
     - the spread table of the failure notes on simulation cost and accuracy; pending item
       ``ci_numerical_spread``
   * - R19
     - A symmetry budget on total strays misses the coupling to the other channel's plates, which
       counts twice, and the sampling-edge lines.
     - medium
     - Open: waits for the equal-channels work, whose budget is on the charge each top plate receives.
     - none yet
   * - R20
     - Drawing bias, reference and phase generator would remove the wire loads between the blocks,
       since no script draws the level above them.
     - medium
     - Open: waits for the drawing of those blocks, whose straps keep floorplan estimates.
     - none yet
