# CI budget

`.ci/run` on a fresh clone of commit 9173746, with an empty HOME, under `taskset -c 0,1` (two cores) on a
machine of the project's kind. The run cache starts empty, so every deck is simulated. The stage times are the ones
`.ci/run` prints.

| stage | wall (s) | CPU, user + system (s) | what runs |
|---|---|---|---|
| setup | 47 | 46 | apt-get of make and git, the virtual environment and the Python dependencies |
| characterise | 631 | 1239 | `signoff extract`, then `pamet characterise` of dfxtp_1 at tt_025C_1v80: loop analysis, both data edges at the step and at half of it, 36 setup and hold searches, 49 clock-to-Q runs and 4 pin charge runs |
| check | 153 | 220 | `make check`: characterise again from the cache, pytest (164 passed, 2 listed misses), and `signoff run signoff/pamet.toml` with its two planted faults |
| whole run | 832 | 1505 | 13 min 52 s, against the 40 minutes allowed |

The verdict was SIGNOFF PASS. The lock check was not applicable in this clone, because the clone has no locked
files beside it to compare with.
