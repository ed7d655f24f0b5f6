# CI budget

`.ci/run` on a fresh clone of commit 29d85ad, with an empty HOME, under `taskset -c 0,1` (two cores) on a
machine of the project's kind, while a flow run used the machine's other six cores. The run cache starts empty, so
every deck is simulated. The stage times are the ones `.ci/run` prints; the check stage's parts are the times that
pytest and signoff print.

| stage | wall (s) | CPU, user + system (s) | what runs |
|---|---|---|---|
| setup | 53 | 51 | apt-get of make, git and patch, the virtual environment and the Python dependencies |
| characterise | 662 | 1269 | `signoff extract`, then `pamet characterise` of dfxtp_1 at tt_025C_1v80: both loops, both data edges of the master and of the slave at the step and at half of it, the tolerance proof of each at the next rung, 36 setup and hold searches and 4 more at half step, 49 clock-to-Q runs and 4 pin charge runs |
| check | 746 | 1229 | `make check`: `make validate-ci` (the slave alone at four CI anchors and `pamet validate` at tt_025C_1v80), pytest (513 passed, 1 listed miss, 107 s), and `signoff run signoff/pamet.toml` |
| whole run | 1462 | 2549 | 24 min 22 s, against the 45 minutes allowed |

The tolerance proof that came with the ladder of solver tolerances runs both loops' fit offsets again at the fine
rung: 4 jobs of 25 to 49 runs, 172 simulator CPU seconds in the sample's record. Both loops proved at the default
rung, so nothing else was added.

Within signoff, `logic` took 28 s, `arcs` 26 s, `spec` 112 s (the decisions bench, the τ and Tw bench and the slave
bench) and `faults` 339 s (four faults, two at a time; `master_length` simulates both loops again at the step
alone). The verdict was SIGNOFF PASS, and `pamet validate` passed on the slave's two τ classes (cross-validation
worst −2.71% at ss_n40C_1v76). The lock check was not applicable in this clone, because the clone has no locked
files beside it to compare with.

The commit measured drove CLK and D from Norton sources on the rungs above the default, which the code at the
head of main no longer does; the sample's own runs are at the default rung, where both commits use voltage sources,
and its tolerance proofs at the fine rung cost about the same either way.
