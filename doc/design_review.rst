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
       clock-to-Q slope gives τ_new of 62.4 ps against 71.0 ps from the loop's own t_res. On the old side the same
       drift can become a runt on Q.
     - medium
     - Not fixed. The plan's definition (clock-to-Q on the new side) is kept, and the edge's τ difference is
       written in the sidecar. MTBF takes the larger τ of the two edges, which is the rising edge's 71.4 ps.
     - ``tests/test_dfxtp_metastability.py``, whose falling-edge case is a listed miss.
