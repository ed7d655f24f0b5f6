# CI budget

`.ci/run` on a fresh clone of commit 85ea972, with an empty HOME, under `taskset -c 0,1` (two cores) on a
machine of the project's kind. Nothing else ran on the machine but a drive proof served from its run cache on
the other cores. The clone's run cache starts empty, so every deck is simulated.
The stage times are the ones `.ci/run` prints; the check stage's parts are the times that pytest and signoff
print.

| stage | wall (s) | CPU, user + system (s) | what runs |
|---|---|---|---|
| setup | 33 | 28 | apt-get of make, git and patch, the virtual environment and the Python dependencies |
| characterise | 781 | 1503 | `signoff extract`, then `pamet characterise` of dfxtp_1 at tt_025C_1v80: both loops and both data edges, each round's step, spacing and tolerance proofs side by side, the fit's end set where they agree, both slew pairs off the diagonal with their spacing proofs, 36 setup and hold searches in two stages and 4 more at half step, 49 clock-to-Q runs and 4 pin charge runs |
| check | 380 | 653 | `make check`: `make validate-ci` (the slave alone at four CI anchors and `pamet validate` at tt_025C_1v80), pytest (845 passed, 1 listed miss, 54 s), and `signoff run signoff/pamet.toml` |
| whole run | 1194 | 2184 | 19 min 54 s, against the 45 minutes allowed |

Against the run of commit 2cfb032 below (1943 s while four other cores ran flows), the characterise stage is
471 s shorter. The proofs of a round run side by side, so the master's step, spacing and tolerance proofs share
one pass of the pool where they took two, and no flow ran beside it.

Within signoff, `logic` took 14 s, `arcs` 16 s, `spec` 68 s (the decisions bench, the τ and Tw bench and the slave
bench) and `faults` 144 s (four faults, two at a time). The verdict was SIGNOFF PASS. The kit median of clock-to-Q
and slews was 5.57% (bound 10%), the τ and Tw bench on signoff's netlist found τ within 0.0066% and Tw within
0.023% of the sidecar, the slave's τ within 0.0002%, and `pamet validate` passed on the slave's two τ classes
(cross-validation worst −2.71% at ss_n40C_1v76, held-out −1.31% at tt_025C_1v80). The lock check was not
applicable in this clone, because the clone has no locked files beside it to compare with.

## The run of commit 2cfb032

`.ci/run` on a fresh clone of commit 2cfb032, under the same conditions, while flow runs (`make grid` and the end
of a low-supply characterisation) used four of the machine's other six cores.

| stage | wall (s) | CPU, user + system (s) | what runs |
|---|---|---|---|
| setup | 54 | 49 | as above |
| characterise | 1252 | 2392 | as above, with each master proof in its own pass |
| check | 637 | 1119 | as above, pytest 668 passed and 1 listed miss |
| whole run | 1943 | 3560 | 32 min 23 s |

The characterisation's own record counts 2659 simulator CPU seconds. Against the run of commit 876b499 (1092 s),
the time base adds the two off-diagonal slew pairs with their spacing proofs (1043 s), the spacing proof at the
nominal slews (184 s) and the second stage of every setup and hold search (671 s against 424 s). A master run at
the setting itself costs 1.46 s against 1.15 s before (`reports/grid-dfxtp_1.md`).

Within signoff, `logic` took 29 s, `arcs` 28 s, `spec` 126 s (the decisions bench, the τ and Tw bench and the slave
bench) and `faults` 266 s (four faults, two at a time; `master_length` simulates both loops again at the step
alone). The verdict was SIGNOFF PASS, and `pamet validate` passed on the slave's two τ classes (cross-validation
worst −2.71% at ss_n40C_1v76, held-out −1.31% at tt_025C_1v80). The lock check was not applicable in this clone,
because the clone has no locked files beside it to compare with.
