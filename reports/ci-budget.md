# CI budget

`.ci/run` on a fresh clone of commit 2cfb032, with an empty HOME, under `taskset -c 0,1` (two cores) on a
machine of the project's kind, while flow runs (`make grid` and the end of a low-supply characterisation) used
four of its other six cores. The run cache starts empty, so every deck is simulated. The stage times are the ones
`.ci/run` prints; the check stage's parts are the times that pytest and signoff print.

| stage | wall (s) | CPU, user + system (s) | what runs |
|---|---|---|---|
| setup | 54 | 49 | apt-get of make, git and patch, the virtual environment and the Python dependencies |
| characterise | 1252 | 2392 | `signoff extract`, then `pamet characterise` of dfxtp_1 at tt_025C_1v80: both loops and both data edges, the master on its time base with its step, spacing and tolerance proofs, the slave at the step and at half of it with its tolerance proof, both slew pairs off the diagonal with their spacing proofs, 36 setup and hold searches in two stages and 4 more at half step, 49 clock-to-Q runs and 4 pin charge runs |
| check | 637 | 1119 | `make check`: `make validate-ci` (the slave alone at four CI anchors and `pamet validate` at tt_025C_1v80), pytest (668 passed, 1 listed miss, 64 s), and `signoff run signoff/pamet.toml` |
| whole run | 1943 | 3560 | 32 min 23 s, against the 45 minutes allowed |

The characterisation's own record counts 2659 simulator CPU seconds. Against the run of commit 876b499 (1092 s),
the time base adds the two off-diagonal slew pairs with their spacing proofs (1043 s), the spacing proof at the
nominal slews (184 s) and the second stage of every setup and hold search (671 s against 424 s). A master run at
the setting itself costs 1.46 s against 1.15 s before (`reports/grid-dfxtp_1.md`).

Within signoff, `logic` took 29 s, `arcs` 28 s, `spec` 126 s (the decisions bench, the τ and Tw bench and the slave
bench) and `faults` 266 s (four faults, two at a time; `master_length` simulates both loops again at the step
alone). The verdict was SIGNOFF PASS, and `pamet validate` passed on the slave's two τ classes (cross-validation
worst −2.71% at ss_n40C_1v76, held-out −1.31% at tt_025C_1v80). The lock check was not applicable in this clone,
because the clone has no locked files beside it to compare with.
