# Core layout: design failures

The core is drawn by layout/core.py as rows of PCells with a routing channel above each row, Metal5 trunks beside the rows for nets of more than one row, and the sampling capacitors of both channels in one array of unit MIMs. The figures below are from core_hold on the extracted core unless the schematic is named.

## Top plates shorted to the dummy ring

The first LVS of the whole core reported 62 sg13_lv_pmos against 64 in the schematic. In the extracted netlist every sampling top plate sat on vss, so the two top-plate switches of each channel had become parallel devices and were merged. The inner edges of the TopMetal1 ring that ties the dummy units together were computed one unit width too far in, so the ring covered the outer active columns. The edges are now taken from the dummy units' own plates, and LVS matches with 197 devices and 28 ports.

## Channel offsets from long parallel routes

The first extracted run at tt (samples from 1.2 us) held -8.5 mV on channel A and +5.6 mV on channel B with zero input, where the schematic holds 0.0 mV. The held error was 10.7 mV on A and 9.8 mV on B against 5 mV. Magic found large couplings between tracks and trunks that ran next to each other for 200 um to 400 um:

| Nets | Coupling |
|---|---|
| otap, otan | 156 fF |
| otap, phi1 | 27.8 fF |
| sumn, phi2eb | 11.6 fF |
| outap, phi1b | 8.7 fF |

A phase edge that lands on a held output or a floating top plate through such a coupling stays on it as an offset. Regrouping the rows so that the OTA sits between the flip-around and CMFB rows gave 9.3 mV on A and 2.4 mV on B. Every net that carries a held or sampled value now runs between two vss shield tracks in each channel and between two shield trunks, which leaves at most 0.2 fF from any phase line to a held output. The error at tt then fell to 4.3 mV on A and 2.0 mV on B.

## Unequal channels

Only one side of the core had trunks for the shared nets, and a net of channel B that had array pins left of the axis was sent to the left trunk. Channel A's bootstrap nodes carried 3 fF to 8 fF more than B's, phi1e had 29 fF against 60 fF on phi2e, and B's n-side bottom plate had 289 fF against 205 fF on A's. At ff_cold the row missed at 6.8 mV on A, while the schematic gives 3.2 mV. The tracks of the two channels are now assigned in mirror pairs, each phase line has a trunk on both sides, a channel net goes to its own channel's side, and the array's columns are drawn as mirror images about the axis. The largest difference left between the channels is 9 fF on the n-side sampling plates, out of about 200 fF, which comes from the column order. ff_cold still gave 5.9 mV on A.

## Output switch still open when phi2 falls

At ff_cold channel A's output moved by 3.0 mV in the 0.3 ns between phi2e and phi2 falling, against 0.9 mV on the schematic. The boosted gate of the output switch carried 29 fF of wiring and the boost capacitor's top plate 21 fF, because both ran on tracks above every trunk of the channel and across the whole bootstrap cell. The gate therefore fell too slowly through its quarter-width discharge device, and the switch was still conducting when the flip-around switch opened. The bootstrap devices are now ordered around the boosted gate, and each row's inner nets take the tracks nearest to it. This cut the output switch's gate to 8.7 fF and its top plate to 8.6 fF, and ff_cold gave 2.8 mV on A and 3.9 mV on B. The OTA's fold nodes were also moved off the side trunk to a riser between the two OTA rows (221 fF down to 137 fF), which alone did not change the result (6.2 mV).

## Slow settling tail from the bias lines

The whole-circuit settling bench was run on the extracted core from a scratch configuration that lists core with its layout. At ss_cold it gave 0.041% against 0.007% on the schematic, and at tt 0.020% against 0.0067%. The error was a tail of about 0.2 mV that decayed over some 40 ns, positive on channel A and negative on B. Grounded loads of the extracted size on the OTA outputs and fold nodes, on the CMFB nets, on the summing nodes and plates, or on the bias and reference lines each left the schematic between 0.006% and 0.0075% at ss_cold. With every coupling capacitor of the extracted core moved to ground the run gave 0.0054%, and with only the 111 couplings that touch vbn, vbnc, vbp, vbpc, vcmi and vocm moved it gave 0.0093%. The largest of these was 39.5 fF from phi2b to vbn, with no partner on phi1b, so every phi2b edge kicked the tail bias and the CMFB reference, and the bias generator took tens of nanoseconds to recover. The bias and reference lines are now shielded like the held nets, which leaves them coupled only to their own devices (vbn to the tail node, vbnc and vbpc to the cascodes). Settling at ss_cold is now 0.0098%, and core_hold gives 3.3 mV at tt, 4.0 mV at ss_hot and 3.9 mV at ff_cold.

## Switch row too wide after the boosted pairs

The schematic revision replaced the PMOS top-plate and summing-node switches with boosted NMOS pairs and added reset clamps, two delay inverters for the flip-around enables, and ports for the CMFB phases and the output-switch enables. In the first drawing the top-plate pairs and clamps went into the row of the output switches, and the summing-node pairs and inverters into the flip-around row. Those rows grew to 588 um and 644 um, and the core to 311,650 um² from 211,833 um². It passed sign-off, but core_hold gave 1.19 mV on A and 2.00 mV on B at tt, where the schematic gives 1.10 mV and 1.18 mV. The results at the other corners were 1.95 mV and 3.17 mV at ss_hot, 0.91 mV and 1.39 mV at ff_cold.

Channel B's extra error came with an unbalanced coupling in the sampling array. The column order put B's p columns next to A's n columns, with no partner between A's p and B's n columns:

| Nets | Coupling | Mirror pair |
|---|---|---|
| a top n, b top p | 5.8 fF | 0.09 fF |
| a bottom n, b bottom p | 3.3 fF | 0.09 fF |

When one channel returns its top plates to vcmi, they jump in common mode, and such a coupling turns the jump into a differential kick on the other channel. The columns are now ordered a_p, b_p, b_n, a_n and mirrored, so each channel's plates face only the other channel's plates of the same side. Channel B's own p and n plates now face each other (6.2 fF on the top plates), which acts on both sides alike. The switch row was also split in two, with the top-plate pairs, clamps and summing-node pairs next to the array and the output switches above them. The widest row is now 444 um, the area 238,184 um², and the total wiring capacitance 8,025 fF against 9,717 fF. Both changes went into one run, so their shares of the result are not separated:

| Corner | A, drawn | B, drawn | A, schematic | B, schematic |
|---|---|---|---|---|
| tt | 1.38 mV | 1.66 mV | 1.10 mV | 1.18 mV |
| ss_hot | 2.46 mV | 2.62 mV | 1.77 mV | 1.93 mV |
| ff_cold | 0.72 mV | 1.35 mV | 0.79 mV | 0.89 mV |

Some p and n differences are still left. Channel A's p plates lie in the outer columns beside the dummy ring (128 fF to vss on the top plate against 110 fF on the n side). The held outputs carry 91 fF on p and 63 fF on n, because the p trunk lies further out, and otan carries 524 fF against 476 fF on otap.

## Systematic offset difference from unequal top-plate strays (not yet repaired)

On the extracted core the largest spur of the sfdr bench is at fs/2 at every corner, without any mismatch: -76.7 dBc at tt and -66.9 dBc at ss_hot, where the schematic gives 81.2 dB SFDR. With mismatch, the mean of the signed offset difference A - B over 20 samples is -122 uV at tt, -337 uV at ss_hot, -279 uV at ss_cold and +52 uV at ff_cold, and at ss_hot 5 of the 20 samples put the fs/2 spur above -64 dBc (worst -62.6 dBc, 473 uV).

Cause: each top-plate track runs between that net's two mirrored columns of the array, so its length follows the column order a_p, b_p, b_n, a_n. Channel A's p-side top plate carries 128.5 fF to vss against 110.3 fF on its n side (18.2 fF more), and channel B's 118.2 fF against 112.8 fF (5.4 fF more). In hold the summing nodes sit at a common mode away from vcmi, where the top plates were charged in track, so each channel takes a differential offset in proportion to its own p - n difference, and the two channels differ. A scratch run at ss_hot with 12.8 fF added from A's n-side top plate to vss in the extracted netlist moved A's offset by +340 uV in both samples tried and left B's within 5 uV: A - B went from -315 uV to +21 uV (sample 1) and from -299 uV to +39 uV (sample 2). The step of about 27 uV per fF points to a summing-node common mode some 80 mV from vcmi at ss_hot.

Fix, to be drawn and run at every corner with mismatch: give all four top-plate tracks the same length and neighbours (each track carried across the whole array, the shorter ones extended on their own shields), so that the strays of the p and n sides match in both channels; and find why the summing-node common mode in hold sits so far from vcmi at ss_hot (not traced; the output common mode is known to sit 20 mV to 30 mV below vocm at tt), since a smaller distance shrinks the offset whatever strays are left.
