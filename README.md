# pamet

pamet characterises how metastable the sky130_fd_sc_hd flip-flops, latches and clock gates are. For each cell and
corner it writes a Liberty file with clock-to-Q, setup and hold tables, and a sidecar with the resolution time
constant τ and the window Tw of each data edge, and the slave loop's own τ. Every number comes from our own ngspice runs on the cell's
extracted netlist and the kit's device models.

This release characterises sky130_fd_sc_hd__dfxtp_1 at tt_025C_1v80. Everything the plan still needs is listed in
`signoff/pending`.

## Set-up

On a fresh machine, from the project's root:

```
make characterise
make check
```

`make characterise` creates `.venv`, installs the Python dependencies, extracts the netlists and characterises the
default sample. `make check` runs pytest and then `signoff run signoff/pamet.toml`, which also runs our τ and Tw
bench and our slave bench (`pamet tau-bench`, `pamet tau-bench --slave`) on signoff's own netlist. `make sidecar` remakes the sidecar alone.
`make check` also runs `make validate-ci`, which measures the slave loop at four corners of its own and runs
`pamet validate` on the slave's τ at tt_025C_1v80.

Flow runs outside CI: `make constraint-grid` (the grid of each of the sample's setup and hold tables, grown from
the one it has, or the shipped template, until direct searches at both middles of every interval and inside every
cell hold 5% or 2 ps, into `pamet/constraint_grids.toml`), `make
reference` (the reference at all 22 corners at the nominal slews, with the step,
spacing and tolerance proofs, four corners side by side), `make loops` (both loops at all 22 corners),
`make anchors` (the reference at the six anchor corners with its proofs, the slew pairs at two of them, and the
candidates for k), `make validate` (the surrogate on the measured anchors and its held-out check, whole held-out
corners against the proven records of `make reference`), `make short-window` (the short-window search for s0 and the sampling gain at the measured anchors, against
`make reference`), `make bench-surrogate` (the cost ratio against the records
of `make reference`), `make low-supply` (the reference with its proofs at the nine low-supply corners and at the
sample's corner, with setup and hold at the grid centre on each corner's settled setting), `make grid` (the
reference on the time base at tt_025C_1v10, tt_025C_1v20 and the sample's corner, against the sample of commit
876b499) and `make drive` (the Norton drive against voltage sources at the sample's corner). Each loop's step,
spacing, solver tolerance and drive are settled on a ladder and proven against half the step, half the spacing and
the next rung; what each corner settled on is kept in `pamet/settings.toml`, which `make low-supply` writes.

## Tools

| tool | used for |
|---|---|
| `signoff` | the project's sign-off, and `signoff extract` for the netlists. Only SIGNOFF PASS on its last line is signed off. |
| ngspice | every simulation |
| Magic and Netgen | `signoff extract` |
| OpenSTA (`sta`) and Yosys | reading the Liberty files, in the tests and in signoff |
| sky130A in `$PDK_ROOT` | device models, the shipped Liberty conventions and LEF areas |
| Python 3.11 | joblib, lmfit, numpy, scipy, Jinja2, liberty-parser, matplotlib, scikit-learn and pytest, pinned in `pyproject.toml` |

`.ci/run` installs the Debian packages it uses and calls `make check`, then prints `signoff/pending`.

## Results

From `make characterise` at tt_025C_1v80, as written in `reports/metastability-dfxtp_1-tt_025C_1v80.md`. τ is fitted
on the master loop's resolution time from where its slope has settled, and Tw is referenced to t_nom, tied where
clock-to-Q crosses t_nom + 5τ. The slave's τ is fitted on the slave loop's resolution time after it is let go from
an imbalance about its trip point with CLK low, and D held at the new value (high for rising data). Each balance
search halves on plain inputs to a 1 ps bracket and then samples CLK and D on one time base, 160 points an edge,
so that only the data's levels change between runs. Both loops run at ngspice's default tolerances and τ_loop/40,
each proven against half the step, half the spacing and the next rung of the ladder.

| data edge | s0 (ps) | t_nom (ps) | τ (ps) | Tw (ps) | τ against τ_loop (71.38 ps) | slave τ (ps) | against the slave's τ_loop (69.68 ps) |
|---|---|---|---|---|---|---|---|
| rise | 76.065 | 399.70 | 72.32 | 19.79 | +1.3% | 70.43 | +1.1% |
| fall | 211.504 | 411.22 | 71.38 | 8.95 | −0.01% | 70.43 | +1.1% |

On the time base τ moved by at most 0.02% and Tw by at most 0.23% against the sample of commit 876b499, whose
inputs kept their own points; `reports/grid-dfxtp_1.md` sets the two side by side. The fit's start that waits for
three settled slopes (`doc/method.rst`) then moved Tw by +2.9% with rising data and −9.7% with falling data, and
τ by −0.21% and +0.75%, against the sample of commit d2a732e.

The setup and hold tables stand on grids grown from the kit's 3 by 3 template by `make constraint-grid`
(`pamet/constraint_grids.toml`, `reports/constraint-grid-dfxtp_1-tt_025C_1v80.md`): 9 CLK slews by 7 D slews for
setup with rising data and hold with falling data, 8 by 7 for hold with rising data and 10 by 5 for setup with
falling data. In that report's run, of commit 30e9ac9, all 1500 checks of the last round, at both middles of every
interval and inside every cell, hold 5% or 2 ps, the worst at 0.99 of its bound (setup with falling data at CLK 1.5
ns and D 0.866 ns, 14.1 ps below the direct 285.1 ps). The tables hold at those checks; between them the bound is
not shown. At five slew pairs off those grids, which no round checked, direct searches in the same run put every
table within 0.63 of its bound (setup with falling data at CLK 0.1 ns and D 1.0 ns, 15.4 ps below the direct 485.5
ps). The tests hold the committed and the built tables within the bound at those pairs, and setup with falling
data at four more between its D points (CLK/D 1.5/0.2, 1.0/0.2, 0.866/0.2 and 1.5/0.3 ns), by a clean capture and
one run at either end of the bound about each table value.

The loop features of both loops at all 22 corners are in `reports/loops-dfxtp_1.md`. `make reference` measured
the reference at 18 of the 22 corners at the nominal slews, each with its step, spacing and tolerance proofs, with
the master's τ within −1.9% and +5.0% of τ_loop and the slave's within −3.4% and +2.0%
(`reports/reference-dfxtp_1.md`). ss_n40C_1v10, ss_n40C_1v20, ss_n40C_1v35 and ss_n40C_1v40 could not be measured
on any setting of the ladder. The anchors are ss_n40C_1v10, tt_025C_1v10, ff_125C_1v20, ss_100C_1v40, tt_025C_1v80
and ff_n40C_1v95 (`reports/anchors-dfxtp_1.md`). With ss_n40C_1v10 unmeasured the surrogate stands on the other
five, where k of τ is a constant: τ of both loops and both data edges holds 5% when each anchor is left out in turn
(worst 3.45%) and at the held-out corners (worst 2.6%), and Tw does not (+857% with rising data at tt_025C_1v10), so
the surrogate writes τ at every corner and leaves Tw out (`reports/validate-dfxtp_1-holdout.md`). Neither the
process nor the trip voltage over the supply improved k's worst left-out error over the constant.

The short-window search (`reports/short-window-dfxtp_1.md`) finds s0 from runs that stop a few τ_loop after the
clock edge, within 0.70% of the pair's offset of the full bisection's at every anchor edge, and reads τ_s within 1%
of the fitted τ at every measured corner. Tw from the sampling gain with a constant escape per side misses the
left-out anchor by up to +103%, so Tw stays measured.

`make grid` runs the reference on the time base at tt_025C_1v10 and tt_025C_1v20, where the plain inputs had
failed, and at the sample's corner (`reports/grid-dfxtp_1.md`). `make low-supply` ran the reference on the time base, with
its step, spacing and tolerance proofs, the Norton drive where voltage sources gave way and setup and hold at the
grid centre, at nine corners and the sample's (records of commit 7c42df2, `reports/low-supply-dfxtp_1.md`). It
measured tt_025C_1v20 (fine rung, Norton drive), ss_n40C_1v28 (fine rung, τ_loop/80, 320 points an edge, Norton
drive), ss_n40C_1v76 (default rung, τ_loop/80) and the sample's corner, with τ within 4.6% of τ_loop on both loops.
`signoff/pending` names every corner still unmeasured with its cause and floors.

In the CI run recorded in `reports/ci-budget.md` (commit bf6ddb5), signoff's `reference` check put our clock-to-Q
delays and slews 5.57% from the kit's tables at the median (bound 10%), and noted our constraints 13% from the kit's
at the median without judging them. Our τ and Tw bench on signoff's own netlist found τ within 0.0084% and Tw within
0.031% of the sidecar (bound 5%). That run took 49 min 9 s on two cores, within the plan's 60 minutes, on a machine
that ran the constraint decks about 19% faster than the one of the earlier recorded run (commit 0b2e711, 63 min
16 s).

## Documents

- `doc/design.rst`: the design and its files
- `doc/method.rst`: definitions and the measurement method
- `doc/design_review.rst`: review findings, their fixes and their tests
