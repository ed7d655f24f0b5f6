# CI budget

`.ci/run` on a fresh clone of commit 0f5cce2, with an empty HOME, under `taskset -c 0,1` (two cores) on a
machine of the project's kind. The run cache starts empty, so every deck is simulated. The stage times are the ones
`.ci/run` prints; the check stage's parts are the times that make and signoff print.

| stage | wall (s) | CPU, user + system (s) | what runs |
|---|---|---|---|
| setup | 114 | 92 | apt-get of make, git and patch, the virtual environment and the Python dependencies |
| characterise | 877 | 1652 | `signoff extract`, then `pamet characterise` of dfxtp_1 at tt_025C_1v80: both loops, both data edges of the master and of the slave at the step and at half of it, 36 setup and hold searches and 4 more at half step, 49 clock-to-Q runs and 4 pin charge runs |
| check | 1051 | 1789 | `make check`: `make validate-ci` (the slave alone at four CI anchors and `pamet validate` at tt_025C_1v80, about 180 s), pytest (399 passed, 1 listed miss, 127 s), and `signoff run signoff/pamet.toml` |
| whole run | 2042 | 3533 | 34 min 2 s, against the 40 minutes allowed |

Within signoff, the `logic` check took 32 s, `arcs` 38 s, `spec` 152 s (the decisions bench, 8 runs; the τ and Tw
bench, 79 runs; the slave bench, 78 runs) and `faults` 482 s. The faults check plants four faults two at a time.
Three of them only change what the sidecar writer puts down, so their `make sidecar` comes back from the run cache
and their bench reuses the spec check's runs where its decks are the same. The `master_length` fault changes the
netlist, so its `make sidecar` simulates both loops again at the step alone (about 4 minutes) and its bench runs in
full.

The verdict was SIGNOFF PASS, and `pamet validate` passed on the slave's two τ classes (cross-validation worst
−2.71% at ss_n40C_1v76, −1.31% at tt_025C_1v80). The lock check was not applicable in this clone, because the
clone has no locked files beside it to compare with.
