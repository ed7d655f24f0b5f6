pamet design
============

pamet tells a synchroniser designer how metastable the sequential cells of sky130_fd_sc_hd are. For each cell and
corner it writes a Liberty file with clock-to-Q, setup and hold tables, and a sidecar with the resolution time
constant τ and the window Tw of each data edge. Every number comes from our own ngspice runs on the netlist that
``signoff extract`` writes for the cell, with the kit's device models.

This release characterises sky130_fd_sc_hd__dfxtp_1 at tt_025C_1v80 directly, which is the reference method. The
surrogate, the other cells and corners and the MTBF checker come later, and each stands in ``signoff/pending`` until
it is built.

Flow
----

``make netlists`` runs ``signoff extract`` and copies its netlists into ``build/netlists``. ``make characterise``
then runs ``pamet characterise``, which does the following for each cell.

1. Read the corner's conventions from the shipped Liberty file: units, thresholds, slew derate, operating
   conditions, the normalised driver waveform, and the shipped cell's table grids and
   violation_delay_degrade_pct.
2. Find the trip point of the master loop and of the slave loop, and τ_loop and the memo's τr of each (see
   ``doc/method.rst``).
3. Run, in one pool: the balance point, nominal delay, skew sweep and fit of each data edge at the master loop's
   setting, the slave loop let go from an imbalance at its step and at half of it, a setup and a hold search at
   every point of the constraint grid, a clock-to-Q run at every point of the delay grid, and a charge run for each
   input edge. Each balance search halves on plain inputs to a 1 ps bracket and then lays one time base for CLK
   and D over it (``doc/method.rst``, "Time base of the inputs").
4. Settle each loop's step, spacing and tolerance on the ladder (``doc/method.rst``, "Numerical settings"): each
   master edge runs again on its own time base at half the step and at half the spacing, and a step or spacing
   that does not hold τ within 0.15% and Tw within 1% is halved. At a step and spacing that hold, the fit's offsets
   run again at the next tighter tolerance, and a setting that does not hold gives way to that tolerance. Each
   loop starts where ``pamet/settings.toml`` says it settled at that corner in the last flow run. The spacing is
   then proven again at both slew pairs off the diagonal of the constraint template. Refuse the result if no
   setting serves, if the spacing does not hold at those pairs, or if a setup or hold search at the grid centre
   moves by more than 0.2 ps at half its step.
5. Leave out of the sidecar any data edge whose τ lies more than 5% from its loop's τ_loop.
6. Write ``build/lib/CORNER/CELL.lib``, ``build/lib/CORNER/CELL.metastability.json`` and a record of the runs in
   ``build/records``.

``make sidecar`` remakes the sidecar alone from the netlists already extracted: the loop analysis and the metastable
runs of both loops at the first setting whose runs succeed, with no proof, because ``make characterise`` proves
that setting at this corner, and no tables. The planted
faults rebuild with it. It leaves the Liberty file as it was and writes a record of its own runs, which ``make report`` marks as
having no tables.

``make check`` runs pytest and then ``signoff run signoff/pamet.toml``, which simulates the Liberty tables again
and compares them with the kit's own, and runs our τ and Tw bench and our slave bench on its own netlist. Only SIGNOFF PASS on its
last line is signed off.

The τ and Tw bench
------------------

signoff starts ``pamet tau-bench CELL`` once per corner with its own extracted netlist and model header. The bench
reads the sidecar that ``make characterise`` wrote and makes fresh runs of each data edge with the sidecar's own
settings, its step and its rung of the tolerance ladder among them. A sidecar naming a tolerance that the ladder
does not hold, or holding other values for it, fails the bench.

The bench lays the time base that the sidecar records for each data edge, point for point, and searches its own
s0 on signoff's netlist from a bracket of the written s0 ± 0.5 ps, widened by doublings within that time base if
it does not hold the balance, as characterisation does, and places the fit runs around that. A sidecar with a
wrong s0 therefore still gets a measured τ and Tw, which is how the ``master_length`` fault below is caught on τ.

.. list-table::
   :header-rows: 1

   * - Figure
     - Runs
     - signoff row
   * - ``EDGE_s0_shift_ps``
     - the balance search, about 25 runs to a bracket below 1e-21 s
     - none, printed for the record
   * - ``EDGE_tau_error_pct``
     - one per decade on each side, a quarter decade off the sweep's offsets, inside the written fit range;
       τ of each side by least squares on those runs alone
     - ``tau_EDGE``: at most 5
   * - ``EDGE_tw_error_pct``
     - the same runs, with t_nom from its own doubling runs and the offset from one run at the written tie
     - ``tw_EDGE``: at most 5

Two smaller benches sit beside it, each its own ``[[bench]]`` so that a fault on one bench's rows runs that bench
alone.

``pamet tau-bench --decisions CELL`` makes one run 0.5 ps after and one 0.5 ps before each written s0 of the
master, and one 0.1 mV below and one above each written balance of the slave. It prints ``EDGE_old_below_s0``,
``EDGE_new_above_s0`` and the same with ``slave_`` in front, 1 where the run keeps the old or takes the new value,
and the rows ``old_EDGE``, ``new_EDGE``, ``slave_old_EDGE`` and ``slave_new_EDGE`` need at least 1.

``pamet tau-bench --slave CELL`` measures the slave loop's τ as characterisation does, with the sidecar's trip
point, step and window. It searches its own balance from the written one ± 0.1 mV, and fits τ of each side on
one run per decade, half a decade off the slave sweep's offsets, inside the written range. It prints
``slave_EDGE_balance_shift_v``, ``slave_EDGE_tau_ps`` and ``slave_EDGE_tau_error_pct``, and the rows
``slave_tau_EDGE`` hold the last at most 5%.

Every bench runs through the project's own run cache. The cache is keyed by content, and a deck that includes
signoff's netlist and header is keyed by their digests, so no run made on our own netlist answers a bench run, and
a planted fault's copy reuses a bench run only where its deck is the very same.

Files
-----

.. list-table::
   :header-rows: 1

   * - Path
     - Contents
   * - ``pamet/decks/``
     - Jinja2 deck templates: ``skew.sp`` (metastable, setup and hold runs), ``nldm.sp`` (clock-to-Q),
       ``pincap.sp``, ``loop_op.sp``, ``loop_ac.sp`` and the shared ``header.sp``
   * - ``pamet/ngspice.py``
     - one batch run in a fresh folder, and the parse of its output
   * - ``pamet/sim.py``
     - deck rendering, the cache key and the run cache, the pool
   * - ``pamet/measure.py``, ``pamet/stimulus.py``
     - single runs of a cell, and input waveforms from the driver waveform with the time base they are sampled on
   * - ``pamet/bisect.py``, ``pamet/fit.py``
     - balance-point search and root searches, and the τ and Tw fits
   * - ``pamet/loop.py``
     - trip point, G and C, τ_loop
   * - ``pamet/metastable.py``, ``pamet/constraints.py``, ``pamet/nldm.py``
     - one data edge, setup and hold, the delay grid and pin capacitance
   * - ``pamet/characterise.py``
     - the whole cell at one corner, and the writers' input
   * - ``pamet/liberty.py``, ``pamet/sidecar.py``, ``pamet/files.py``
     - writers, and readers for what they write, each file written whole or not at all
   * - ``pamet/tau_bench.py``
     - the τ and Tw bench and the slave bench that signoff runs on its own netlist
   * - ``pamet/loops.py``, ``pamet/anchors.py``, ``pamet/reference.py``
     - both loops at a list of corners and their table, the anchor corners' table and plot of τ, and the
       reference runs at a list of corners with their settings, proofs and floors
   * - ``pamet/settings.toml``
     - the tolerance rung each loop starts from at each corner, written by ``pamet reference --settings``
   * - ``pamet/constraint_grid.py``, ``pamet/constraint_grids.toml``
     - each constraint table's grid grown where the table misses its checks between points, and the grids of each
       cell and corner that ``pamet constraint-grid`` wrote
   * - ``pamet/surrogate.py``, ``pamet/validate.py``
     - the surrogate's classes and their cross-validation, and ``pamet validate`` with its histograms
   * - ``pamet/report.py``, ``pamet/cli.py``
     - the Markdown summary under ``reports/``, and the ``pamet`` command
   * - ``pamet/kit.py``, ``pamet/corners.py``
     - kit conventions and the corner table
   * - ``pamet/cells.toml``, ``pamet/corners.toml``
     - the cells' loops and side inputs, and our six corners

Simulation engine
-----------------

Every run is ``ngspice -b`` with one thread, in a fresh folder under ``build/runs`` named by the run's cache key,
which is removed once its output is read. The cache is joblib's ``Memory`` on ``build/cache``. Its key is the deck
text with every included path replaced by the SHA-256 of the file's content and of everything it includes, so a
copy of the project in another folder reuses every run whose content is unchanged. The loop analysis includes a copy of the
cell with the loop's two nodes brought out as ports. That copy is named by the SHA-256 of its content, so a file that
a running deck includes never changes under its path, even with corners analysed side by side. The key also covers the code of
``pamet/ngspice.py``, so a change to the parser reruns every deck.

A run with an ngspice error line, a non-zero exit, "timestep too small", an unparsed measure line or a measure that
neither printed a value nor reported a failure is failed. It is cached as failed and raises whenever a value is
asked of it. A measure that may fail without failing the run (such as an output crossing on the side that keeps
the old value) is read with ``Result.get``.

The deck header includes the files of the process section of ``libs.tech/combined/sky130.lib.spice`` directly,
and ``.spiceinit`` sets ``ngbehavior=hsa`` and ``num_threads=1``. Times and levels in PWL sources are written with
``repr()`` of a Python float, so the skew keeps every digit down to the 1e-21 s bracket.

Limits are counts: 60 steps or a 1e-21 s bracket for a balance search, 40 runs for a root search, 8 doublings for a
nominal delay or for moving a constraint search's first-stage ends onto its time base, 20 frequency iterations for
τ_loop, three rungs of tolerance in use, two halvings of the step and two of the spacing on each, and 10000 points
for an input on a time base. There is no time-out.

CLK and D are ideal voltage sources on every rung of the tolerance ladder. A Norton drive (a PWL current source
across 1 Ω) was tried on every rung and then above the default rung alone, and set aside (``doc/method.rst``,
"Numerical settings", and finding W1 in ``doc/design_review.rst``).

Every run of a balance search after its first stage puts its input points at the same times, and only the data
source's levels change. The search checks each deck it renders against its first one and fails a run whose points
lie elsewhere, and it fails a skew whose data edge would leave the time base's window. The sidecar keeps, for each
data edge, each input's spacing and window from the closing edge with every digit, the lead of the timeline, the
points an edge, the drive and its resistance and the rung with its four tolerances. ``pamet tau-bench`` builds its
decks from those fields, and ``pamet validate`` starts its reference at a written sidecar's rung, step, spacing and
drive. The reader refuses a sidecar that lacks any of them.

Rules for parts not built yet
-----------------------------

These come from the second review and bind the parts they name.

- The MTBF exponent is the sum over stages and clock phases of the time spent in each loop divided by that loop's
  own τ, taken from the sidecar, which carries the slave loop's τ beside the master's.
- A synchroniser chain ends at the first Q that has any load other than the next flop's D. No resolution time is
  counted past it, and the tap is named in the report.
- Each CLK pin of a chain is traced to its SDC clock with its polarity. An inverted flop is timed from an inverted
  clock in the reduced netlist, and clock logic that can't be traced is refused.
- Latch and clock-gate setup also holds D→Q (latch) or CLK→GCLK (gate) within violation_delay_degrade_pct of
  its clean value, and the stricter of the two skews is written.
- A table class that fails cross-validation stands in ``signoff/pending`` with its error. ``pamet validate`` fails
  when it tests no class. CI uses at least four anchor corners, no three of them collinear in supply and
  temperature.
- A predicted class is judged at 5% and 2 ps with no wider bound for any class. Where the reference's own scatter is
  too large for that, its step or fit is tightened.

Flow runs
---------

These targets run outside CI, on as many cores as the machine gives them, and their reports are committed with
the command and commit that made them.

``make reference`` runs ``pamet characterise --sidecar-only --nominal-slews --out build/reference`` at all 22
corners, four corners side by side on two simulator workers each (``REFERENCE_PARALLEL`` and ``REFERENCE_JOBS``).
Each run settles both loops on the ladder and proves the step, the spacing and the tolerance at the nominal slews.
The spacing is not proven again at the slew pairs off the diagonal, because this reference has no slew pairs, and
each record says so in ``pair_spacing_proof``. Each corner's progress goes to ``build/reference/CORNER.out``, and the
target prints the corners done of the total as each one ends. A corner that can't be measured leaves its reason in
``CELL.failed`` and the runs it spent in ``CELL.cost.json`` beside the records, and the others go on.
``pamet reference`` then writes ``reports/reference-dfxtp_1.md``, whose cost table counts the runs of the corners
that were not measured as well.

``make constraint-grid`` runs ``pamet constraint-grid`` at the sample's corner. The first round starts from the
grids that ``pamet/constraint_grids.toml`` holds for the cell and corner, or from the shipped template where it
holds none. Each round is a whole characterisation with every constraint table on its current grid and its check
points searched beside the tables, so every round after the first takes its grid searches from the run cache. It writes the grown grids into
``pamet/constraint_grids.toml`` and ``reports/constraint-grid-dfxtp_1-tt_025C_1v80.md``, with every round's grids,
the worst check of each table and the searches' cost. Grids that still miss after the last round are not written,
and the command fails.

``make loops`` runs ``pamet loops CELL --all``, the loop analysis of both loops at all 22 corners, and writes
``reports/loops-dfxtp_1.md``.

``make low-supply`` runs ``pamet characterise --sidecar-only --out build/low-supply`` at the nine corners where the
default tolerances could not measure the reference, and at the sample's corner beside them, one corner after
another, each printing its jobs done of their total and each loop's settings as they are settled. A corner that
can't be measured leaves its reason in ``build/low-supply/records/CORNER/CELL.failed``. ``pamet reference`` then
writes ``reports/low-supply-dfxtp_1.md`` and puts each measured corner's settled tolerances into
``pamet/settings.toml``. ``pamet slave-check CELL --corners ...`` runs the slave's release at both steps at a
few corners and writes ``reports/slave-dfxtp_1.md``.

``make anchors`` runs ``pamet characterise --sidecar-only --out build/anchors`` at each anchor corner (both data
edges, the master and the slave, with their proofs), with ``--slew-pairs`` at ss_100C_1v40 and tt_025C_1v80 for
the four corners of the constraint grid's slews and ``--nominal-slews`` at the others, whose runs are then the
same as those of ``make reference``. The anchors are ss_n40C_1v10, tt_025C_1v10, ff_125C_1v20, ss_100C_1v40,
tt_025C_1v80 and ff_n40C_1v95. An anchor whose reference can't be measured is named in ``UNMEASURED_ANCHORS`` and
stands in ``signoff/pending``, and the surrogate and ``make validate`` stand on the others. A corner that can't be measured leaves its
reason in ``build/anchors/records/CORNER/CELL.failed`` and the others go on. ``pamet anchors`` then writes
``reports/anchors-dfxtp_1.md`` and the plot ``reports/anchors-dfxtp_1-tau.png``. Each record carries the run
count and the simulator CPU seconds of every job, as each run measured them itself (the CPU time of the ngspice
process), so a run answered from the cache still counts what it cost when it was made.

Surrogate and validation
------------------------

The surrogate predicts τ of each loop as k(V, T)·τ_loop, with k linear in supply and temperature and fitted by
least squares (lmfit), and ln Tw of each data edge as a linear function of ln τ_loop and, where the anchors vary
them, the logarithms of the CLK and D slews (scikit-learn). There are six classes: τ of the master and of the slave
for each data edge, and Tw of each data edge. Each class is judged by leaving one anchor corner out at a time,
fitting the rest and predicting it, and is written as predicted only where every left-out corner holds 5%.
A class needs four anchor corners, no three of them on one line in supply and temperature.

The anchor rule is checked in code whenever anchor records are loaded. Every subset that leaves one anchor out must
keep three corners or more, no three of them on one line. Supply and temperature are scaled by the corner table's
own span (0.85 V and 165 °C) and a corner counts as on the line through two others when its distance from it is
zero to within rounding, because the plan gives no margin. The anchors' report gives the least distance of the set
instead. For the plan's six it is 0.038 of the span, for ff_125C_1v20, ss_100C_1v40 and tt_025C_1v80.

The anchors' report also judges four candidates for k by leaving one anchor out: a constant, supply and
temperature, and supply and temperature with either the process (ss −1, tt 0, ff +1) or the trip voltage over the
supply as a third term. Each is fitted by least squares on the other anchors, and a candidate with more
coefficients than a fold has corners is not fitted. The surrogate's own k stays as ``slopes_for`` sets it, and the
report is how a change of family is decided.

``make validate`` fits the surrogate on the measured anchors and runs ``pamet validate`` over
``tests/cases/holdout.toml`` with ``--reference build/reference/records``. A whole held-out corner is then judged
against the proven reference that ``make reference`` recorded there, and a corner with no proven record there is
unmeasured and fails validate by name. The slew pairs off the grid are still run on the corner's settled setting
without proofs.

``pamet validate --anchors CORNER... --holdout FILE`` fits every class on the anchors' records, runs the reference
at every point of the held-out list (the master at the point's slews, the slave at the nominal ones) and prints
each class's worst error with its point. It fails when a predicted class misses 5%, and when it tested no
predicted class. ``tests/cases/holdout.toml`` is the release list, and the fitting code never reads it.
``pamet report`` turns the result in ``build/validate`` into a CSV and a histogram of the signed errors per
quantity in ``build/reports``. ``pamet surrogate CELL --anchors CORNER...`` writes, for every corner of the loop
table, a sidecar ``build/surrogate/CORNER/CELL.surrogate.json`` with τ of each loop and data edge and a Tw table
over the corner's constraint template for each data edge, each marked predicted or measured, and the classes
left out with their reason. Its reader refuses a table whose index is not the corner's template.

CI has anchors of its own. ``make check`` first runs ``make validate-ci``: ``pamet slave-anchor`` measures the
slave loop alone at ff_n40C_1v95, tt_100C_1v80, ss_n40C_1v76 and ff_125C_1v20 (both data levels, at the step
alone), and ``pamet validate`` then judges the slave's τ classes at tt_025C_1v80, which is no CI anchor, against the
reference that ``make characterise`` already ran there. The master's classes have no CI anchor, because their
runs cost more than CI's budget can carry, so CI does not predict or judge them.

Planted faults
--------------

Each fault is a patch in ``tests/faults`` that signoff applies to a copy of the project. The build of the
sidecar faults is ``make sidecar``, which remakes only dfxtp_1's sidecar, and the bench that the fault names then
runs on signoff's own netlist, which no patch reaches. The constraint grid's fault is built with ``make
characterise`` from the run cache and caught by our own test. The patch's first lines say it is a deliberate test
bug.

.. list-table::
   :header-rows: 1

   * - Fault
     - Planted as
     - Caught by
   * - ``tau_in_ns``
     - every fitted τ of the master loop written in ns under the sidecar's ``_ps`` keys
     - bench row ``tau_rise``
   * - ``swapped_edges``
     - each data edge's figures filed under the other edge
     - decisions bench row ``old_rise``
   * - ``master_length``
     - the channel length of X10, the n-channel device of the master's forward inverter (gate ``a_466_413``,
       drain ``a_634_159``), doubled from 0.15 to 0.3 µm in ``build/netlists``
     - bench row ``tau_rise``
   * - ``slave_tau_in_ns``
     - the slave loop's τ written in ns under its ``_ps`` keys
     - slave bench row ``slave_tau_rise``
   * - ``shipped_constraint_grid``
     - every setup and hold table characterised on the shipped 3 by 3 grid, as if ``make constraint-grid`` had
       added no point
     - ``tests/test_dfxtp_constraints.py::test_table_holds_between_grid_points`` on the tables just built

The last fault of the plan, the least τ taken in the MTBF checker, waits for the checker.
