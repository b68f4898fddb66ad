Design review
=============

The plan was reviewed before design work by reading and hand calculation, one pass for each kind of
failure (ordinary operation; limits, errors and mode changes; budgets) and one for faults of any
kind. A second reading of the plan and the specification added the cases S1 and S2. Every fix below
is in the design. The last column names the bench or run that covers the case; the datasheet gives
the figures and the runs that made them.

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
       so .ac and .noise operate on a dead circuit.
     - medium
     - Phase state from the DC levels of clk and rst_n. Each capacitor-only node is tied by a
       bench-only noiseless path to its voltage at the same instant of a transient in the same deck,
       and .noise runs from 1 kHz to 100 GHz. The planned 1 Tohm ties were swamped by gate and
       junction leakage, so the hold loops use 10 Mohm resistor pairs and the boosted gates 1 Mohm.
     - ``stability`` and ``noise`` benches print ``op_mismatch_mv`` and fail above 5 mV
   * - R9
     - CI takes about twice the old estimate.
     - medium
     - Short benches, model runs within one CPU minute, faults aimed at short benches.
     - ``.ci/run`` prints the time of each stage; the README records them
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
     - The control logic goes into sample_hold with ready and one strobe per channel, each strobe
       derived from its own channel's hold signal, and the function bench checks each strobe's
       channel and timing.
     - not built yet; listed as pending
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
