# CI budget

`.ci/run` on a fresh clone of commit 79a6e79, with an empty HOME, under `taskset -c 0,1` (two cores) on a
machine of the project's kind. The run cache starts empty, so every deck is simulated. The stage times are the ones
`.ci/run` prints.

| stage | wall (s) | CPU, user + system (s) | what runs |
|---|---|---|---|
| setup | 58 | 57 | apt-get of make and git, the virtual environment and the Python dependencies |
| characterise | 823 | 1599 | `signoff extract`, then `pamet characterise` of dfxtp_1 at tt_025C_1v80: loop analysis, both data edges at the step and at half of it, 36 setup and hold searches and 4 more at half step, 49 clock-to-Q runs and 4 pin charge runs |
| check | 1080 | 2042 | `make check`: characterise again from the cache, pytest (233 passed, 1 listed miss), and `signoff run signoff/pamet.toml` |
| whole run | 1961 | 3698 | 32 min 41 s, against the 40 minutes allowed |

Within the check stage, signoff's `spec` check (the τ and Tw bench, 98 runs) took 112 s and its `faults` check
889 s. The faults check runs the bench three more times, once in each faulted copy, and rebuilds the sidecar in
each. Only the `master_length` copy misses the cache in that rebuild, because its netlist differs.

The verdict was SIGNOFF PASS. The lock check was not applicable in this clone, because the clone has no locked
files beside it to compare with.
