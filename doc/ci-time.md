# CI time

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
