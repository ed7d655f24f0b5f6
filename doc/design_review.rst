Design review
=============

The plan was reviewed before any design work, and a second set of cases was raised later against the plan and the
specification. This table keeps every finding with its failing case, its severity, what we did about it and the
test or run that covers it. A covering test that comes with a later part of the plan names that part, and the part
stands in ``signoff/pending`` until it is built.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covering test or run
   * - R1
     - A latch or clock gate has no output edge on the side that keeps the old value. dlxtp_1's Q follows D while
       GATE is high, so a preset of Q at the new value can't be set, and dlclkp_2's late decision shows only as a
       runt on GCLK.
     - high
     - Every metastable run starts from the old value, stored by an earlier clock edge, and is decided and timed on
       the loop's differential voltage. This is built for the flip-flops. Latch and gate Tw is referenced to the
       closing edge, and their constraints are judged by a glitch limit, when those cells are added.
     - For dfxtp_1, ``tests/test_dfxtp_metastability.py`` brackets each balance point from both sides on the loop
       nodes. The latch and gate test (and the gate's runt case) comes with the latch and gate cells.
   * - R2
     - An output-based "unresolved" marks every clean hold unresolved, because Q never crosses 50% on the kept side.
     - high
     - Runs are decided by Vd at the end of a window of 60·τ_loop: new above 0.8·VDD, old below −0.8·VDD,
       unresolved between.
     - ``tests/test_decision.py`` (band edges both ways) and ``tests/test_dfxtp_metastability.py`` (a run stopped
       after 5·τ_loop at s0 is unresolved, runs 1 ps either side are not).
   * - R3
     - Setup and hold are not planes in the slews. A plane through the grid corners misses the kit's setup by up
       to 233 ps.
     - high
     - Constraints are measured on the full grid by a root search at every point. A predicted class is written
       only after cross-validation holds the bound, which comes with the surrogate.
     - The measured grid is checked by signoff ``arcs``. ``pamet validate`` and the cross-validation report come
       with the surrogate.
   * - R4
     - One corner's clock-to-Q table scaled onto another misses by up to 20%.
     - high
     - Clock-to-Q is measured on every grid point of each corner's own grid.
     - signoff ``arcs`` at and between grid points, signoff ``reference``.
   * - R5
     - CI runs past its budget when the bench and fault reruns are not counted.
     - high
     - The first sample is dfxtp_1 at tt_025C_1v80 only. The cache is keyed by file content, and every change to
       the sample is timed on two cores.
     - ``.ci/run`` under ``taskset -c 0,1``, recorded in ``reports/ci-budget.md``.
   * - R6
     - A step that moves τ by 1% moves Tw by about 7%.
     - medium
     - The step must hold τ within 0.15% and Tw within 1% of a run at half the step. This is enforced by
       ``pamet characterise``, which writes nothing when it fails. The slew terms of Tw come with the surrogate.
     - The step convergence table in ``reports/metastability-dfxtp_1-tt_025C_1v80.md``.
   * - R7
     - A release bench at every corner costs as much as direct characterisation.
     - medium
     - The release τ and Tw rows hold at the held-out corners only.
     - ``make release``, which comes with every corner.
   * - R8
     - The MTBF checker fails on a real netlist, because other cells have no Liberty at our own corners.
     - high
     - Each chain is timed on a netlist reduced to its flops. Each Liberty file has its own library name, which is
       built (``pamet_CELL_CORNER``).
     - A test on a mapped design with logic around two synchronisers comes with the MTBF checker.
   * - R9
     - exp(t_r/τ) overflows a double above 710·τ.
     - medium
     - log10 MTBF throughout.
     - A test just past t_r = 710·τ comes with the MTBF checker.
   * - R10
     - Under Dask, runs sharing a worker's folder overwrite each other.
     - medium
     - Every run gets a fresh folder named by its cache key, removed after its results are read. This is built.
     - ``tests/test_sim.py`` checks that no run folder is left. The LocalCluster test comes with the Dask backend.
   * - R11
     - The kit's file names give two extra ``_ccsnoise`` corners, and violation_delay_degrade_pct has its value only
       in the timing groups.
     - low
     - The duplicates are skipped, and the value is read from the shipped cell's timing groups.
     - ``tests/test_corners.py`` (16 kit corners and our 6) and ``tests/test_kit.py`` (10% for dfxtp_1).

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covering test or run
   * - S1
     - MTBF divides all resolution time by the first master's τ, though after CLK falls the slave loop resolves
       the rest, and in a chain of mixed cells the later cells have their own τ.
     - high
     - Not built yet. The MTBF exponent is to be the sum over stages and clock phases of the time spent in each
       loop divided by that loop's own τ, so the slave loop's τ is characterised too. A short run at
       tt_025C_1v80 gives τ_loop of 71.3 ps for the master and 69.7 ps for the slave of dfxtp_1, so the
       overstatement is small at this corner, but it need not be at others.
     - The loop analysis of both loops runs with every characterisation. The hand-calculation test comes with the
       MTBF checker.
   * - S2
     - Logic tapped from an intermediate synchroniser Q is reduced to a capacitor, so a broken synchroniser gets a
       high MTBF.
     - high
     - Not built yet. A chain ends at the first Q with any load other than the next flop's D, no resolution time
       is counted past it, and the tap is named in the report.
     - A test netlist with a tapped first stage comes with the MTBF checker.
   * - S3
     - A half-cycle synchroniser is timed as a full cycle because the reduced netlist drops the clock inverter.
     - high
     - Not built yet. Each CLK pin is traced to its SDC clock with its polarity, inverted flops are timed from an
       inverted clock in the reduced netlist, and clock logic that can't be traced is refused.
     - A rise-to-fall chain test comes with the MTBF checker.
   * - S4
     - Latch and clock-gate setup has no delay limit, so data at the table value can come out much later than the
       arc says.
     - high
     - Not built yet. Latch and gate setup must also hold D→Q (latch) or CLK→GCLK (gate) within
       violation_delay_degrade_pct of its clean value, and the stricter skew is written.
     - The glitch and push-out constraint tests come with the latch and gate cells.
   * - S5
     - The surrogate can fail everywhere while CI stays green, because a class that fails cross-validation is
       written measured with no pending row and ``pamet validate`` then checks nothing. Three CI anchors leave two
       (V, T) points for three coefficients.
     - high
     - Not built yet. A class that fails cross-validation stands in ``signoff/pending`` with its error,
       ``pamet validate`` fails when it tests no class, and CI uses at least four anchors, no three of them
       collinear in supply and temperature.
     - Comes with the surrogate.
   * - S6
     - The plan lets a class that misses the held-out bound take a bound twice as wide.
     - high
     - Fixed in our design: there is no wider bound. Where the reference's scatter is too large to judge a class
       at 5% and 2 ps, the reference's step or fit is tightened instead.
     - Comes with the surrogate and ``pamet validate``.

Third review
------------

One reviewer worked the changed parts of the plan (fit range, slave τ, step rule, anchors, Tw tables) against
the requirements at limits and mode changes. A case found by trying ``pamet characterise`` at tt_025C_1v10 is
listed first.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covering test or run
   * - T0
     - At tt_025C_1v10 τ_loop is about 12 ns, and the step τ_loop/40 is 300 ps against 500 ps edges. The falling
       edge's decisions alternate (786 ps new, 790 ps old, 796 ps new) and characterisation stops. At a tenth of
       the step every run from 770 to 806 ps keeps the old value.
     - high
     - Fixed. Each input edge gets PWL breakpoints 1/40 of its length apart wherever τ_loop/40 is the longer, and
       for three edge lengths after it, so the step is bounded while the cell answers the edge. The three runs now
       keep the old value. The corner is still not measured, for another reason (finding B7).
     - ``tests/test_low_supply.py`` (the three runs), ``tests/test_stimulus.py`` (breakpoints just past and
       inside each bound).
   * - T1
     - A fit range "where clock-to-Q less t_res stays within 0.1·τ" leaves one point per edge in the sample
       (rising data: 137.1 then 124.1 ps; falling data: +94.6 to −71.0 ps in steps of 8 to 21 ps).
     - high
     - Fixed. τ is fitted on t_res of both sides from the first offset whose clock-to-Q lies 2τ above t_nom
       down to the first noisy run. Clock-to-Q less t_res is taken once at that first offset and ties both
       windows to t_nom. The clock-to-Q slope is a second look that must agree with τ within 5%, and every edge's
       τ must lie within 5% of τ_loop or the edge is left out of the sidecar.
     - ``tests/test_fit.py`` (the start of the range, the offset taken once under a drifting output, the noise
       cut), ``tests/test_characterise.py`` (an edge just past 5% from τ_loop either way is left out), the hand
       calculation in ``tests/test_dfxtp_metastability.py``, and signoff's ``tau_EDGE`` and ``tw_EDGE`` rows.
   * - T2
     - The loop analysis fails at ss_n40C_1v10, where G at 1 MHz lies above the loop's own 79 kHz rate and both
       eigenvalues are negative (−3.3e5 and −5.9e5 s⁻¹). G at 1 MHz and at 1 Hz differ by 48% at ss_n40C_1v20
       and 15% at ss_n40C_1v28.
     - high
     - Fixed. G is taken at f/100 and C at f in one iteration, and f is divided by 100 where G still finds no
       regeneration. Every one of the 22 corners now gives one trip point and τ_loop for both loops.
     - ``tests/test_loop.py`` (the iteration against a hand calculation, G at 1 Hz against the iteration at
       ss_n40C_1v10 and tt_025C_1v80), and ``reports/loops-dfxtp_1.md``.
   * - T3
     - The slave's τ can't be measured with a short CLK high phase at 500 ps slews. The high phase is then at
       least 833 ps, and at ff_n40C_1v95 the slave's window shrinks to about 3e-21 s, below the bisection's
       floor.
     - high
     - Fixed with the plan's second choice. The slave is let go from an imbalance about its trip point with CLK
       held low, decided and timed on its own nodes, fitted as the master's is and proven at half the step. The
       first build, a 10 ps CLK edge and a high phase of three master τ_loop, failed at ff_100C_1v95 (finding R1).
     - ``tests/test_dfxtp_metastability.py`` (the slave's τ of each side from two runs three decades apart, the
       step, τ against the slave's τ_loop), ``tests/test_sidecar.py`` (a missing or garbled slave entry),
       signoff's ``slave_tau_EDGE`` and ``slave_old_EDGE`` rows and the ``slave_tau_in_ns`` fault, and the runs in
       ``reports/metastability-dfxtp_1-tt_025C_1v80.md`` and ``reports/anchors-dfxtp_1.md``.
   * - T4
     - With the step bounded by the edges throughout, a run at ss_n40C_1v10 (τ_loop about 2 µs, 90·τ_loop of
       simulated time) takes about 200 s, and the corner about 26 CPU-hours per cell.
     - high
     - Fixed. The edge bound holds only while the edges move and three edge lengths after them. A run at
       ss_n40C_1v10 was timed before the corner was tried as an anchor: 2.0 s of CPU at 2.5 ns slews.
     - The run count and simulator CPU seconds of every anchor in ``reports/anchors-dfxtp_1.md``.
   * - T5
     - With diagonal slew anchors only, the design matrix for ln Tw has rank 3, so the split between CLK and D
       slew is arbitrary. The kit's setup at tt runs from 243 ps (CLK 10 ps, D 1.5 ns) to −45 ps (CLK 1.5 ns,
       D 10 ps).
     - high
     - Not built yet. Slew anchors also off the diagonal, and an off-diagonal held-out pair.
     - ``pamet validate`` at that pair comes with the surrogate; ``review:T5`` stands until then.

Fourth review
-------------

One reviewer worked the first slave build (a 10 ps CLK edge and a high phase of three master τ_loop) through
corners we had not run, added loads, and the jumping balance search. The reviewer ran loop analyses at 15 corners,
clean captures at 11, and the slave's characterisation in 11 configurations, and reasoned findings R4 and R6.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covering test or run
   * - R1
     - At ff_100C_1v95 (τ_loop 34.3 ps, high phase 102.9 ps) a clean capture of rising data left the slave at
       the old value for high phases of 2 to 3.25·τ_loop, so the slave's search had no bracket and the corner
       failed. With 1 fF on the slave's nodes ff_n40C_1v95 failed the same way.
     - high
     - The slave is now let go from an imbalance about its trip point with CLK held low, so no master edge races
       it (method, "The slave loop"). At ff_100C_1v95 both data levels gave τ of 32.79 ps (−3.4% from τ_loop)
       within 0.003% at half the step.
     - ``reports/slave-dfxtp_1.md`` (``pamet slave-check`` at tt_025C_1v80 and ff_100C_1v95, both data levels and
       both steps).
   * - R2
     - With a high phase of 3.25 or 3.5·τ_loop, or 1 fF on either loop, decisions alternated below an offset of
       about 1e-16 s at ff_n40C_1v95, and the sweep stopped with a run on the wrong side.
     - high
     - Gone with the release, which has no master in it. Sweeps of both loops now stop at a noise floor instead of
       failing (finding B7).
     - As R1.
   * - R3
     - The method said the master still hovers when the slave closes. With rising data it had resolved 25 ps
       (ff) and 133 ps (tt) into the high phase, and the doc compared s0 values taken at different CLK slews.
     - medium
     - The method now describes the release, and the first build only as the reason for it.
     - None needed.
   * - R4
     - At tt_025C_1v80 the master's τ_loop (71.38 ps) and the slave's (69.68 ps) lie 2.4% apart, so the 5% gate
       can't tell a slave fit from a master fit there.
     - medium
     - Not built. A run on a netlist copy with 1 fF on the slave's nodes (slave τ_loop +17%, master +4%) would
       show the fit following the slave. The release runs hold CLK low, so the master's loop is open and can't
       be fitted by them.
     - ``review:R4`` in ``signoff/pending``.
   * - R5
     - The jumping search stalled when τ_loop lay 20 to 30% from the loop's true τ: with true/given of 0.8, 1.3,
       1.5, 1.75 or 2 it was still open after 60 steps.
     - medium
     - A jump that does not halve the bracket is followed by a halving, and after four misses the search only
       halves.
     - ``tests/test_bisect.py::test_a_tau_far_off_the_loops_own_falls_back_to_halving``.
   * - R6
     - The MTBF checker needs more than τ from the slave's part: the time the slave loses while CLK falls (the
       release starts it closed), what to do when one of a loop's edges is left out, and the conditions of the
       runs.
     - medium
     - Rules for the checker, which is not built: it counts the slave's time from the end of the CLK fall, and
       it refuses a loop with an edge left out rather than take the other edge's τ. The slave's part gives its
       trip point, step and window; the load on Q is the master's, in ``settings``.
     - ``review:R6`` in ``signoff/pending``, until the checker is built.
   * - R7
     - The sidecar reader checks that τ is the mean of its sides and that the written error passes 5%, but does
       not recompute the error from τ and τ_loop, so a writer that scales both sides passes the reader.
     - low
     - Not fixed. The check would stop the ``tau_in_ns`` and ``slave_tau_in_ns`` builds before the benches that
       the faults are meant to exercise.
     - ``review:R7`` in ``signoff/pending``.
   * - R8
     - No test covered a slave bracket end that fails, or noise in the sweep.
     - low
     - ``tests/test_characterise.py`` gives a slave whose bracket ends both keep the old value, and the error
       names cell, corner and loop.
     - ``tests/test_characterise.py::test_a_slave_whose_bracket_does_not_hold_names_cell_corner_and_loop``.

Fifth review
------------

One reviewer worked the surrogate, the anchors and validate through the real records in pure Python, with no
simulation, and reproduced the six-anchor cross-validation exactly.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covering test or run
   * - V1
     - The slave's τ written at ff_100C_1v95 is 34.61 ps against 32.79 ps measured there (+5.5%), though
       cross-validation promised 2.7%. The six anchors lie on a band in supply and temperature (correlation
       −0.92), every other corner lies outside their hull, and k has no process term.
     - high
     - Answered by the anchors' move. On the five measured anchors of the eleventh review, k is a constant and
       the slave's τ at ff_100C_1v95 lies +3.74% from the reference there. Neither a process term nor the trip
       voltage over the supply improved k's worst left-out error over the constant (3.45%).
     - ``make validate`` (``reports/validate-dfxtp_1-holdout.md``) and the candidates for k in
       ``reports/anchors-dfxtp_1.md``.
   * - V2
     - With five anchors every fold fitted a constant k while the written fit had slopes, so the model judged was
       not the model written (k of 1.121 against 1.019 at ss_n40C_1v10). The rule that k is a constant below five
       corners was chosen after the CI's first cross-validation had failed, so CI's check is not independent of
       it.
     - high
     - Fixed. The number of anchors decides the family, for the folds and the written fit alike.
     - ``tests/test_surrogate.py::test_the_folds_and_the_written_fit_share_one_family``.
   * - V3
     - The CI validate passes a slave τ doubled in every measurement and a trivial k of 1, because it judges one
       number twice (both data levels give 70.429 ps) against a constant k.
     - medium
     - Not fixed. Each CI anchor's slave τ should meet its own τ_loop within 5% as the sample's does, and the
       surrogate's own sidecar for tt_025C_1v80 should be compared with the sample's.
     - ``review:V3`` in ``signoff/pending``.
   * - V4
     - No feature in the records predicts Tw within 5%: the best of every combination of one to three of twelve
       candidates left out 72% (rising data) and 43% (falling data). Tw = exp((t0 − t_nom)/τ) needs the offset to
       0.05·τ, which is 1.9 ps at ff_n40C_1v95.
     - high
     - Not fixed. Tw would be measured at each corner with τ from the surrogate (a balance search, t_nom and a
       run each side), which is not built.
     - ``miss:surrogate:dfxtp_1:tw:rise`` and ``tw:fall`` in ``signoff/pending``.
   * - V5
     - The off-diagonal held-out pairs judge only τ, because Tw is not predicted; validate's reference runs at
       τ_loop/40 with no step proof, although the step did not hold there at tt_025C_1v20 (up to 1.7 points of
       the bound); and a pair that could not be fitted threw away the other data edge.
     - high
     - The pair's other edge is now kept and the failed one named. Whole held-out corners are judged against the
       proven records of ``make reference``; the held-out pairs still run without proofs.
     - ``review:V5`` in ``signoff/pending`` and ``tests/test_validate.py``.
   * - V6
     - The surrogate sidecar's reader can't catch a Tw table written with CLK and D swapped (every template has
       equal indices), master and slave τ swapped, or a file under another corner's folder.
     - medium
     - Not fixed.
     - ``review:V6`` in ``signoff/pending``.
   * - V7
     - The rule that no three anchors lie on one line in supply and temperature is not in the code.
     - low
     - Fixed with the anchors' move. ``check_anchors`` runs whenever anchor records are loaded and before
       ``make anchors``, and also bounds each fold's gain (the eleventh review, AA3).
     - ``tests/test_surrogate.py`` (three anchors at 1.10 V, a set near one line).
   * - V8
     - The CI validate result on disk predated the change that names results by their held-out list.
     - low
     - Made again by the final runs.
     - ``make validate-ci``.

Sixth review
------------

The plan's own fourth review worked the tolerance proof, the fit's start and the Tw model through the low supplies.
Its first row was measured before the review by running the reference at tt_025C_1v10 with four tolerance
settings. The rows keep the plan's numbers (U0 to U7).

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covering test or run
   * - U0
     - At tt_025C_1v10 the default tolerances leave clean t_res only from 3e-13 to 3e-14 s with falling data, three
       points where a fit needs four. reltol 1e-6 with vntol 1 nV, abstol 1 fA and chgtol 1e-20 C gives three
       decades on the old side but fails at ss_n40C_1v44 with "timestep too small" on the data source's branch.
     - high
     - Fixed. Tolerances are settled per corner and loop on a ladder of four rungs and proven at the next rung
       (``doc/method.rst``, "Numerical settings"). chgtol keeps its default: at 1e-16 C it moved single t_res at
       tt_025C_1v80 by up to 0.19·τ, and below 1e-17 C the step control failed on the data source's branch
       (ss_n40C_1v44, tt_025C_1v80, tt_025C_1v10) and at 1e-20 C on the supply's.
     - ``make low-supply`` and ``reports/low-supply-dfxtp_1.md`` (settings, proofs and floors at nine corners),
       ``tests/test_ladder.py`` (the climb).
   * - U1
     - A proof that compares fits over different ranges can't pass: at tt_025C_1v10 a four-point and a five-point
       fit differ by 1.8% through the range alone, and the tightest setting has nothing above it.
     - high
     - Fixed. The proof runs the fit's own offsets and the two runs of its tie at the next rung, about that rung's
       own balance point, and compares τ (0.15%), each Tw (1%) and each t_res (a hundredth of τ). The top rung is
       run only for proofs.
     - ``tests/test_ladder.py``: the same offsets are run, τ, each window and one t_res just inside and past their
       bounds, the worst taken in both orders, the proof rung never in use.
   * - U2
     - Tw extrapolated with the predicted τ carries τ's error about six times at tt_025C_1v10.
     - high
     - Built at the anchors. Two reads of a pair's half-difference give τ_s, which lay within 1% of the fitted τ at
       the five measured anchors, and δ puts the half-difference at 10 mV a τ_loop after the first read, where the
       escape is taken. The escape is not constant over the anchors, so Tw is not predicted from it.
     - ``make short-window`` (``reports/short-window-dfxtp_1.md``), ``tests/test_window.py`` (a and τ_s of a
       synthetic loop by hand) and ``miss:surrogate:dfxtp_1:tw:rise`` in ``signoff/pending``.
   * - U3
     - The tie of Tw to t_nom was taken at the fit's first point; with falling data clock-to-Q less t_res drifts
       0.14·τ per half decade, so a start moved by one point moves Tw by 15%.
     - medium
     - Fixed. The tie is clock-to-Q less t_res where clock-to-Q crosses t_nom + 5τ, interpolated in ln offset, or at
       the deepest clean run where the sweep ends short of it; the sidecar's ``tie`` names which.
     - ``tests/test_fit.py``: the start moved by one point holds Tw, and the first-point rule moves it by exp(−0.14);
       the tie in the last clean interval and at the deepest clean run.
   * - U4
     - Low-supply anchors in CI with their proofs add about 78 CPU-minutes.
     - medium
     - Built. The low-supply anchors and their proofs run in ``make anchors``; CI keeps its own four anchors.
     - ``make anchors`` (``reports/anchors-dfxtp_1.md``).
   * - U5
     - The short-window runs at non-anchor corners had no proof, and the benchmark charged neither proofs nor the
       slave's anchors.
     - medium
     - Not built. Comes with the short-window search and its proof at the next rung.
     - ``review:U5`` in ``signoff/pending``.
   * - U6
     - Three anchors at 1.10 V lie on one line in supply and temperature.
     - low
     - Built. ff_125C_1v20 replaced ff_125C_1v10, and the rule is checked in code for every leave-one-out subset.
     - ``tests/test_surrogate.py`` (three anchors at 1.10 V are refused by name).
   * - U7
     - Reads a few τ_loop after the CLK crossing still see the clock edge, and the loop's metastable level is not
       Vd = 0.
     - high
     - Built. a is read from a pair's half-difference, which drops Vd_m, at the first read whose growth agrees with
       the growth over the τ_loop before it within 1%, and the search closes on the second difference of Vd, which
       drops a steady drift of Vd_m too. A read counts only after both input ramps have ended (the twelfth
       review, AB1). Shown at the nominal slews of 34 of the 36 measured edges; the slew pairs of the template are
       not run.
     - ``tests/test_window.py`` (a loop held back by its clock edge, a drifting level) and ``review:U7`` in
       ``signoff/pending``.

Seventh review
--------------

One reviewer worked the tolerance ladder, the settled fit start and the tie at t_nom + 5τ through the first
flow run of ``make low-supply`` while it ran, from its logs, the run cache and probe sweeps, with four comparison
runs of its own.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covering test or run
   * - W1
     - The Norton drive (a current source across 1 Ω, in the first flow run) was what failed the sample's default
       proof. At tt_025C_1v80 with falling data at the default rung, voltage sources put s0 2.6e-15 s later and deep
       t_res 0.018·τ lower than the Norton drive; at the fine rung the two agreed within 0.0006·τ. The drive's own
       test compared only a clean capture, where they differ by under 10 ppm.
     - high
     - Fixed. CLK and D are voltage sources on every rung. A Norton node settles to reltol of its 1 A current, 0.18 mV
       at the default reltol. Used only above the default rung, where a voltage source's branch failed (reltol 1e-5
       at ss_n40C_1v35, 1e-6 at tt_025C_1v10), the Norton drive agreed with voltage sources at the fine rung within
       7 ppm on clock-to-Q and 0.0007·τ on t_res 1 ps either side of s0 at tt_025C_1v80, but the default rung's proof
       then compared two drives as well as two tolerances and failed at ss_n40C_1v76 (Tw 2.3%, against 0.3% with
       voltage sources on both rungs). A corner where the voltage source fails stays on the list with that cause.
     - The sample's own tolerance proof in CI (``tests/test_dfxtp_metastability.py``) and
       ``reports/low-supply-dfxtp_1.md``.
   * - W2
     - Gating every t_res at a hundredth of τ failed proofs on a single glitch: in the first flow run, fine against
       finer at tt_025C_1v80 with falling data moved τ 0.002% and Tw 0.3% with one point 0.04·τ off, and the slave,
       with no Tw, failed on one point.
     - high
     - Fixed. τ and Tw gate as the plan says; the largest change of one t_res is written beside the proof.
     - ``tests/test_ladder.py::test_one_resolution_time_off_is_reported_and_does_not_fail_a_proof_whose_tau_and_tw_hold``.
   * - W3
     - The ladder climbs onto the rung that failed the proof, also where that rung could not run.
     - high
     - Fixed for a rung that can't run: the proof is not made and the loop fails there, as the plan says. A rung
       that runs and disagrees is still climbed onto, since its own fit then has to prove against the rung above.
     - ``tests/test_ladder.py::test_a_proof_whose_next_rung_can_not_run_is_not_made_and_the_loop_stops``.
   * - W4
     - The start could move into the floor: at ss_n40C_1v28 (falling data, old side) the runs below 1e-15 s
       saturate with slopes near half the deep slope that agree among themselves, and the fit gave τ of
       0.71·τ_loop with no error.
     - high
     - Fixed. The start may move only above the side's floor, its first slope that is not positive or falls more
       than 20% below the one above.
     - ``tests/test_fit.py::test_a_start_never_moves_below_the_floor`` and the overshooting case that must still fit.
   * - W5
     - At ss_n40C_1v60 with falling data Tw moved 7.9% from default to fine and 6.3% from fine to finer in the
       first flow run, so the ladder may not prove it.
     - high
     - Resolved by judging the step first: the default rung's step did not hold at τ_loop/40 (Tw 19% with falling
       data), and at τ_loop/80 it holds and proves against the fine rung (Tw 0.03% and 0.04%). The shift was the
       coarse step's, not the tolerance's.
     - ``reports/low-supply-dfxtp_1.md`` (ss_n40C_1v60 measured).
   * - W6
     - Runs without a proof (``make sidecar``, validate's reference) started at the default rung, which the full
       run had rejected at the sample's corner.
     - high
     - Fixed for every proven corner: ``pamet reference --settings`` writes each proven corner's rungs into
       ``pamet/settings.toml``, and every run starts there; a record whose proofs did not all hold is not taken.
       A corner with no entry still starts at the default.
     - ``tests/test_reference.py::test_settings_take_no_corner_whose_proofs_are_missing_or_failed``,
       ``tests/test_dfxtp_metastability.py`` (the sample's sidecar is at the rung its settings give).
   * - W7
     - The tolerance proof ran before the step was judged, and a climb reset the step to τ_loop/40.
     - medium
     - Fixed. The step is judged first, the tolerance proof runs only at a step that holds, and a climb after a
       proof that does not hold keeps that step. A climb for any other reason starts again at τ_loop/40: at
       tt_025C_1v20 two halvings moved τ more, not less (0.6%, 1.7% and 2.6% with rising data), and the next rungs
       at τ_loop/160 stopped on the sources' branches.
     - ``tests/test_ladder.py``: the tolerance proof only at a step that holds, the climb at the held step, and
       the climbs from τ_loop/40 after two halvings and after a failed run.
   * - W8
     - A fit more than 5% from τ_loop counts as a setting that succeeded.
     - medium
     - Not changed. Climbing until τ agrees with τ_loop would pull the reference towards the surrogate's own
       feature; such an edge is left out of the sidecar and listed, as before.
     - ``tests/test_characterise.py`` (an edge just past 5% is left out).
   * - W9
     - CI grows by about 19 minutes on two cores if the sample's corner climbs to finer.
     - medium
     - Measured on two cores with the sample at the rung it settles on.
     - ``reports/ci-budget.md``.
   * - W10
     - The sidecar reader and the bench accept the proof rung as a setting, a proof against another rung, and
       proof figures past their bounds.
     - low
     - Fixed in the reader, which the bench reads through.
     - ``tests/test_sidecar.py`` (each of these garbled).
   * - W11
     - An unresolved run just below the fit was written as no floor.
     - low
     - Fixed.
     - ``tests/test_ladder.py::test_an_unresolved_run_just_below_the_fit_is_the_floor``.
   * - W12
     - Where the tie falls back to the deepest clean run, Tw depends on where the floor lies (about 15% a point
       with falling data), and the proof, which keeps the looser rung's tie place, can't see it.
     - low
     - Not fixed; no sweep of the flow fell back. The sidecar names the fallback in ``tie``.
     - ``review:W12`` in ``signoff/pending``.

Eighth review
-------------

The plan's fifth review worked the time base of the inputs against the requirements, after runs in copies of the
project at 876b499 had traced the low-supply floor to input points that move with the skew. Its rows X0 to X8
are answered here, and X3, X5, X8, X9 and X10 in the tenth review, which came with the cold ss corners.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covering test or run
   * - X0
     - The data's extra PWL points moved with the skew, so ngspice's step sequence through the edges differed from
       run to run. At tt_025C_1v10 with falling data that acted as a skew error of about 3e-15 s at reltol 1e-4 and
       1e-6 alike, and t_res stopped growing at about 7·τ_loop (finding B16); at ss_n40C_1v28 and ss_n40C_1v40 the
       error reached 1e-14 s.
     - high
     - Fixed. After a first stage on plain inputs, both inputs are sampled on one time base with their own corner
       points dropped inside its windows, so only the data's levels change between runs. Each run's deck is
       checked against the first of its search.
     - ``tests/test_stimulus.py`` (two skews' decks differ only in levels; a point moved by 1e-18 s fails) and
       ``reports/grid-dfxtp_1.md`` at tt_025C_1v10 and tt_025C_1v20.
   * - X1
     - With the clock's points spaced at a fraction of the step, halving the step refined the clock edge too, and
       Tw moved 1.9% to 6.8% against half the step while τ held.
     - high
     - Fixed. The spacing is a setting of its own, proven on the same windows at half of both spacings (τ 0.15%,
       Tw 1%). The step proof halves the step alone on the edge's own time base, and a halved step or spacing takes
       the proof's runs as its own.
     - ``tests/test_characterise.py`` (Tw 0.99% and 1.01%, τ 0.149% and 0.151% against half the spacing; the
       spacing proof keeps the windows and the step), ``tests/test_ladder.py`` (a spacing that does not hold is
       halved, then the rung climbs), and the spacing table of ``reports/metastability-dfxtp_1-tt_025C_1v80.md``.
   * - X2
     - Clock points 0.14 to 0.2 fs from data points stopped runs at ss_n40C_1v10 and ss_n40C_1v20 with "timestep too
       small" on ``vpwr#branch``.
     - high
     - Fixed. Each spacing is a whole number of 2^-60 s units and the coarser is a whole multiple of the finer, so
       the data's times are a subset of the clock's or the other way round. Points outside the windows are moved to
       multiples of the finer spacing.
     - ``tests/test_stimulus.py`` (the smallest gap of a rendered deck at equal slews and at both off-diagonal
       pairs). The runs at ss_n40C_1v10 and ss_n40C_1v20 are in ``reports/low-supply-dfxtp_1.md``.
   * - X3
     - At the cold ss corners the default rung's balance points lay 20 to 80 ps from the finer rung's; some corners
       were clean only from the fine or the finer rung with a Norton drive.
     - high
     - Built with the cold corners; see the tenth review.
     - The tenth review.
   * - X4
     - A grid over the whole balance bracket (±20 µs at ss_n40C_1v10) is millions of points a run.
     - high
     - Fixed. The first stage halves on plain inputs to a 1 ps bracket, and the time base covers that bracket, a
       margin of the larger of 20 ps and an eighth of the data edge, and both ramps. An input may take at most
       10000 points, checked on every time base, a halved spacing's too.
     - ``tests/test_stimulus.py`` (the limit at the last point and one past it) and the point counts and cost of
       each corner in ``reports/grid-dfxtp_1.md``.
   * - X5
     - Setup and hold searches stayed on the delay runs' settings, so at the cold ss corners they would inherit
       s0's 20 to 80 ps error.
     - high
     - Setup and hold searches run in the same two stages, on a time base of their own, and the half-step proof at
       the grid centre keeps it. The corner's proven rung and drive came with the cold corners; see the tenth
       review.
     - ``tests/test_dfxtp_constraints.py`` (the table value pushes clock-to-Q out by 10%) and the tenth review.
   * - X6
     - One spacing per corner can't serve a 10 ps edge; 5.2 ps gives a 10 ps ramp two or three samples.
     - high
     - Fixed. Each input's spacing comes from its own slew (its edge over the points an edge), and the spacing is
       proven again at both slew pairs off the diagonal of the constraint template, where each input has its
       smallest slew. A corner whose spacing does not hold there is not written.
     - The pair rows of the spacing table in ``reports/metastability-dfxtp_1-tt_025C_1v80.md`` (CLK 10 ps with D
       1.5 ns, CLK 1.5 ns with D 10 ps), run by ``make characterise`` in CI.
   * - X7
     - The sidecar kept the step but not the drive, the window or the rung's name, so a bench could re-measure a
       corner on another drive or time base.
     - medium
     - Fixed. The sidecar records the drive and its resistance, the rung with its four tolerances, the points an
       edge, and per data edge each input's spacing and window with every digit. ``pamet tau-bench`` lays the very
       same time base, and ``pamet validate`` starts its reference at a written sidecar's rung, step, spacing and
       drive. The reader refuses a sidecar missing any of them.
     - ``tests/test_sidecar.py`` (each new field missing, garbled windows and spacings, an unknown drive),
       ``tests/test_characterise.py`` (the bench's time base equals the written one), ``tests/test_ladder.py``
       (validate's start at the written settings).
   * - X8
     - chgtol was kept at its default on every rung, but a 3 fF node holds less than 1e-14 C at every supply, so
       chgtol sets the step's error bound at every corner.
     - low
     - Measured with the cold corners; see the tenth review.
     - The tenth review.

Ninth review
------------

One reviewer who had not written the time base worked it through concrete cases: the point counts at every
template slew of ss_100C_1v40 and ss_n40C_1v28, the first stage and the t_nom runs at ss_n40C_1v10, the hold
search's mapping of skews, the proofs' time bases and the sidecar's round trip, with a few probe runs at
tt_025C_1v80. Its four findings follow. It also found the hold mapping, the coverage of the sweep and of a 17 ps
fault, the point arithmetic at ss_n40C_1v10 (under 2^53 units up to the last t_nom run) and the order of the proofs
sound.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covering test or run
   * - Y1
     - The constraint jobs gained the points an edge in their key, but the Liberty writer still looked them up
       without it, so every run with tables stopped with a KeyError after all its runs.
     - high
     - Fixed. The writer takes the searches made on the settled spacing.
     - ``tests/test_characterise.py::test_the_liberty_tables_take_the_constraints_searched_on_the_settled_spacing``
       (160 and 320 points, with a decoy on another spacing) and ``make characterise`` in CI.
   * - Y2
     - After two halvings of the spacing (640 points an edge) the D input of a 10 ps edge needs 4147 points, past the
       limit of 4000 then in code, so such a corner could never be written; and a halved time base was never held
       to the limit at all (its proof took 5444 points).
     - medium
     - Fixed. The limit is 10000 points and is checked on every time base, a halved one too, at the most points
       the window can take wherever the closing edge lies.
     - ``tests/test_stimulus.py`` (the limit at its last point and one past, for a laid and a halved time base).
   * - Y3
     - ``pamet validate`` took the step as the sidecar's six-digit step over its six-digit τ_loop, 0.025000035 at
       tt_025C_1v80, so every deck missed the run cache and it measured a step slightly off the written one.
     - medium
     - Fixed. A written step reads back as τ_loop/40 halved a whole number of times, or is refused; the bench
       reads it the same way.
     - ``tests/test_characterise.py`` (τ_loop/40, /80 and /160 read back exactly; steps off the ladder refused).
   * - Y4
     - A hold search's time base recorded no lead, while every hold run used the longer lead of its clean capture,
       3.09 ns more at tt_025C_1v80.
     - low
     - Fixed. The hold search's time base keeps the lead its runs use.
     - ``tests/test_characterise.py::test_a_constraint_closes_on_its_time_base_with_the_lead_its_runs_use``.

Found while building
--------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covering test or run
   * - B1
     - With a slow closing edge, the master's Vd passes 0.5·VDD on its way into balance while CLK is still rising,
       so "the first time abs(Vd) reaches 0.5·VDD" lies before the balance. At 500 ps slews on dfxtp_1, Vd is
       −1.43 V at the clock's 50% point.
     - medium
     - t_res is taken at the last crossing of 0.5·VDD towards the decided value, after which the loop stays
       decided.
     - The sweep in ``reports/metastability-dfxtp_1-tt_025C_1v80.md``, where t_res grows by about τ·ln√10 per
       half decade on both sides.
   * - B2
     - With falling data, dfxtp_1's slave inverter sits near its threshold while the master hovers, and its output
       drifts towards Q's threshold. Deep in the sweep Q falls up to 71 ps before the master loop resolves, so the
       clock-to-Q slope gives 62.4 ps against 70.8 ps from the loop's own t_res. On the old side the same drift
       moves Q away from its rail.
     - medium
     - τ is now fitted on t_res of both sides (finding T1), and clock-to-Q only ties each side's window to t_nom
       at the shallow end of the fit. The clock-to-Q slope is written beside τ as a second look, and the falling
       edge's 12% gap stands in ``signoff/pending`` as a miss. The kept side's excursion is measured at the deepest
       old run and written as ``q_excursion_v`` (38 mV for falling data at tt_025C_1v80).
     - ``tests/test_dfxtp_metastability.py``: the hand calculation from t_res on both sides of both edges, the
       clock-to-Q slope against τ (the falling edge a listed miss), and the excursion against Q's crossings in a
       second run.
   * - B3
     - The setup and hold searches used a maximum step of τ_loop/10 that no run had proven.
     - medium
     - Every setup and hold search at the grid centre is repeated at τ_loop/20, and ``pamet characterise`` writes
       nothing when a value moves by more than 0.2 ps. In the sample the largest move is 0.16 ps (hold, falling
       data).
     - ``tests/test_characterise.py`` (0.2 ps just inside and just past, in both orders) and the constraint step
       table in ``reports/metastability-dfxtp_1-tt_025C_1v80.md``.
   * - B4
     - A draw of ten one-line mutants over the measurement code left five alive: the fit's finite-offset and
       duplicate-offset checks each failed later with another message, no test ran ``nldm_run`` or reached
       ``loop.admittance``, and no sidecar had a decision fraction of 1 or more.
     - medium
     - Each now has a test that kills it.
     - ``tests/test_fit.py`` (the message of each garbled sweep), ``tests/test_measure.py`` (an output edge just
       past half its segment), ``tests/test_loop.py`` (τ_loop against a hand calculation through
       ``loop.analyse``), ``tests/test_sidecar.py`` (decision fractions of 0.999, 1 and 1.5).
   * - B5
     - The master's and the slave's loop netlists were written to one file, ``build/netlists/CELL.loop.spice``,
       so two loop analyses running at once could read each other's ports.
     - high
     - Each loop netlist is named by the SHA-256 of its content and never rewritten.
     - ``tests/test_loop.py`` (two loops' netlists side by side).
   * - B6
     - The balance search halved its bracket 42 times from ±1.14 ns to 1e-21 s, for the master, the slave and
       the bench alike, which the CI budget could not carry with the slave added.
     - low
     - Once two runs on one side have a t_res, the search places s0 from them with τ_loop and steps a quarter of
       the distance past it. The closing bracket and the 1e-21 s limit are unchanged. A jump that does not halve
       the bracket is followed by a halving, and after four misses the search only halves (finding R5).
     - ``tests/test_bisect.py`` (unequal windows on the two sides in both orders, τ from half to twice τ_loop, a
       hand calculation of one estimate, runs without t_res). The sample's balance searches took 22 to 31 steps.
   * - B7
     - At tt_025C_1v10 the falling edge's sweep stopped at s0 + 10 ps with a run that kept the old value, after
       the step rule of finding T0 had been built. Runs within 1e-14 s of s0 decided both ways with t_res of
       80 to 100 ns (about 8·τ_loop): the numerical noise floor lies near 1e-14 s there, against below 3e-19 s at
       tt_025C_1v80.
     - medium
     - A sweep run below the first offset that decides for the other side now marks that side's noise floor, and
       the side goes no deeper. The fit runs on the points above it, and a side with fewer than four clean points
       fails. The floor is written into the record.
     - The anchor runs in ``reports/anchors-dfxtp_1.md``.
   * - B8
     - The reference can't be measured at most of our low-supply corners, nor at one slow shipped corner. With the
       step rule of T0 and the noise floor of B7: at ss_n40C_1v10 and ss_n40C_1v20 a sweep run 10 ps from the
       falling edge's balance point decided for the other side; at tt_025C_1v10 and ss_n40C_1v76 the falling
       edge had only three clean points above the noise floor; at tt_025C_1v20 and ff_125C_1v20 the step did not
       hold τ within 0.15% (0.67% and 1.7% at tt_025C_1v20, 0.33% with falling data at ff_125C_1v20). At
       tt_025C_1v80 the slew pair CLK 1.5 ns, D 10 ps with falling data had three clean points.
     - high
     - A loop whose step does not hold is now run at half the step, up to twice, which brought ff_125C_1v20 in.
       The others stand in ``signoff/pending`` by name, and no figure is filled in for them. The anchors are the
       six that could be measured; our 1.10 V and 1.20 V corners are each represented by ff_125C.
     - ``reports/anchors-dfxtp_1.md`` (measured anchors and the reasons for the rest). On the time base (finding
       X0) the slew pair CLK 1.5 ns, D 10 ps with falling data is clean to 3.2e-19 s with 14 points a side, and
       ``make characterise`` measures it in CI with its spacing proof; tt_025C_1v10 and tt_025C_1v20 are measured
       in ``reports/grid-dfxtp_1.md``.

   * - B9
     - A run that a signal stopped (exit status −15, from a flow run stopped part-way) was cached as a failed run,
       and the next flow took it as the slave's half-step run failing at ss_n40C_1v20 and ss_n40C_1v28.
     - high
     - A cached run stopped by a signal is run again, and one stopped twice is an error, never a failed run.
     - ``tests/test_sim.py`` (a stand-in ngspice that kills itself once, and one that always does).
   * - B10
     - At ss_n40C_1v10 and ss_n40C_1v20 the first sweep run, 10 ps from s0, decided for the wrong side at the
       default tolerances: with falling data the run 10 ps before s0 (8.0518 ns) took the new value at
       ss_n40C_1v10, and the run 10 ps after it (2.3314 ns) kept the old one at ss_n40C_1v20. The loop's
       transconductances at ss_n40C_1v10 are 1.0 and 5.5 nS, so the default abstol of 1 pA is the current of 0.2
       to 1 mV of imbalance, and the decisions near s0 are not monotonic in the skew.
     - high
     - The ladder: such a setting fails and gives way to the next rung, whose abstol is 1 fA.
     - ``reports/low-supply-dfxtp_1.md`` (the default rung's reason and the rung settled on at each corner).
   * - B11
     - The slave's bracket of ±50 mV gave the new value at −50 mV at ss_n40C_1v28 (and at ss_n40C_1v10). At the
       default tolerances the slave at ss_n40C_1v10 with rising data kept the old value at +0.1 V and took the new
       one at +0.2 V, while in a probe at reltol 1e-6, vntol 1 nV, abstol 1 fA and chgtol 1e-20 C its balance lay
       97.5 µV from the trip point.
       The release's own numerical error at 1 pA, not leakage, moved the balance.
     - high
     - The ladder, as B10. The bracket is not widened, because a wider bracket found a balance made of that error.
     - As B10.
   * - B12
     - At ss_n40C_1v35 the slave's sweep had two clean points from 1e-5 V down at the default tolerances: its
       floors lay at 1e-7 V and 1e-6 V, about the default vntol of 1 µV. With vntol at 1 nV (probes at reltol 1e-5
       and 1e-6) the sweep was clean to its deepest decade, 1e-10 V, for both data levels.
     - medium
     - The ladder, as B10.
     - As B10.
   * - B13
     - A draw of ten one-line mutants left two alive: in ``surrogate.points`` the slave's τ divided by PS instead of
       multiplied, and in ``nldm_deck`` the second capture placed before the first.
     - medium
     - Each now has a test that kills it, run against the mutant.
     - ``tests/test_surrogate.py::test_points_from_a_record_carry_each_loops_own_values_in_seconds``,
       ``tests/test_measure.py::test_the_clock_to_output_deck_stores_then_captures_one_then_zero_in_order``.
   * - B14
     - The fit's start and τ can swing between two offsets: a first slope 8% steep lifts τ enough to move the 2τ
       point one offset down, and the fit from there moves it back. The first flow with the 10% settling bound
       stopped at ss_n40C_1v60 with "point selection did not settle".
     - medium
     - Where the start swings, the deepest of its places is taken.
     - ``tests/test_fit.py::test_a_start_that_swings_between_two_offsets_ends_at_the_deeper``.

   * - B15
     - At tt_025C_1v20 the step did not hold against half of it (τ 0.67% and 1.7% in the plan's run), and the run
       at half the step was not repeated. Repeated on the ladder, two halvings at the default rung moved τ more, not
       less (0.6%, 1.7% and 2.6% with rising data, Tw 14% at τ_loop/160), so the step is not what moves it. The fine
       rung's step did not hold either (τ 0.6% and 2.1%), and the halved runs at fine and finer stopped with
       "timestep too small" on the data source's branch.
     - high
     - Fixed by the time base (finding X0): the step held the first time, with τ within 0.005% and Tw within 0.23%
       of half the step, and the corner proved at the default rung.
     - ``reports/grid-dfxtp_1.md``; the plain inputs' runs in ``reports/low-supply-dfxtp_1.md``.
   * - B16
     - With falling data at tt_025C_1v10, t_res stops growing at about 7·τ_loop (80 ns) from about 1e-14 s down at
       every rung from reltol 1e-4 to 1e-6, while the slope is still settling down to 1e-13 s (0.87, 0.96 and 1.09
       times τ_loop per unit of ln(1/Δ) above it at the default rung), so no rung leaves four settled
       clean points. Rising data is clean to 3.2e-19 s at the same corner.
     - high
     - Fixed. The cause was the data's PWL points moving with the skew (finding X0). On the time base both edges
       are clean to 3.2e-19 s at the default rung, with τ of 1.024·τ_loop for falling data, proven at τ_loop/80
       and 640 points an edge.
     - ``reports/grid-dfxtp_1.md``; the plain inputs' runs in ``reports/low-supply-dfxtp_1.md``.

   * - B17
     - The sidecar wrote τ_loop to six digits, so a deck rebuilt from it put the closing edge 354 time units (0.3 fs)
       from characterisation's. On a fixed time base that moves the clock's
       ramp against its samples, and the deepest old run with falling data (3.2e-19 s from s0) showed a larger Q
       excursion than the sweep's own run.
     - medium
     - Fixed. τ_loop keeps every digit in the sidecar, each time base records its closing edge, and the bench
       refuses a timeline that does not land on it.
     - ``tests/test_characterise.py`` (a closing edge one unit and 354 units off is refused) and
       ``tests/test_dfxtp_metastability.py::test_kept_output_excursion_against_crossings_of_a_second_run``.
   * - B18
     - Setup and hold tables on the shipped 3 by 3 grid missed direct searches between its points by up to 14.7 ps.
     - high
     - Fixed. Each table's grid grows where its checks miss (``make constraint-grid``).
     - ``tests/test_dfxtp_constraints.py::test_table_holds_between_grid_points``
   * - B19
     - Setup with falling data missed up to 5.6 ps between D 0.01 and 0.5 ns; checks visited only geometric middles.
     - high
     - Fixed. Checks at both middles; its grid grew to 10 by 5.
     - As B18.

Tenth review
------------

The cold ss corners on the time base answer the rows X3, X5, X8, X9 and X10 of the eighth review. One reviewer who
had not written the change then worked it through concrete cases: the worst corner (ss_n40C_1v10 at τ_loop/80 on
the Norton drive), the sample at tt_025C_1v80, the agreement cut against proofs whose balance differs from the
setting's, the tie of a cut fit, the order of the ladder's actions over two edges, and setup and hold at
ss_n40C_1v10 and ss_n40C_1v28, with probe runs on one core in a build folder and run cache of its own, and the
first two flow runs of ``make low-supply``'s corners. Its findings are Z1 to Z11. It also found the drive's round
trip through the sidecar, the bench and ``pamet validate``, the Norton deck's current direction, the deck check on
Norton decks, the drive proof's figures, the sample's proofs, the settings table's checks and the hump case
sound.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covering test or run
   * - X3
     - At the cold ss corners the default rung's balance points lay 20 to 80 ps from the finer rung's; some corners
       were clean only from the fine or the finer rung with a Norton drive.
     - high
     - Built. A loop on voltage sources moves to a Norton drive (a PWL current source across 10 Ω on CLK and D) at
       the same rung, step and spacing wherever it would give way for its tolerance, and keeps it for every run
       and proof from there. On voltage sources the finer rung at ss_n40C_1v28 stopped growing t_res at 1e-14 s
       where on the Norton drive it was clean to 3.2e-19 s. The drive is proven once against voltage sources at
       tt_025C_1v80 (τ 0.0073%, Tw 0.081%, t_nom 0.0075% at most).
     - ``tests/test_ladder.py`` (a failed run or proof on voltage sources goes to Norton at the same setting, on
       Norton it climbs, the slave never goes), ``tests/test_stimulus.py`` (the Norton deck), ``make drive``
       (``reports/drive-dfxtp_1.md``) and ``make low-supply`` (``reports/low-supply-dfxtp_1.md``).
   * - X5
     - Setup and hold searches stayed on the delay runs' settings, so at the cold ss corners they would inherit
       s0's 20 to 80 ps error.
     - high
     - Built. The searches run on the master's settled rung, points an edge and drive. At the grid centre they are
       proven against half the step (0.2 ps) and, where the rung is above the default, against the next rung
       (0.5 ps); a sidecar-only flow run with ``--centre-constraints`` records both.
     - ``tests/test_ladder.py`` (0.5 ps plus and less a little, both orders), ``tests/test_characterise.py`` (the
       tables take the searches on the settled spacing, rung and drive) and the centre table of
       ``reports/low-supply-dfxtp_1.md``.
   * - X8
     - chgtol was kept at its default on every rung, but a 3 fF node holds less than 1e-14 C at every supply.
     - low
     - Measured. chgtol is a member of every rung and of the sidecar. Lowered alone at one rung it moved τ by at
       most 0.026% and Tw by 0.16% at tt_025C_1v80; lowered on the fine and finer rungs it made the fine rung miss
       its proof at tt_025C_1v80 (Tw 1.07% and 1.28%) where the default held. Every rung keeps 1e-14 C.
     - The chgtol table of ``doc/method.rst`` and the ladder table of ``reports/low-supply-dfxtp_1.md``.
   * - X9
     - Falling-data runs from 3.2e-17 s down scattered by 1 to 100 steps between step settings inside the 20%
       slope cut and moved Tw by 2% to 4%.
     - high
     - Built. The three proofs of a round run side by side, and each side's fit ends at the deepest offset down
       to which every proof's t_res agree with the setting's within 0.03·τ, taken against their difference at the
       side's first three offsets. The setting and its proofs are then fitted again over the same offsets.
     - ``tests/test_ladder.py`` (a deep point 0.0301·τ off leaves the fit, 0.0299·τ stays; a proof with no run
       there ends the side; a uniform shift keeps every point) and the fit-end table of
       ``reports/low-supply-dfxtp_1.md``.
   * - X10
     - At ss_n40C_1v10 a step of τ_loop/40 steps over the loop's exit, so t_res came out one step early.
     - medium
     - Built. The step proof halves the step as before, and a search or fit that fails is tried at half the step
       before the loop gives way for its tolerance. The report lists the loops that settled at τ_loop/80 or less
       and whether they started there.
     - ``tests/test_ladder.py`` (a failed fit halves first) and the settings table of
       ``reports/low-supply-dfxtp_1.md``.
   * - Z1
     - The agreement bound compared t_res point by point, so a proof uniformly 0.031·τ late cut a whole fit to
       no points (ss_n40C_1v28, the slave at ss_n40C_1v40), while two deep runs a side 0.0125·τ off stayed in and
       moved Tw by 1.55% (ss_n40C_1v44).
     - high
     - In part. Each proof's differences are taken against their difference at the side's first three offsets,
       so a common shift is left to the Tw bound. Runs inside 0.03·τ that still move Tw stay in the fit, and the
       proof's own bounds then fail the setting; a bound weighted by each point's leverage was not built.
     - ``tests/test_ladder.py`` (the reference's cases) and ``review:Z1`` in ``signoff/pending``.
   * - Z2
     - At the top rung a failed main fit ended the loop without trying the step or the spacing (ss_n40C_1v10,
       ss_n40C_1v20, ss_n40C_1v28, ss_n40C_1v40 and ss_n40C_1v76 in the first flow runs).
     - high
     - Fixed. A failed search or fit halves the step first, and at the top rung a loop that would climb halves
       the step and then the spacing as far as each goes before it fails.
     - ``tests/test_ladder.py`` (the top rung's halvings and their notes).
   * - Z3
     - At ss_n40C_1v10 setup moves by about 2 ps with the spacing of its time base and by 1.1 ps at the next rung,
       and its step of τ_loop/10 (202 ns against a t_nom of 7.9 ns) bounds nothing. No constraint proof varies the
       spacing, and a failed centre proof has no ladder action.
     - high
     - Not fixed here. The next-rung proof reports the 0.5 ps miss; the constraints' own spacing proof, a step
       capped by t_nom and their own halvings come with the Liberty at every corner.
     - ``review:Z3`` in ``signoff/pending`` and the centre table of ``reports/low-supply-dfxtp_1.md``.
   * - Z4
     - A constraint search that raised lost the whole corner, its proven metastable results too.
     - medium
     - Fixed. A search that can't be made comes back as its reason: the tables stop, and a centre row names it.
     - ``tests/test_ladder.py`` (rows with a search not made).
   * - Z5
     - The step and spacing proofs had to pass a fit of their own, so ss_n40C_1v76 was lost to "only 2 clean
       points" in the half-spacing proof with both sides decided down to 3.2e-19 s.
     - medium
     - Fixed. Those proofs are left unfitted and judged only through the agreement and the refit over the
       setting's offsets. A halved setting fits the proof's runs when it takes them as its own.
     - ``tests/test_characterise.py`` (the proofs run unfitted) and ``tests/test_ladder.py`` (``with_fit``).
   * - Z6
     - The 3% start rule rejected sweeps decided on both sides to 3.2e-19 s (ss_n40C_1v35 and ss_n40C_1v40 with
       falling data), and the floor could end the range at a hump that fell by more than 20% in one half decade.
     - medium
     - In part. The floor is now a slope more than 20% below the median of the slopes above it, so a hump is not
       one. At ss_n40C_1v35 the falling edge's slopes fall from 1.09 to 1.05·τ_loop on the new side and from 1.22
       to 1.04 on the old over the whole sweep at the fine rung and τ_loop/40, so the rule is right to refuse it
       there; a failed fit now halves the step before the loop gives way. Under the new start the sample's Tw moved
       by −9.7% with falling data and +2.9% with rising data, and its τ came closer to τ_loop with both.
     - ``tests/test_fit.py`` (the hump case and the floor's cases), the sample's sidecar in ``models/`` and the
       floors table of ``reports/low-supply-dfxtp_1.md``.
   * - Z7
     - The cut fit's tie could fall on a run the tolerance proof never made.
     - medium
     - Fixed. The tolerance proof ties at the uncut fit's pair and share, whose runs it made.
     - ``tests/test_ladder.py`` (a tight run set with the uncut pair only).
   * - Z8
     - At ss_n40C_1v10 the closing edge lies about 60 µs into the run, so an offset of 3.16e-19 s placed by
       absolute time was off by up to 1.4%, about 0.014·τ of t_res.
     - medium
     - Fixed. The data's levels inside the window are read from its edges placed about the closing edge, at each
       point's exact time from that edge.
     - ``tests/test_stimulus.py`` (two offsets 3.16e-19 s apart at a closing edge near 6e-5 s).
   * - Z9
     - The slew-pair rows and ``pamet validate`` publish uncut fits.
     - low
     - Not fixed. The pair spacing proof judges the cut fit; the pairs' written figures and validate's runs
       without proofs keep the fit's own end.
     - ``review:Z9`` in ``signoff/pending``.
   * - Z10
     - Ladder details: a tie between the sides' cuts fell to the proofs' names, halving and refining at their
       limits climbed without the Norton drive, one edge's reason could be dropped, and the slave's cut named
       volts as seconds.
     - low
     - Fixed.
     - ``tests/test_ladder.py`` (one case each).
   * - Z11
     - The starting settings of the cold corners came from the issue's runs, not from a flow run, under a header that
       called them a flow run's result, and the report counted a start at τ_loop/80 as a halving.
     - low
     - Fixed. The header says an entry is the setting a run proved or, where none has, the start the last run was
       given; the report gives where each loop started beside where it settled; the drive report is committed.
     - ``tests/test_reference.py`` (the settings and the settled-step line).

Eleventh review
---------------

The reference at every corner and the anchors' move to ss_n40C_1v10, tt_025C_1v10, ff_125C_1v20, ss_100C_1v40,
tt_025C_1v80 and ff_n40C_1v95 were worked by one reviewer who had not written them. It took the change through
concrete cases: the five measured anchors, the plan's six and the CI's four, a set whose corners lie near one
line, the candidates for k fitted on folds of four corners (with the earlier anchors' figures and trips from the
loop report), ``pamet validate`` against a held-out corner whose reference failed or is unproven, a record left
from an earlier run beside a fresh failure, and the cost table of a flow in which failed corners wrote no runs. It
ran no simulation, because the reference flow held every core. Its findings are AA1 to AA13.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covering test or run
   * - AA1
     - With five anchors a fold has four corners, so a candidate for k with four coefficients was fitted exactly
       and missed the corner left out by −52% to +84% for that reason alone. No rule chose a candidate.
     - high
     - Fixed. A candidate is judged only where a fold keeps two corners more than k has coefficients, the rule by
       which ``slopes_for`` gives the surrogate's k its slopes. One-term candidates (supply, temperature, process,
       trip over supply) are judged beside the constant, each fold's gain is shown, and ``choose_k`` takes the
       least worst error over the four τ classes, the one with fewer terms on a tie.
     - ``tests/test_surrogate.py`` (hand calculations of the constant and process candidates, the spare-corner
       rule, the choice in either order) and ``make anchors`` (``reports/anchors-dfxtp_1.md``).
   * - AA2
     - With ss_n40C_1v10 unmeasured, five anchors leave k a constant, and no report said so.
     - medium
     - Fixed. The anchors' report and the validation report name k's family on the anchors given.
     - ``tests/test_anchors.py`` and ``tests/test_validate.py`` (the family line).
   * - AA3
     - A limit of zero distance from one line passes sets that can't determine k. ff_100C_1v95, ss_n40C_1v28,
       tt_025C_1v20 and ff_125C_1v10 lie 0.0105 of the span from one line, and leaving ff_100C_1v95 out grows a
       scatter of k 112 times there.
     - medium
     - Fixed. The anchor rule also bounds each fold's gain at the corner left out by 10, so that a scatter of
       0.5% in k stays within the 5% gate. The plan's six reach 1.52, the five measured 5.0 and the CI's four 4.55.
     - ``tests/test_surrogate.py`` (the 0.0105 set, a gain just past and just inside the limit, and the gain of a
       rectangle's fourth corner by hand).
   * - AA4
     - ``--nominal-slews`` leaves out the spacing proof at the slew pairs off the diagonal, at the anchors without
       slew pairs too. At tt_025C_1v10 and ss_n40C_1v60 that proof is known to fail.
     - medium
     - Kept, because every value those anchors give is at the nominal slews and proven there, and the two anchors
       with slew pairs keep the proof. The corners where it fails keep a pending row for the spacing at the slew
       pairs, which the Tw table over the template needs.
     - ``signoff/pending`` (the pair spacing rows) and ``reports/reference-dfxtp_1.md``.
   * - AA5
     - A record from an earlier run was read before a fresh ``CELL.failed`` beside it, by ``pamet reference``, the
       anchors and ``pamet validate``.
     - medium
     - Fixed. A failed run removes the corner's record, sidecar and Liberty file from its output folder.
     - ``tests/test_characterise.py`` (a failed corner leaves its reason and runs, and no earlier file).
   * - AA6
     - Corners that failed before the runs were kept beside the reason added nothing to a row still printed as the
       total.
     - medium
     - Fixed. The row reads "at least" and names the corners whose runs were not recorded, and the report was made
       from a run of ``make reference`` at the head of the change.
     - ``tests/test_reference.py`` (both totals).
   * - AA7
     - Neither the anchors nor the held-out corners reach ss at −40 °C below 1.6 V.
     - medium
     - Fixed in part. ``pamet validate --reference`` scores every other measured corner of ``make reference`` beside
       the gate, never in it. The held-out list stays as it was, so that it is not chosen after its errors are
       known.
     - ``tests/test_validate.py`` (the score in either order) and ``make validate``.
   * - AA8
     - The benchmark of the surrogate's cost still describes its reference as the step alone, and charges no failed
       corner on either side.
     - low
     - Not rerun with this change. ``plan:figure:surrogate_cost_ratio`` stays in ``signoff/pending``, and the
       benchmark of equal deliverables comes with Tw at every corner.
     - ``signoff/pending``.
   * - AA9
     - The unmeasured anchor is a list kept by hand, and the anchor rule was not checked before a flow run.
     - low
     - Fixed. ``make anchors`` checks the rule first, and ``make validate`` stops when an anchor it leaves out has a
       record.
     - ``tests/test_surrogate.py`` (``pamet validate`` refuses three anchors at 1.10 V before it reads a record).
   * - AA10
     - ``--nominal-slews`` with ``--single-step`` wrote a record that named the wrong reason for the missing proof.
     - low
     - Fixed. The reference at the nominal slews alone needs its proofs.
     - ``tests/test_characterise.py``.
   * - AA11
     - ``make reference`` started the slowest corners last.
     - low
     - Fixed. The lowest supplies start first.
     - ``make reference``.
   * - AA12
     - The tests of the candidates could not catch swapped columns or a changed process level.
     - low
     - Fixed with hand calculations on fixed numbers.
     - ``tests/test_surrogate.py``.
   * - AA13
     - The ``review:V7`` and ``review:U4`` rows were stale.
     - low
     - Fixed in ``signoff/pending``.
     - ``tests/test_pending.py``.

Twelfth review
--------------

The short-window search and the sampling gain were worked by one reviewer who had not written them, against issue
15 and the plan's paragraphs on a, τ_s, Vd_m and the escape. It used the reference records of all 18 measured
corners, the readings of two flow runs of ``pamet short-window``, the τ and Tw definitions of ``pamet/fit.py``,
mutants of ``pamet/window.py`` in copies, and a synthetic noise probe, and ran no simulation. Its findings are AB1 to
AB15.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covering test or run
   * - AB1
     - The growth check passed while the clock ramp was still moving: 5 of 35 edges read a before the ramp ended
       (ff_n40C_1v95 with rising data at 9 τ_loop against a ramp that ends at 10.98), and the residual of the check
       follows the data edge's sign.
     - high
     - Fixed in part. A read is judged only once the read before it comes after both input ramps have ended, and
       the report gives the ramps' end beside the read. The 1% check still does not show that τ_s is the loop's
       asymptotic rate.
     - ``tests/test_window.py`` (the ramps' end at a 5 ns edge) and ``make short-window``.
   * - AB2
     - Even with the escape taken at δ from the reference's own sweep, Tw from a and τ_s misses the reference by
       −9.9% at tt_025C_1v10 and +8.7% at ff_125C_1v20 with falling data, because each side's Tw carries its own
       fitted τ, up to 1.96% from τ_s, times ln(Tw/δ) of about 7.4.
     - high
     - Not fixed. Which Tw the 5% bound is held against (the reference's line or Tw at the read's level) is a
       decision of the plan.
     - ``miss:surrogate:dfxtp_1:tw:rise`` and ``review:AB2`` in ``signoff/pending``.
   * - AB3
     - The left-out prediction takes t_nom and the tie's lead (clock-to-Q less t_res) from the anchor left out, and
       lead/τ_s alone is worth a factor of 1.05 to 4.9 in Tw. No short run gives the lead.
     - high
     - Not fixed. Where t_nom and the lead come from at other corners, and their runs, come with a Tw model that
       can hold.
     - ``review:AB3`` in ``signoff/pending``.
   * - AB4
     - The proof at the next tolerance compared a at different reads, a failed proof threw away the reading, and
       the bound on s0 (1% of δ) is tighter than the reference's own tolerance proofs move s0 (−40% of δ at
       tt_025C_1v10 with falling data, −1607% at ss_100C_1v40 with rising data).
     - high
     - Fixed in part. The proof runs its pair at the same δ and reads and keeps a failure with its reason. The
       bound stays the plan's, and the report shows where it does not hold.
     - ``tests/test_window.py`` (the proof's bounds) and ``review:U5`` in ``signoff/pending``.
   * - AB5
     - A short run costs 0.59 to 1.03 of a full run, because the preset, settle and lead before the edge dominate,
       and the search takes as many runs as the full bisection.
     - medium
     - Not fixed. The benchmark of equal deliverables comes with a Tw model that can hold.
     - ``plan:figure:surrogate_cost_ratio`` in ``signoff/pending``.
   * - AB6
     - The escape follows the final state and the corner: rising data's new side matches falling data's old side,
       and ss_100C_1v40, the only anchor at 5 ns slews, is the outlier of every one-feature model tried.
     - medium
     - Not fixed; a finding for the Tw model.
     - ``miss:surrogate:dfxtp_1:tw:rise`` in ``signoff/pending``.
   * - AB7
     - Mutants survived: a swapped side or edge in the rows, reads without the half edge, a flipped secant update,
       the proof at the same tolerance.
     - medium
     - Fixed in part with tests of the rows on a record whose edges and sides all differ, of the reads at a 5 ns
       edge, and of the proof's bounds. The flipped secant update and a curved growth have no test.
     - ``tests/test_window.py``.
   * - AB8
     - ``.venv`` was committed as a link to another tree's environment.
     - high
     - Fixed. It is out of the tree and the ignore rule matches a link too.
     - A clean clone's ``.ci/run``.
   * - AB9
     - The report was stamped with a tree that had changes, and the prose quoted an earlier run.
     - medium
     - Fixed. The report was made again from a clean commit and the prose names it.
     - ``reports/short-window-dfxtp_1.md``.
   * - AB10
     - The growth check tripped late with no edge to explain it (tt_025C_1v20 with falling data read at 9
       τ_loop), pushing δ towards the noise, and the first free read walked over gaps in the flags.
     - medium
     - Fixed in part. The flags must be contiguous, and the scans step by e^3 so that they overlap. The late trip
       and a noise level tied to the tolerance are not addressed.
     - ``tests/test_window.py`` (the first free read).
   * - AB11
     - Linearity had no bound.
     - low
     - Fixed. The report marks a at δ/10 past 1%.
     - ``reports/short-window-dfxtp_1.md``.
   * - AB12
     - The pair at δ/10 ran its scan again, and its cached runs were counted twice.
     - low
     - Fixed. It runs on the first pair's reads.
     - ``make short-window``.
   * - AB13
     - The secant's stop is tighter than its comment said, which costs runs under noise.
     - low
     - Not fixed; the stop is 1e-3 of the offset that puts 10 mV at the shared read.
     - The synthetic probe of the review.
   * - AB14
     - No test held the text of an ordinary skew deck.
     - low
     - Fixed.
     - ``tests/test_window.py`` (a deck without reads has no read measures).
   * - AB15
     - τ_s was compared with the reference's fitted τ, not with the surrogate's.
     - low
     - Fixed. The report sets τ_s against both, and against the surrogate's τ it lies within 4.55%.
     - ``reports/short-window-dfxtp_1.md`` and ``tests/test_window.py``.

Planted faults
--------------

The ``master_length`` fault doubles one channel length of the master loop in our netlist only. Each candidate was
tried in a loop analysis (``loop.analyse``) of dfxtp_1 at tt_025C_1v80 on a copy of the extracted netlist with
that one length doubled. τ_loop is 71.33 ps with the lengths as drawn.

.. list-table::
   :header-rows: 1

   * - Device
     - Role
     - τ_loop with its length doubled (ps)
     - Move
   * - X10
     - n-channel of the forward inverter, gate ``a_466_413``, drain ``a_634_159``
     - 77.07
     - +8.0%
   * - X11
     - p-channel of the forward inverter
     - 116.01
     - +63%
   * - X6
     - n-channel of the feedback inverter, gate ``a_634_159``
     - 72.83
     - +2.1%
   * - X9
     - p-channel of the feedback inverter
     - 111.57
     - +56%
   * - X2
     - p-channel clocked device of the feedback path
     - 75.41
     - +5.7%
   * - X16
     - n-channel clocked device of the feedback path
     - no result
     - the kit's special_nfet_01v8 has no model bin at 0.3 µm

X10 moves τ past 5% by the smallest clear margin, so it is the one planted. In a copy of the project with the patch
applied, ``make sidecar`` wrote τ of 78.88 ps for rising data and 77.74 ps for falling data, against 72.63 and
70.85 ps without it (+8.6% and +9.7%), and moved s0 of rising data by 16.7 ps. The bench on signoff's netlist
then put the rising edge's τ 8.7% from the sidecar, and its run 0.5 ps after the written s0 took the new value.
signoff's ``faults`` check plants the same patch in every CI run.
