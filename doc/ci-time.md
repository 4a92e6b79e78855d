# CI time

A clean clone of commit 63c4243 was run as CI runs it (`CI=true bash .ci/run`, empty HOME, the shared folder beside the clone) on the 8-core development machine. It ended `SIGNOFF OPEN` with exit code 0. The same run on commit cc04f8c, which adds only the gain data file of the ac bench and documents, took 1,703 s and ended the same way.

| Part | Wall time |
|---|---|
| install (apt and pip, packages already cached) | about 6 s |
| pytest | 2 s |
| `signoff run signoff/bilowa.toml` | 1,861 s |
| whole `.ci/run` | 1,872 s (31 minutes) |

The run is set by the carrier benches. The pattern bench (20.5 us of 2.4 GHz carrier at typ) is the longest single run, and the three wake runs and three sensitivity runs go beside it. Two earlier working-tree runs of the same configuration took 99 and 111 CPU minutes (`time signoff run`, user time), so a 2-core machine needs roughly an hour, inside the 120-minute limit. The pattern bench is allowed 90 minutes and the wake bench 60 minutes, because both exceeded the default 30 minutes once under load. The planted fault reruns only the ac bench, which takes seconds a corner.
