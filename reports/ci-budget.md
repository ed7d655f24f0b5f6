# CI budget

`.ci/run` on a fresh clone of commit bf6ddb5, with an empty HOME, under `taskset -c 0,1` (two cores) on a machine
of the project's kind, with nothing else running on the machine. The clone's run cache starts empty, so every deck
is simulated. The stage times are the ones `.ci/run` prints, and the check stage's parts are the times that pytest
and signoff print.

| stage | wall (s) | CPU, user + system (s) | what runs |
|---|---|---|---|
| setup | 43 | 42 | apt-get of make, git and patch, the virtual environment and the Python dependencies |
| characterise | 2318 | 4559 | `signoff extract`, then `pamet characterise` of dfxtp_1 at tt_025C_1v80 as in the run of 85ea972 below, with the setup and hold tables on their grown grids: 232 searches in two stages and 4 more at half step |
| check | 587 | 1008 | `make check`: `make validate-ci`, pytest (1065 passed, 1 listed miss, 118 s) and `signoff run signoff/pamet.toml` |
| whole run | 2949 | 5609 | 49 min 9 s, within the 60 minutes that the plan allows |

The characterisation's own record counts 4568 simulator CPU seconds, of which the 236 constraint searches took
3062 (2485 runs for setup and 2676 for hold). A constraint run cost 0.59 s here, against 0.73 s in the run of
0b2e711 below, so this machine ran the same decks about 19% faster. At that run's cost a run the constraint
searches alone would take about 350 s more on two cores, and the whole run, scaled by the same ratio, about 3630 s
(60.5 minutes), just past the plan's 60: the margin is this machine's speed as much as the project's.

Within signoff, `logic` took 69 s, `arcs` 70 s, `spec` 92 s and `faults` 241 s (five faults, two at a time). The
verdict was SIGNOFF PASS, with the lock check not applicable, because the clone has no locked files beside it.

## The run of commit 0b2e711

`.ci/run` on a fresh clone of commit 0b2e711, with an empty HOME, under `taskset -c 0,1` (two cores) on a machine
of the project's kind. For its first eight minutes a local pytest and `signoff run` of the same tree used six of
the other cores, and later short runs served mostly from the run cache used one or two. The clone's run cache
starts empty, so every deck is simulated. The stage times are the ones `.ci/run` prints, and the check stage's
parts are the times that pytest and signoff print.

| stage | wall (s) | CPU, user + system (s) | what runs |
|---|---|---|---|
| setup | 52 | 51 | apt-get of make, git and patch, the virtual environment and the Python dependencies |
| characterise | 2814 | 5492 | `signoff extract`, then `pamet characterise` of dfxtp_1 at tt_025C_1v80 as in the run of 85ea972 below, with the setup and hold tables on their grown grids: 209 searches in two stages and 4 more at half step |
| check | 929 | 1634 | `make check`: `make validate-ci`, pytest (1028 passed, 1 listed miss, 277 s) and `signoff run signoff/pamet.toml` |
| whole run | 3796 | 7177 | 63 min 16 s, past the 60 minutes that the plan allows |

The characterisation's own record counts 5514 simulator CPU seconds, of which the 209 constraint searches took
3476 (1979 runs for setup and 2661 for hold, 16.6 s a search). The 173 searches that the grown grids add cost
about 2870 simulator CPU seconds, about 1440 s on two cores. A constraint run cost 0.73 s, against 0.75 s in the
sample's record of commit 41cae62.

Within signoff, `logic` took 2 s, `arcs` 28 s, `spec` 128 s and `faults` 316 s (five faults, two at a time;
`master_length` simulates both loops again and set the stage's length). The verdict was SIGNOFF PASS. The kit
median of clock-to-Q and slews was 5.57% (bound 10%), the τ and Tw bench on signoff's netlist found τ within 0.0084%
and Tw within 0.031% of the sidecar, and the slave's τ within 0.0001%. pytest made
20 full searches at the five off-grid slew pairs, each about 22 runs as in the characterisation.

The commits after 0b2e711 cut the check stage and were not timed here. The test between grid points now runs a
clean capture and one run at either end of each table value's bound instead of a full search (about 90 runs
against about 440), a test of those runs against two full searches adds about 50 runs, the planted grid fault is
built by `pamet characterise` without `signoff extract`, and `master_length` is the first fault that signoff
starts.

## The run of commit 85ea972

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
| whole run | 1194 | 2184 | 19 min 54 s |

Within signoff, `logic` took 14 s, `arcs` 16 s, `spec` 68 s (the decisions bench, the τ and Tw bench and the slave
bench) and `faults` 144 s (four faults, two at a time). The verdict was SIGNOFF PASS. The kit median of clock-to-Q
and slews was 5.57% (bound 10%), the τ and Tw bench on signoff's netlist found τ within 0.0066% and Tw within
0.023% of the sidecar, the slave's τ within 0.0002%, and `pamet validate` passed on the slave's two τ classes
(cross-validation worst −2.71% at ss_n40C_1v76, held-out −1.31% at tt_025C_1v80). The lock check was not
applicable in this clone, because the clone has no locked files beside it to compare with.
