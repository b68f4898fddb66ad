# Simulation cost and accuracy: design failures

## CI at the edge of its time limit

The landing CI of the finished IP took 6,926 s of its 7,200 s limit on 8 cores. Summed over the run folders of signoff/sample_hold.toml, the runs took 792 minutes of wall time on a loaded machine, about 1.4 times their CPU time:

| Bench | Runs | Minutes |
|---|---|---|
| mismatch | 20 | 201 |
| sfdr | 4 | 177 |
| model | 81 | 121 |
| startup | 4 | 75 |
| function | 4 | 60 |
| stability | 4 | 48 |
| settling | 4 | 45 |
| agreement | 1 | 34 |
| faults | | 12 |
| noise, phase_timing, flow | | 18 |

Device evaluation sets the cost of every whole-circuit run, about 6.5 ms per Newton iteration, and the phase edges set the time points rather than the maximum step. signoff starts the runs in the order of the rows, so the agreement run waits behind every sfdr, settling, noise, mismatch, stability, start-up and model run, and it ends the stage. Every whole-circuit deck also spent 18 samples (900 ns) after the divider release before its first read, a figure kept from the first circuit, which needed 900 ns of clocking to bring its common mode in.

We made four changes:

- The sfdr, mismatch and settling decks now read from the sixth sample after the release (470 ns), and their stimuli and ends moved 600 ns earlier. The stability and noise decks read their ties at 545 ns instead of 1045 ns, 390 ns after their reset release.
- The whole-circuit decks include benches/whole_circuit.sp, which sets trapezoidal integration at reltol 3e-4. The block benches and the model's block decks keep gear at 1e-4.
- The block benches and signoff/core.toml start once the long configuration has started its agreement run, and fill the cores that its tail leaves idle.
- `.ci/run` prints the wall time of every bench summed over its run folders.

The clean-clone CI of commit 5f0bd8b with these changes is green, with both configurations at SIGNOFF PASS, but it took 5,515 s (92 minutes) and the bench run times summed to 669 minutes, against the budget of 60 minutes and 400 minutes. From minute 55 on, the numerical-spread runs below shared the machine at low priority, so the tail of that run (agreement, function, faults, block benches, core) is longer than it would be alone. By the processes' own accounting the CI's simulations took 476 CPU minutes, against about 565 before:

| Bench | Runs | CPU minutes | Before (about) |
|---|---|---|---|
| model | 81 | 125 | 86 |
| sfdr | 4 | 82 | 126 |
| mismatch | 20 | 72 | 144 |
| startup | 4 | 46 | 54 |
| function | 4 | 42 | 43 |
| agreement | 1 | 23 | 24 |
| stability | 4 | 18 | 34 |
| settling | 4 | 18 | 32 |
| core_hold | 3 | 17 | |
| phase_timing, with its planted fault | 8 | 18 | |
| block benches | 24 | 12 | |
| noise, model fault | 2 | 4 | 6 |

The "before" column is the landing CI's run-folder minutes divided by 1.4. With every core busy a run takes 1.3 to 1.5 times as long as on an idle machine, in CPU time as well as in wall time (a model run at tt took 65 CPU s alone and about 100 in CI). The run-folder sum stays above the CPU sum mainly because each model run spent a further 28 s in Python (next sections but one) and because the tail shared the machine. The agreement run started at minute 55, after 363 CPU minutes of runs queued ahead of it, and the model runs alone, which grew with the channel gains, are a third of those. In this run each CPU minute queued ahead of the agreement delayed its start by about 0.15 minutes of wall time. For CI to end within 60 minutes with the agreement's 23 CPU minutes and the planted faults after it, the runs ahead of the agreement must stay under about 210 CPU minutes, against 363 now (model 125, sfdr 82, mismatch 72, start-up 46, stability 18, settling 18, noise 2). Even without the model runs the rest would exceed it, so the budget needs cheaper whole-circuit decks as well as cheaper model runs. None of the levers tried here gives that, and the budget stays on the pending list.

## Numerical spread

Before any deck or setting changed, the sfdr, settling, mismatch and function benches were run at tt and ss_hot with the decks and settings of commit 983ee45 (present), with the maximum step halved (tmax / 2) and with reltol divided by ten (reltol / 10), all on the extracted core (`make spread` repeats this; the runs here were started by hand from the same generated configurations). The stability and start-up benches were run once each way at tt and the noise bench at ss_hot. The spread of a figure is the larger distance of the two variants from the present value. The column "new" is the figure with the shorter pre-rolls and trapezoidal integration, from the clean-clone CI run of commit 5f0bd8b, and for the mismatch samples at ss_hot, which CI does not run, from a `signoff sim` run of the same decks. The stability run with the step halved failed (last section), so the margins' spread comes from the reltol run alone.

| Figure | Corner | Present | tmax / 2 | reltol / 10 | Spread | New | Move | Inside |
|---|---|---|---|---|---|---|---|---|
| SFDR (dB) | tt | 76.7189 | 76.7118 | 76.6853 | 0.0336 | 76.6321 | -0.0868 | no |
| SFDR (dB) | ss_hot | 66.9371 | 66.9072 | 66.917 | 0.0299 | 66.9181 | -0.019 | yes |
| HD3 (dBc) | tt | -90.3397 | -90.3158 | -90.0772 | 0.2625 | -90.1243 | 0.2154 | yes |
| HD3 (dBc) | ss_hot | -80.1227 | -80.184 | -79.8544 | 0.2683 | -79.5597 | 0.563 | no |
| Power (mW) | tt | 1.98607 | 1.98618 | 1.98622 | 0.000148 | 1.9866 | 0.000528 | no |
| Settling error (%) | tt | 0.0128782 | 0.01287 | 0.0128875 | 9.3e-06 | 0.0128879 | 9.7e-06 | no |
| Settling error (%) | ss_hot | 0.0148855 | 0.0148817 | 0.0148272 | 5.83e-05 | 0.0149331 | 4.76e-05 | yes |
| Offset difference, sample 1 (uV) | tt | 88.324 | 88.5352 | 90.7501 | 2.4261 | 91.6032 | 3.2792 | no |
| Offset difference, sample 2 (uV) | tt | 93.6019 | 93.8251 | 95.8922 | 2.2903 | 98.5729 | 4.971 | no |
| Offset difference, sample 1 (uV) | ss_hot | 314.724 | 314.869 | 316.212 | 1.488 | 317.087 | 2.363 | no |
| Offset difference, sample 2 (uV) | ss_hot | 299.006 | 297.821 | 300.263 | 1.257 | 300.984 | 1.978 | no |
| Image spur, sample 1 (dBc) | tt | -79.3821 | -79.5079 | -79.3654 | 0.1258 | -79.3301 | 0.052 | yes |
| Image spur, sample 2 (dBc) | tt | -83.8755 | -83.725 | -83.8256 | 0.1505 | -83.9617 | -0.0862 | yes |
| Image spur, sample 1 (dBc) | ss_hot | -73.5958 | -73.5491 | -73.5129 | 0.0829 | -73.5245 | 0.0713 | yes |
| Image spur, sample 2 (dBc) | ss_hot | -77.4665 | -77.465 | -77.3644 | 0.1021 | -77.3904 | 0.0761 | yes |
| Skew, sample 1 (ps) | tt | 7.0561 | 6.95408 | 7.0696 | 0.10202 | 7.09799 | 0.04189 | yes |
| Skew, sample 1 (ps) | ss_hot | 13.4415 | 13.5289 | 13.5722 | 0.1307 | 13.5463 | 0.1048 | yes |
| Function error (mV) | tt | 1.68279 | 1.68612 | 1.69145 | 0.00866 | 1.69331 | 0.01052 | no |
| Function error (mV) | ss_hot | 2.6869 | 2.68867 | 2.69404 | 0.00714 | 2.69465 | 0.00775 | no |
| Phase margin (deg) | tt | 76.1691 | - | 76.1672 | 0.0019 | 76.193 | 0.0239 | no |
| CMFB margin (deg) | tt | 99.933 | - | 99.9328 | 0.0002 | 99.9442 | 0.0112 | no |
| Noise (uV) | ss_hot | 131.84 | 131.841 | 131.843 | 0.003 | 131.803 | -0.037 | no |
| Start-up common mode (mV) | tt | 0.3786 | 0.3819 | 0.3825 | 0.0039 | 0.381 | 0.0024 | yes |

At tt the SFDR is set by the fs/2 spur of the channels' offset difference, near -76.7 dBc, and at ss_hot by the same spur near -66.9 dBc. The tolerance of the SFDR is therefore stated at that spur's level: the spread is 0.034 dB at -76.7 dBc (tt) and 0.030 dB at -66.9 dBc (ss_hot), or about 0.4% of the spur's amplitude. The shorter record alone moves the SFDR by 0.021 dB at tt and 0.015 dB at ss_hot, inside that tolerance. Trapezoidal integration moves it by another 0.066 dB at tt, outside it.

The spreads are small. Halving the step moved no figure by more than 0.03 dB, 1.2 uV or 0.004 mV, and dividing reltol by ten moved the offset difference by up to 2.4 uV and the function error by up to 0.009 mV. The margins and the noise barely move either way (0.002 deg, 0.0002 deg and 0.003 uV). Measured against these spreads, most changes fail:

- Inside the spread: the SFDR at ss_hot, the HD3 at tt, the image spur and skew at both corners, the settling error at ss_hot and the start-up figure.
- Outside it: the SFDR at tt (-0.087 dB, 2.6 times its spread), the HD3 at ss_hot (0.56 dB, 2.1 times), the power (0.5 uW, 3.6 times), the settling error at tt (1.04 times), the offset difference of the mismatch bench (2.0 uV to 5.0 uV, 1.4 to 2.2 times), the function error (0.011 mV and 0.008 mV, 1.2 and 1.1 times), the phase and CMFB margins (0.024 deg and 0.011 deg, 13 and 56 times) and the noise (0.037 uV, 12 times).
- Runs of the shifted decks with gear integration show that the shorter pre-rolls alone already move the settling error at tt (1.3e-5 points), the noise (0.014 uV), the phase margin (0.015 deg) and the offset difference of mismatch sample 2 at ss_hot (1.8 uV against 1.3 uV) outside their spreads, because the ties and the held levels are read earlier in the start-up tail. The sfdr pre-roll and the mismatch pre-roll at tt stay inside.

Every move is far inside its row's margin, the largest relative move being 0.6% of the function error. For the function error and the offset difference, the figures with trapezoidal integration lie within 0.002 mV and 0.7 uV to 2.7 uV of the reltol / 10 values, nearer than the present figures at most points, so the present settings carry an error of about the size of these moves. By the rule that a change must keep each figure inside the spread of its present value, the integration change and the pre-rolls of the settling, stability and noise decks are not accepted yet, and the pending list says so.

## Pre-roll

The sfdr runs of the present decks record every held sample from the release on, so the SFDR could be computed from the same waveform with the record starting at any sample:

| Record starts at sample | SFDR at tt (dB) | SFDR at ss_hot (dB) |
|---|---|---|
| 2 | 76.523 | 66.781 |
| 4 | 76.664 | 66.896 |
| 6 | 76.698 | 66.922 |
| 8 | 76.711 | 66.931 |
| 12 | 76.718 | 66.935 |
| 18 | 76.719 | 66.937 |

The early samples still carry the start-up tail of the common-mode loop, which leaks into the fs/2 spur. From the sixth sample on the record differs from the present one by 0.021 dB at tt and 0.015 dB at ss_hot. An even start keeps both channels on the same input phases. The start-up run at tt and its two spread runs keep their deck length; only the sfdr, mismatch, settling, stability and noise decks were shortened.

## Integration method

Over the sfdr deck's first 600 ns at tt, trapezoidal integration at reltol 3e-4 took 14,031 Newton iterations against 22,431 for gear at 1e-4 (gear at 3e-4: 17,168; trapezoidal at 1e-4: 18,125). Over the function deck's first 600 ns it took 16,070 against 23,709. No run at any corner stopped on a time step. Every CI run of the whole-circuit benches at the four locked corners finished with it.

## Model runs grew with the channel gains

Fitting each channel's gain needs four more held samples at 0.45 V in the channels deck, because a held level that follows a full-scale step of the other channel, or of its own output, is off by up to 0.4 mV at tt. A model run grew from 59 to 88 CPU s to about 100 CPU s, 80 of them in the channels deck. Trapezoidal integration, a looser reltol or trtol in that deck moved the channel offsets by 15 uV to 19 uV or the skew by 7 ps to 10 ps, against a numerical error of 3.8 uV and 1 ps, and reltol 2e-3 moved the model's SNDR by 0.3 dB at tt with mismatch sample 1, so the deck keeps gear at 1e-3. Skipping the extra operating-point iterations and a coarser noise grid saved about 4 CPU s a run.

## Model runs lost 19 s in the noise reader

In the CI run of commit 5f0bd8b a model run took about 2.5 minutes of wall time for about 1.7 CPU minutes of simulation. The run folders' file times showed 28 s between the end of the hold-loop deck and the start of the input-switch deck, spent in Python. The reader of the .noise prints compared every device name with every other one, about 9 s for each of the hold-loop deck's two prints of some 20,000 lines. It now looks each name up by its own prefixes, which gives the same totals and device shares on the CI run's prints (eight files compared) in 0.1 s. That saves about 19 s of every model run, some 26 minutes of summed run time, which no full CI run has measured yet.

## Stability deck failed with the step halved

The stability deck of commit 983ee45 with its maximum step halved (0.1 ns) stopped at tt with "step overshoot not measured". The held loop's 4 mV step overshoots by only 0.003% at tt, and with the finer step the peak over the 18 ns window did not exceed the final value, so the overshoot read zero and the deck failed as it is written to. The phase margin's spread is therefore taken from the reltol run alone. The step cross-check of the margin needs a reading that tolerates a loop without overshoot; it is not changed here.
