# CI time

## Two-core run of commit c79b623

Commit c79b623 puts the carrier benches on trapezoidal steps and ends the sens and model tones at 1.5 us (design notes, Carrier integration and Tone length). A clean clone of it, with the shared folder beside it, was run as CI runs it, pinned to two cores: `CI=true taskset -c 0,1 bash .ci/run` with an empty HOME, under `/usr/bin/time`, on the 8-core development machine. Two runs of the integration study shared the machine for its first 15 minutes, on other cores, and nothing else after that.

| Part | Wall time |
|---|---|
| install, pytest, `make layout`, `make model` | about 30 s |
| `signoff run signoff/bilowa.toml`, spec | about 2,730 s |
| its three faults | 247 s |
| the four cell configurations | about 100 s |
| whole `.ci/run` | 3,073 s (51 minutes), exit code 0 |
| CPU time, user plus sys | 5,626 s (94 CPU-minutes) |

signoff/bilowa.toml and the four cell configurations each ended `SIGNOFF PASS`, and the three faults were caught. The run is 49 minutes shorter than the two-core run of commit b094db7, which was still in the pattern bench at 91 minutes.

The CPU time of each ngspice run was read from /proc every half second during the run, by a script outside the project, so runs shorter than that are missing and the sum is 5,456 s. The carrier columns give the microseconds of 2.4 GHz carrier in each run.

| Bench | Runs in CI | Carrier (us) a run | CPU a run (s) | CPU in CI (s) |
|---|---|---|---|---|
| pattern | 1 (typ) | 10.05 | 1,538 | 1,538 |
| wake | 3 | 5.05 | 775, 767, 804 | 2,346 |
| sens | 3 | 1.4 | 206, 204, 201 | 611 |
| model (detector block in it) | 3 | 1.4 | 92, 91, 94 | 276 |
| model, rerun by the detector_reference_halved fault | 3 | 1.4 | 78, 79, 79 | 237 |
| startup | 3 | 0 | 88, 83, 89 | 260 |
| ac, gain_mismatch and band_low_mismatch | 120 | 0 | about 0.7 | 80 |
| offset, slicer_offset | 60 | 0 | about 0.6 | 36 |
| detector_step (signoff/detector.toml) | 3 | 1.4 | 17, 17, 17 | 50 |
| power, ac, s11, loop, psr, the other faults and cell benches | 26 seen | 0 | 0.2 to 4 | 22 |

The runs start in the order of the rows, and the locked rows come first, so the three wake runs start before the pattern run and the project cannot change that. The pattern run started 20 minutes in and held one core for 26 minutes, while the other core ran the wake run at fast, startup, the model, the 120 mismatch runs and psr, and then stood idle for the last 3.5 minutes of the spec. The model fault reran its three corners one after the other.

The pattern run took 1,538 s of CPU, 2.5% over the aim of 25 CPU-minutes for one run, and stands in signoff/pending as pattern_cpu. Every other run took at most 13.4 CPU-minutes. On a machine 1.6 times slower, with up to 1.9 times more from runs sharing its memory, the pattern run would take about 78 minutes against its 90-minute time-out, and a wake run about 41 minutes against 60. The whole run would take about 82 minutes there, inside CI's 120.

## Eight-core run of commit 964e79a

Commit 964e79a has the benches of c79b623 and changes only documents, signoff/pending and the datasheet's wake plot deck, which CI does not run. A clean clone of it was run the same way, but on all eight cores (`CI=true bash .ci/run`, empty HOME). It exited 0 after 1,734 s (29 minutes), in 5,508 s (92 CPU-minutes) of user plus sys time, and every configuration ended `SIGNOFF PASS` with the three faults caught. The spec's runs all started at once. The pattern run took 1,494 s of CPU and set the wall time, the three wake runs took 795 to 798 s, the sens runs 177 to 188 s and the model runs 84 to 89 s.

## Earlier runs

A clean clone of commit 9c0a6ea was run as CI runs it (`CI=true bash .ci/run`, empty HOME, the shared folder beside the clone) on the 8-core development machine, with `/usr/bin/time` around it. It ended with exit code 0. `signoff run signoff/bilowa.toml` ended `SIGNOFF OPEN`, open only on model_gain, and the four cell configurations ended `SIGNOFF PASS`. Every bench of signoff/bilowa.toml simulates the extracted core, which holds 83 devices.

| Part | Wall time |
|---|---|
| install (apt and pip, packages already cached), pytest, `make layout` | about 30 s |
| `signoff run signoff/bilowa.toml`, spec | 3,841 s |
| its fault (ac at three corners on the patched copy) | 6 s |
| the four cell configurations | about 70 s |
| whole `.ci/run` | 3,928 s (65 minutes) |
| CPU time, user plus sys | 13,078 s (218 CPU-minutes) |

The carrier benches set the time. Their runs took these wall times with eight runs beside each other:

| Bench | Simulated time | Wall time a run | Runs |
|---|---|---|---|
| pattern | 20.5 us | 63 minutes | typ |
| wake | 10.5 us | 32 minutes | typ, slow, fast |
| sens | 3 us of tone, .noise and ac | 14 minutes | typ, slow, fast |
| startup | 60 ms without carrier | 1 to 2 minutes | typ, slow, fast |

The run is 35 minutes longer than the schematic run of the first circuit, and past the 30-minute aim. The receiver now has 125 devices against 82, and ngspice takes about 14 ps steps on the 2.4 GHz carrier by its truncation-error control (72,000 accepted points a microsecond), so a larger step limit does not shorten the carrier benches (design notes). The runs also slow each other: alone, a wake run at slow took 22 minutes.

After this run the sens bench's tone was cut from 3 us to 2 us, because the detector step settles within 0.1% by 1.4 us after the tone starts. That saves about 14 CPU-minutes. The shorter bench was rerun at the three corners with `signoff sim`, and the sensitivity moved by at most 0.002 dB (-51.472, -52.480 and -50.055 dBm at typ, slow and fast). The figures in the README come from the CI run above.

On a 2-core machine the same work is at least 109 minutes if the CPU time stays at 218 minutes, inside the 120-minute limit by a small margin. The CPU time measured here includes the slowdown of eight runs sharing the memory, so two runs at a time should take less, but this was not measured on two cores. Fewer, wider fingers were not drawn in this step, and the pattern bench alone takes about an hour, so it bounds the wall time on any machine.

The loop bench's estimated core wiring was also set from the core's extraction after this run, and its three corners were rerun with `signoff sim` (least phase margin 89.6, 89.7 and 89.5 degrees at typ, slow and fast, as in the CI run).

The servo bench was also changed after this run, to measure the offset at each corner's own vref and output rest level, and `signoff run signoff/servo.toml` passed with it (0.42, 0.46 and 1.06 mV). The crossings target in the Makefile was changed to stop on a run without figures, which the earlier form could miss. It was not rerun in full.

## Second clean-clone run

Commit 3fb6a23, which carries the shorter sens tone, the loop bench's wiring, the servo bench's rest point and the crossings fix, was run the same way. It ended with exit code 0 after 3,771 s of wall time and 12,573 s (210 CPU-minutes) of user plus sys time. signoff/bilowa.toml ended `SIGNOFF OPEN`, open only on model_gain, with both faults caught, and the four cell configurations ended `SIGNOFF PASS`. The README tables still come from the first run.

## Third clean-clone run

Commit 208f10f, which adds the model bench and the detector-reference fault, was run the same way. It ended with exit code 0 after 3,837 s of wall time. The CPU time was not measured in this run. signoff/bilowa.toml ended `SIGNOFF PASS`, with model_gain at 0.14, 0.37 and 0.05 dB at typ, slow and fast and both faults caught (faults check 198 s). The four cell configurations ended `SIGNOFF PASS`. The README and datasheet tables still come from the run of commit 3fb6a23.

## Carrier benches with a 2 ns step limit

The carrier benches held the time step to 20 ps from start to end, while the carrier is on for only part of each run. The wake and pattern benches now hold it to 2 ns, so ngspice takes 2 ns steps at rest and in the spaces and about 12 ps steps under the carrier, as before (design notes, "Carrier time step"). The sens bench and the model's detector block were also timed with their tone ended at 1.5 us and det averaged from 1.4 to 1.5 us, which the table below shows as after. That cut was not kept: the detector's gate resistor went from 20 to 40 kohm after these runs, which lengthens the gate's time constant from about 0.3 to 0.4 us, and the 1.4 us window was not checked again, so both decks still run their tone to 2 us. They and the detector_step bench keep the 20 ps limit, because their tone starts after 0.1 us and a larger limit there moved the responsivity by up to 0.9% for 3% fewer points.

Each bench was run alone at each corner with `signoff sim CONFIG BENCH --corner X -j 1` under `/usr/bin/time`, before and after the change, on the extracted core (detector_step on the extracted detector). The runs shared the 8-core development machine with up to two more of these runs and with other simulations (load average 4 to 15). CPU is user plus sys of the whole command, which includes about 2 s for the core's extraction.

| Bench | Corner | Carrier (us) before / after | Carrier off at 20 ps (us) before / after | CPU before (s) | CPU after (s) |
|---|---|---|---|---|---|
| wake | typ | 5.05 / 5.05 | 5.45 / 0 | 2,024 | 1,478 |
| wake | slow | 5.05 / 5.05 | 5.45 / 0 | 1,965 | 1,502 |
| wake | fast | 5.05 / 5.05 | 5.45 / 0 | 2,053 | 1,620 |
| pattern | typ | 10.05 / 10.05 | 10.45 / 0 | 3,835 | 3,036 |
| sens | typ | 1.9 / 1.4 | 0.1 / 0.1 | 524 | 430 |
| sens | slow | 1.9 / 1.4 | 0.1 / 0.1 | 556 | 442 |
| sens | fast | 1.9 / 1.4 | 0.1 / 0.1 | 538 | 389 |
| model (detector block in it) | typ | 1.9 / 1.4 | 0.1 / 0.1 | 234 | 185 |
| model | slow | 1.9 / 1.4 | 0.1 / 0.1 | 240 | 180 |
| model | fast | 1.9 / 1.4 | 0.1 / 0.1 | 236 | 171 |
| model, rerun by the detector_reference_halved fault | each corner | as above | as above | 710 in all | 536 in all |
| detector_step (signoff/detector.toml) | typ, slow, fast | 1.4 | 0.1 | 47, 36, 37 | unchanged |

Every figure that these benches print moved by less than 0.35% at the corners compared (wake at typ, slow and fast, pattern at typ, sens and the model at all three). The largest moves were in the wake bench: the detector step (+0.35% at typ, +0.32% at fast, -0.09% at slow), stage 1's swing (+0.26% at typ) and the recovery (+0.08% at typ and fast, -0.22% at slow). The sens responsivity moved by -0.05% at most (slow), the model's by -0.03%, and the pattern bench's figures did not change in their printed digits. The wake bench's fractions (high_frac 0.9999970, low_frac 1.15e-6 at typ) did not change in their printed digits. Figures of a few uV from rest (sl_up_mv, a2_down_mv) moved by 0.3 uV or less, and no row is judged on them.

The other benches were timed one run each in the same way. The two mismatch rows of the ac bench share their runs.

| Bench or configuration | Runs in CI | CPU a run (s) | CPU in CI (s) |
|---|---|---|---|
| power | 1 | 10.8 | 11 |
| ac, gain and band rows | 3 | 2.0 | 6 |
| ac, gain_mismatch and band_low_mismatch (30 samples, slow and fast, 0 and 70 C) | 120 | 2.0 | 240 |
| offset, slicer_offset (30 samples, slow, 0 and 70 C) | 60 | 2.2 | 132 |
| s11 | 3 | 5.0 | 15 |
| loop | 3 | 5.3 | 16 |
| startup | 3 | 117, 127, 120 | 364 |
| fault servo_inputs_swapped (`make layout`, then ac at each corner) | 1 | about 30 (not timed) | 30 |
| `signoff run signoff/detector.toml` | 1 | 141 | 141 |
| `signoff run signoff/gain_stage.toml` | 1 | 17 | 17 |
| `signoff run signoff/servo.toml` | 1 | 22 | 22 |
| `signoff run signoff/core.toml` | 1 | 25 | 25 |

With these figures a CI run takes about 14,000 s of CPU before the change and 11,050 s after it, of which 10,200 s are the spec runs of signoff/bilowa.toml. On two cores `signoff run` starts two runs at a time. If they start in the order of the rows (power, ac, sens, s11, offset, wake, pattern, loop, startup, model, then the mismatch runs), the spec runs take 5,360 s, the faults 360 s, and the cell configurations, pytest and `make layout` about 270 s, so the whole CI is estimated at 100 minutes, against 127 minutes before the change. The pattern run alone takes 51 minutes of one core.

This estimate is not yet inside 90 minutes, and it rests on CPU times from a shared machine. The committed wake bench, run again at typ beside the committed pattern bench and up to ten other simulations, gave the same figures in 1,594 s of CPU against 1,478 s for the first run, and the committed pattern bench gave its figures unchanged in 3,118 s against 3,036 s, so a run's CPU time moves by up to 8% with the load. A wake run at slow took 22 minutes alone against 32 minutes among eight runs in the first clean-clone run, and two runs on two cores should be closer to the first. At 85% of the CPU times above the estimate is 86 minutes, and at 75% it is 76 minutes. Only a CI run under `taskset -c 0,1` can settle it, and none was made for this section.

## Clean-clone runs of commit b094db7

Commit b094db7 carries the bias filter, the match with its shunt coil to vdd, the psr bench and its fault, the 2 ns step limit of the wake and pattern benches, and the redrawn servo and detector. Two clean clones of it, each with the shared folder beside it and an empty HOME, were run at the same time with `CI=true bash .ci/run` under `/usr/bin/time`, one pinned to cores 0 and 1 (`taskset -c 0,1`) and one to cores 2 to 7. An 8-core run was not made, because the two runs one after the other would not have ended within the session.

| Run | Wall time | CPU, user plus sys | Result |
|---|---|---|---|
| six cores (2 to 7) | 4,449 s (74 minutes) | 11,769 s (196 CPU-minutes) | spec 18 of 18 passed in 4,408 s, faults failed (see below), exit 2 |
| two cores (0 and 1) | 6,002 s (100 minutes), still in the pattern bench at 91 minutes | 11,091 s (185 CPU-minutes) | spec 18 of 18 passed, faults failed as in the six-core run, exit 2, cell configurations not reached |

The six-core run failed in the faults check, because tests/faults/detector_reference_halved.patch no longer applied to the bias tree once its mirror gates moved to the filtered line. The other two faults were caught. The make target stops at the first configuration that fails, so the four cell configurations were run afterwards in the same clone, and each ended `SIGNOFF PASS`. The patch was then regenerated (commit after b094db7) and checked on a patched copy with `signoff sim signoff/bilowa.toml model --corner typ,fast`, where the model's chain gain fell to -240.7 dB at typ and -209.4 dB at fast against the 66 dB of model_chain_gain. No whole CI run was made on the regenerated patch.

On two cores the pattern bench sets the wall time. signoff starts the runs in the order of the rows, so the pattern run starts only after the three wake runs have shared the two cores, and then holds one core for about 50 minutes on its own. The run had passed 90 minutes while it was still in the pattern bench, so the 90-minute budget is not met, and it stands in signoff/pending as ci_two_cores. Levers not yet taken, each needing its own comparison: aiming the detector-reference fault at the gain row, which its patch collapses as well, instead of rerunning the model bench at every corner (about 9 CPU-minutes); taking the responsivity from the match and drawn detector with the core's rf wiring added (about 16 CPU-minutes, read 1.2% high without the wiring); and the sens and model tones ended at 1.5 us, checked again on the 40 kohm gate resistor (about 10 CPU-minutes).

## Clean-clone run of commit 755f705, with the correlator

Commit 755f705 adds the correlator's testbench (the correlator bench, Icarus, 64 and 32 chips), its OpenROAD flow (the correlator_flow bench) and the tolerance fault. A clean clone was run with `CI=true taskset -c 0,1 bash .ci/run`, an empty HOME and the shared folder beside it, while a `make cosim` run and one scratch flow run used other cores of the machine.

| Run | Wall time | Result |
|---|---|---|
| two cores (0 and 1) | 3,122 s (52 minutes), `make test` 3,104 s | exit 0, signoff/bilowa.toml SIGNOFF OPEN on correlator_power alone (listed in signoff/pending), faults 4 of 4 caught, the four cell configurations SIGNOFF PASS |

The ngspice runs took 5,543 s of CPU, read from /proc by a script outside the project. The pattern run took 1,537 s (pattern_cpu stays listed), each wake run 805 to 813 s, each sens run 202 to 209 s, and the model bench 87 to 94 s a corner. The correlator and correlator_flow benches and the tolerance fault add about 1, 2 and 1 minutes of one core (their own runs outside CI: 51 s, 124 s of CPU, and the testbench again), and the run took 49 s of wall time more than the run of commit c79b623.

## Clean-clone run of commit 9fba35a, with the correlator within its power

Commit 9fba35a keeps the correlator's window in two banks behind a transition test, gates the prescaler and the fill count, builds the clock tree without latency balancing, and reads power as Liberty defines it. A clean clone was run with `CI=true taskset -c 0,1 bash .ci/run`, an empty HOME and the shared folder beside it, under `/usr/bin/time`. The other six cores were busy for most of the run, with a helper's and then two `make missed-wake` sweeps of three ngspice runs each.

| Run | Wall time | Result |
|---|---|---|
| two cores (0 and 1) | 3,465 s (58 minutes), `make test` 3,447 s | exit 0, signoff/bilowa.toml SIGNOFF PASS, faults 4 of 4 caught, the four cell configurations SIGNOFF PASS |

The ngspice runs took 5,926 s of CPU, read from /proc by a script outside the project. Every long run took 6 to 9% more CPU than in the run of commit 755f705. The pattern run took 1,648 s against 1,537 s, each wake run 864 to 874 s against 805 to 813 s, and each sens run 221 to 224 s against 202 to 209 s. The correlator_flow bench grew from about 2 to about 6 minutes of one core, because the block has 19,040 um2 of cells at 70% utilisation, and its detailed route alone took 174 s in a run outside CI. The run took 343 s more wall time than the run of commit 755f705. It stays within the 60-minute aim here. A machine 1.5 times slower would need about 87 minutes, which is inside 90 minutes with little margin.

Commit f39f4ac adds the missed-wake sweep (outside CI), a Makefile target and documents. A clean clone of it was run in the same way, with the other six cores idle.

| Run | Wall time | Result |
|---|---|---|
| two cores (0 and 1) | 3,381 s (56 minutes), `make test` 3,365 s | exit 0, signoff/bilowa.toml SIGNOFF PASS, faults 4 of 4 caught, the four cell configurations SIGNOFF PASS |

The ngspice runs took 5,844 s of CPU. The pattern run took 1,634 s, each wake run 839 to 863 s and each sens run 218 to 227 s. These are still 3 to 6% above the run of commit 755f705, although nothing ran beside this one, so the load beside the run of 9fba35a explains only part of its extra time.


## Clean-clone run of commit 8fbe843, with the half-sample chip tracker

Commit 8fbe843 places each rising edge of the raw bit to half a sample, and its testbench sends 10 kbps packets at 64 phases. A clean clone was run with `CI=true taskset -c 0,1 bash .ci/run`, an empty HOME and the shared folder beside it, under `/usr/bin/time`. For its first 50 minutes the other six cores ran two `make missed-wake` sweeps of six ngspice runs each and then a `python3 -m bilowa_model.cosim` run, so the figures below are not those of a quiet machine.

| Run | Wall time | Result |
|---|---|---|
| two cores (0 and 1) | 5,463 s (91 minutes), `make test` 5,437 s | exit 0, signoff/bilowa.toml SIGNOFF PASS, faults 4 of 4 caught (the tolerance fault with 169 failed checks), the four cell configurations SIGNOFF PASS |

The run took 10,524 s of user time. The long runs were timed from their files' times, not read from /proc. Each sens run took 294 to 327 s of wall time against 218 to 227 s of CPU in the run of commit f39f4ac, each wake run 1,251 to 1,366 s against 839 to 863 s, and the pattern run 2,833 s against 1,634 s. The pattern run overlapped the sweeps for only its first 18 minutes, and it still took 1.7 times as long, so this machine is also slower than the one that ran commit f39f4ac (both report AMD EPYC). The correlator bench now takes about 3.5 minutes of one core where it took about 1, and its fault again as long. The run is past the 90-minute ceiling, and it stays listed under pattern_cpu in signoff/pending.
