Method
======

The reference method times how long a flip-flop's master loop takes to decide when data arrives close to the
closing clock edge, and fits the small-signal law of "Circuit Analysis of Self-Timed Elements for NMOS VLSI
Systems", section 5.2, to it. The skew search follows the advice of "Fourth Class Handout: Proper Stopper",
sections "Metastability" and "How long to wait": every decision is made on the loop itself, and the search never
takes a run that has not decided as a bracket end.

Definitions
-----------

The skew s is the time from the data input crossing its input threshold (50%) to the closing clock edge crossing
its own. Positive s means data arrives before the edge. The closing edge of dfxtp_1 is CLK rise, and the loop is the
master's, nets ``a_634_159`` (follows D) and ``a_466_413`` of the extracted netlist.

.. list-table::
   :header-rows: 1

   * - Quantity
     - Definition
   * - Vd
     - V(true) − V(complement) of the loop, with the sign chosen so that the new value is positive.
   * - decision
     - At the end of a window of 60·τ_loop after the closing edge, new if Vd > 0.8·VDD, old if Vd < −0.8·VDD,
       unresolved otherwise.
   * - t_res
     - Time from the closing edge to the last crossing of abs(Vd) through 0.5·VDD towards the decided value.
   * - s0
     - The skew between the last old and the first new decision, bisected to a bracket below 1e-21 s.
   * - t_nom
     - Clock-to-Q at the first skew s0 + 10·τ_loop·2^k at which a further doubling moves it by less than 0.1%.
   * - τ, Tw
     - τ is fitted on t_res of both sides as t_res = t0 + τ·ln(1/abs(s − s0)). Each side's fit starts at the
       first offset whose clock-to-Q lies 2τ or more above t_nom and from which the next three slopes each lie
       within 3% of the median slope below them. It runs down to the first run that shows numerical noise, and
       where the proofs have run, no deeper than the last offset at which every proof agrees (see "Where the fit
       ends"). τ of the edge
       is the mean of the two sides, and their difference is written beside it. Clock-to-Q less t_res, taken
       once on the new side where clock-to-Q crosses t_nom + 5τ (interpolated in ln offset between the two runs
       around that level, or at the deepest clean run where the sweep ends short of it), shifts each side's line
       onto t_nom, which gives Tw_new and Tw_old of t_nom + τ·ln(Tw_side/abs(s − s0)). Tw = Tw_new + Tw_old,
       referenced to t_nom. The sidecar's ``tie`` says which of the two places the tie came from.
   * - clock-to-Q slope
     - The slope of clock-to-Q against ln(1/abs(s − s0)) over the new side's fit points. It is a second look at
       τ, written beside it, and must agree with τ within 5%.
   * - Q excursion
     - How far Q moves from the rail that holds the old value, from the closing edge to the end of the window,
       in the deepest run of the sweep that keeps the old value.
   * - setup, hold
     - The skew at which clock-to-Q is pushed out by violation_delay_degrade_pct (10%, read from the shipped cell)
       over a clean capture at the same slews. Hold is written as the time after the edge.
   * - τ_loop
     - 1/λ for the positive eigenvalue λ of C·dv/dt = −G·v of the two loop nodes at the trip point.
   * - τr
     - C_tot/(g_d(A0 − 1)) from section 5.2 of the memo, evaluated per node from the same G and C (g_d·A0 is the
       transconductance driving the node, C_tot its capacitance with the coupling to the other node counted
       twice), and the geometric mean of the two nodes taken because our inverters differ. It is reported beside
       the fitted τ and never gated.

The last-crossing rule for t_res is ours. With 500 ps slews, Vd of dfxtp_1 is still at −1.43 V when CLK crosses
50%, and it passes −0.9 V on its way into balance, so a first crossing after the clock's threshold would measure
the approach instead of the escape.

Metastable runs
---------------

Each run starts with CLK low and D at the old value. A first CLK rise stores the old value in both latches, CLK
falls and the master follows D again, then D moves to the new value and CLK rises a second time. All slews use the
corner's normalised driver waveform, at the centre of the constraint grid (500 ps on CLK and D at tt_025C_1v80),
with the smallest load of the delay grid on Q. The maximum step starts at τ_loop/40 and the solver tolerances at
ngspice's defaults, unless ``pamet/settings.toml`` starts the corner higher; both are settled per corner and loop
as the next section describes.

The balance search starts from a bracket of ±(half of both edges plus 10·τ_loop). Its first stage halves on plain
inputs to a bracket of 1 ps, and its second lays one time base for CLK and D over that bracket (see "Time base of
the inputs" below), runs both ends again on it, widening by doublings where one decides the other way, and closes
the bracket to 1e-21 s. Once two runs on one side have a t_res, the law
t_res = c − τ·ln|s − s0| with τ = τ_loop places s0 from those two alone, and the next run goes a quarter of the
distance past that estimate, so that it lands on the other side and both ends of the bracket close in. Where that
point does not fall inside the bracket, the step halves it. A jump that does not halve the bracket is followed by
a halving, and after four such misses the search only halves, so a τ_loop far from the loop's own τ costs at most
four steps more than halving (42 steps from ±1.14 ns). On dfxtp_1 at tt_025C_1v80 it takes 22 to 29 steps. The sweep then takes 16 runs on each side of s0, at offsets 10^−11 s to
10^−18.5 s in half decades. The fit uses the points from its start (see the τ, Tw row above) down to the first run
whose slope against ln(1/Δ) leaves the running median of the slopes so far by more than 20%, which marks numerical
noise. A run below the first offset that decides for the other side marks the noise floor of that side, which goes
no deeper.

The start may move down only above the side's floor, the first point whose slope is not positive or falls more
than 20% below the slope above it, because runs in the floor can agree among themselves: at ss_n40C_1v28 the old
side's slopes below 1e-15 s lay near half the deep slope and within 5% of each other. The fit's start waits for
the slope to settle because at low supply the 2τ rule alone starts in the large-signal regime. At tt_025C_1v10 t_nom is about 1.7 ns against τ of about 12 ns, so clock-to-Q is 2τ above t_nom already at
1e-12 s, where the slope per half decade is 11.8 ns against about 13.8 ns deeper down. Points there pull τ low, and
the noise cut, whose median starts from them, ends the range early.

The large-signal regime can also leave a hump, a run of slopes above the settled one that falls towards it
slowly. At ss_n40C_1v44 with falling data (default rung, τ_loop/40, ``tests/cases/hump-ss_n40C_1v44-fall.json``)
the old side's slopes are 1.28, 1.15, 1.13 and 1.065·τ_loop from 3.2e-14 to 3.2e-16 s, and 1.00 to 1.04·τ_loop
below. A rule that asked only the first slope to lie within 10% of the ones below started the old side at
1e-15 s with the 1.065 slope in it. The start therefore needs its first three slopes within 3% each. On the time
base clean slopes scatter by 1% to 2% at the cold corners and by well under 1% at tt_025C_1v80, so the bound
sits above that scatter and below the hump. It puts τ at that corner at 1.025·τ_loop where the 10% rule gave
1.033. In the sample at tt_025C_1v80 (``make characterise`` at 41cae62, against the sample of d2a732e) the new side
of falling data now starts at 3.2e-14 s instead of 1e-12 s, τ against τ_loop moved from −0.76% to −0.01% with
falling data and from +1.53% to +1.31% with rising data, and Tw moved by −9.7% and +2.9%.

The tie is taken at a fixed level for a like
reason: with falling data clock-to-Q less t_res drifts by 0.14·τ per half decade of offset, so a tie at the fit's
first point moved Tw by 15% whenever the start moved by one point.

Numerical settings
------------------

The step, the spacing of the time base and the solver tolerances are numerical settings of each corner and loop,
and each is proven against a tighter one before anything is written.

The step is proven by repeating both edges at half of it on their own time base. τ must hold within 0.15% and Tw
within 1%, because Tw is extrapolated about 7τ back from the centre of the fit. Where a loop's step does not hold,
the runs at half the step become the setting's own, and they are proven against a quarter, and once more at a
quarter against an eighth. The spacing is proven and halved the same way, at most twice. The slave loop is let go
with CLK and D held, so it has no input edge and no spacing.

The loop's large-signal exit is far faster than τ_loop at our lowest supplies, and a coarse step can step over
it. At ss_n40C_1v10 Vd went from −0.3 V to the rail within 4 to 5 ns, while τ_loop/40 is about 50 ns, so t_res
came out one step early on half the old side's offsets (finding X10). The step proof finds that, and there the
step is τ_loop/80, proven against τ_loop/160.

The tolerance ladder
~~~~~~~~~~~~~~~~~~~~

The tolerances come from a ladder of four rungs. Each rung above the default tightens reltol by a decade, and the
first of them also brings vntol to 1 nV and abstol to 1 fA:

.. list-table::
   :header-rows: 1

   * - Rung
     - reltol
     - vntol (V)
     - abstol (A)
     - chgtol (C)
   * - default
     - 1e-4
     - 1e-6
     - 1e-12
     - 1e-14
   * - fine
     - 1e-5
     - 1e-9
     - 1e-15
     - 1e-14
   * - finer
     - 1e-6
     - 1e-9
     - 1e-15
     - 1e-14
   * - proof
     - 1e-7
     - 1e-10
     - 1e-16
     - 1e-14

The absolute tolerances matter most at our lowest supplies, where the loop's currents near balance are
picoamperes. At ss_n40C_1v10 the master loop's transconductances are 1.0 and 5.5 nS (``pamet loops``), so the
default abstol of 1 pA is the current of 0.2 to 1 mV of imbalance, and decisions near s0 are no longer monotonic
in the skew.

chgtol is a member of every rung, and it is recorded with the others in the sidecar. A 3 fF node holds 1e-15 to
3e-15 C at every supply of the kit, below the default of 1e-14 C, so chgtol and not reltol bounds the step's
charge error at every corner (finding X8). Whether a rung needs a lower one was measured on the time base, with
the fit's offsets run again about their own balance point at the same rung and chgtol alone changed (the tolerance
proof's runs, against a copy of the rung):

.. list-table::
   :header-rows: 1

   * - Corner, data edge, rung
     - chgtol against 1e-14 C
     - τ change
     - Tw change
     - Worst t_res change
   * - tt_025C_1v80 rise, default
     - 1e-16 C, 1e-18 C
     - 0.0003%, 0.026%
     - 0.042%, 0.16%
     - 0.0014·τ, 0.017·τ
   * - tt_025C_1v80 fall, default
     - 1e-16 C, 1e-18 C
     - 0.00002%, 0.0043%
     - 0.0087%, 0.12%
     - 0.0004·τ, 0.0022·τ
   * - ss_n40C_1v40 rise, fine
     - 1e-16 C, 1e-18 C
     - no fit
     - no fit
     - s0 moved by 3.4e-15 and 9.4e-15 s

At the sample's corner the default rung does not need a lower chgtol. At ss_n40C_1v40 the lower charge bound moved
the balance point by femtoseconds, and a run 1e-16 s from it decided for the other side. That does not show the
lower bound to be the better one. The likely cause is that with chgtol below the nodes' own charge the step comes
under truncation-error control, so it follows each run's waveform and is no longer the same from one skew to the
next, which is what the time base was built to keep. We have not traced it inside ngspice. With 1e-16 C on the fine rung and 1e-17 C on the finer one, the sample's default rung
lost its falling-data fit below 3.2e-15 s against the fine rung (a run 0.078·τ off), and the fine rung then missed
its own proof against the finer one (Tw 1.07% and 1.28%), where with 1e-14 C on every rung the default rung holds
against the fine one within 0.0012·τ. Every rung therefore keeps ngspice's default. These probes ran on the code
of this change before it was committed, with the probe script kept out of the tree, and the fine and finer rungs'
runs at the sample's corner are the sidecar-only run that the ladder made with those values.

A Norton drive
~~~~~~~~~~~~~~

CLK and D are voltage sources unless a run on them can't be finished. Their branch current failed to converge
("timestep too small" on ``vdata#branch``) at reltol 1e-5 at ss_n40C_1v35 and at 1e-6 at tt_025C_1v10 with the
inputs' own points. A Norton drive, a PWL current source across 10 Ω on each of CLK and D, has no branch of its
own; with a 1.8 fF pin its time constant is about 18 fs. An earlier Norton drive across 1 Ω settled its node only
to reltol of a current of about 1 A, which moved deep t_res by 0.018·τ at tt_025C_1v80; at 10 Ω the current is a
tenth of that.

On voltage sources the tighter rungs can also be worse rather than better. At ss_n40C_1v28 with rising data
(2.5 ns slews, τ_loop/80) the fine rung was clean from 3.2e-14 to 3.2e-19 s with τ at 1.018·τ_loop, while the
finer rung's t_res stopped growing at 1e-14 s, about 6.7·τ_loop, so the fine rung's proof against it failed by
0.11 to 0.125·τ at every offset. On the Norton drive the finer rung was clean to 3.2e-19 s and its t_res lay
within 0.002·τ_loop of the fine rung's. A loop on voltage sources therefore moves to the Norton drive at the same
rung, step and spacing wherever it would otherwise give way for its tolerance: a run that ngspice could not finish,
a failed fit, a tolerance proof that can't be made or does not hold, or a fit that the next rung cut short. Every
run it makes from then on, its proofs included, uses that drive, so that a proof compares tolerances and nothing
else. Used above the default rung alone, an earlier Norton drive made the default
rung's proof compare two drives as well as two tolerances: at ss_n40C_1v76 the default rung held against the fine
rung with voltage sources (Tw 0.3%, falling data) and failed with Norton sources above it (Tw 2.3%).
``pamet/settings.toml`` may start a corner on the Norton drive.

The drive is proven once against voltage sources at the sample's corner, on both data edges at the default rung,
τ_loop/40 and 160 points an edge, with the Norton runs fitted over the voltage runs' offsets
(``make drive``, ``reports/drive-dfxtp_1.md``):

.. list-table::
   :header-rows: 1

   * - Data edge
     - τ change
     - Tw change
     - t_nom (clock-to-Q) change
   * - rise
     - 0.0012%
     - 0.044%
     - 0.0075%
   * - fall
     - 0.0073%
     - 0.081%
     - 0.0070%

The bounds are the step's for τ and Tw, and 0.1% for t_nom, the bound that settles it.

Proofs and where the fit ends
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A setting is proven against half its step, half its spacing (the master only) and the next rung. The first two
characterise each edge again on the setting's time base. The tolerance proof runs the fit's offsets on both
sides, and the two runs of its tie, again at the next rung, about that rung's own balance point and with its own
t_nom. The three proofs of a round run side by side.

The fit then ends at the deepest offset down to which each of its t_res agrees with the run at that offset in
every proof within 0.03·τ, and where a proof's run lies further off or did not decide for that side, that side
ends just above it (finding X9). The noise cut of 20% stays the first end, but it can't see runs that scatter by
a few steps: at ss_n40C_1v10 and ss_n40C_1v20 falling-data runs from 3.2e-17 s down scattered by 1 to 100 steps of
τ_loop/80 between step settings, inside the 20% cut, and moved Tw by 2% to 4%. At the clean corners the worst
change of one t_res between a setting and its proofs was 0.0003 to 0.021·τ at tt_025C_1v80, so the bound of
0.03·τ sits above that. The report of each flow run gives the worst kept change and what ended each side.

The setting and its step and spacing runs are then fitted again over the kept offsets with the same rule for the
tie, and the tolerance proof's runs over the same offsets with the tie at the same share of its two runs' ln
interval. τ over those offsets must hold 0.15%, and each of Tw, Tw_new and Tw_old 1% (the slave has no Tw, so τ
alone). Comparing two fits over different ranges would judge the ranges and not the settings: at tt_025C_1v10 a
four-point and a five-point fit differ by 1.8% through the range alone. The largest change of one t_res in the
tolerance proof is written beside it, in units of τ. The spacing proof at the slew pairs off the diagonal is cut
and fitted the same way against its own half-spacing runs.

Each loop starts at the rung, step, spacing and drive that ``pamet/settings.toml`` gives for the corner, or at the
default rung, τ_loop/40, 160 points an edge and voltage sources. Each round runs both data edges at the setting,
then the three proofs, and takes the first of these that applies over both edges:

1. A master run that could not be finished on voltage sources moves the loop to the Norton drive. Whatever would
   send a loop on voltage sources up the ladder (items 2, 4 and 5) moves it to the Norton drive first.
2. A setting whose search can't close or whose fit has fewer than four settled clean points is tried at half the
   step first, because a step that steps over the loop's exit spoils the sweep (finding X10). A run that can't be
   made, or a step already halved twice, gives way to the next rung, from τ_loop/40 and 160 points an edge.
3. A step that does not hold against half of it is halved, up to twice. Where it still does not hold, the step
   was not what moved τ, and the rung climbs instead, from τ_loop/40 again. The spacing is judged next, and halved
   the same way. A halved setting takes the proof's runs as its own, so it keeps its time base. At the top rung in
   use a loop that would climb halves its step, and then its spacing, as far as each goes before it fails.
4. A next rung that can't run (ngspice stops, as with "timestep too small") leaves the proof not made, and the
   loop fails there.
5. A tolerance proof that does not hold gives way to the next rung at the same step and spacing, whose own fit is
   then proven against the rung above it.

A fit that the proofs leave short of four points gives way as the proof that ended it would. The proof rung is
never a setting in use, so a loop that can't be proven at ``finer`` fails, and the corner is written nowhere. The
record keeps every setting tried and why it gave way, and the sidecar keeps the setting used, its proofs, where
each side's fit ended and the floor of each side: the sweep offset just below the fit where the runs stop being
clean.

A sidecar-only run at a corner whose settings a full run has proven (``make sidecar``, and ``pamet validate`` at a
held-out slew pair) runs with no proof, at the first setting whose runs and fits succeed, from the setting that
``pamet/settings.toml`` gives.

Each edge's τ must lie within 5% of τ_loop. An edge that misses is left out of the sidecar, which names it under
``left_out`` with its error, and out of the Liberty comment, and it stands in ``signoff/pending``.

The reference at every corner
-----------------------------

``make reference`` runs the reference at all 22 corners at the nominal slews, with the step, spacing and tolerance
proofs of each loop. In its run at the head of the change that brought it (``reports/reference-dfxtp_1.md``), 18
corners were measured: 15 on the default rung, ss_n40C_1v28 and tt_025C_1v20 on the fine rung and tt_025C_1v10 on
the finer rung at τ_loop/160 with 640 points an edge and the Norton drive. The master's τ lay between −1.86% and
+4.95% of its τ_loop (ss_100C_1v40 with falling data, ss_n40C_1v44 with rising data) and the slave's between −3.39%
and +2.02%. ss_n40C_1v10, ss_n40C_1v20, ss_n40C_1v35 and ss_n40C_1v40 could not be measured on any setting of the
ladder, and the report gives every setting each tried with the floors of its sweep. The run took 24,275 runs and
54,561 simulator CPU seconds, 30,542 of them at the four corners that were not measured.

The clock-to-Q slope agrees with τ within 4.5% with rising data at every measured corner but ff_n40C_1v95 (−6.2%),
and within 2.5% with either data edge at every ss corner and at tt_025C_1v10 and tt_025C_1v20. With falling data
it falls short at every ff corner but ff_n40C_1v56 and at both tt corners at 1.8 V, by 5.3% (ff_n40C_1v65) to 60.8%
(ff_100C_1v95), and Q strays from its rail on the kept side by up to 1.92 V there, nearly the whole supply, while
the master still hovers. The output stage is
then deciding on its own, so a flop at these corners can show a full glitch on Q that the master later takes back.
Each such edge stands in ``signoff/pending`` as a miss of the clock-to-Q fit, and the excursion is written as a
hazard.

The slave loop
--------------

The MTBF checker adds the time that each loop spends over its own τ, so the slave's τ is measured by transient
too. The slave is let go from an imbalance about its own trip point: the operating point holds its two nodes
(``a_891_413``, which follows D, and ``a_1059_315``) at the trip voltages of the loop analysis, moved apart by
the imbalance, and the transient releases them at time 0. CLK is held low, so the slave is closed exactly as it is
after CLK falls, and D is held at the new value. Each run is decided and timed on the slave's own nodes, with the
same 80% decision band and the same last crossing of 50% as the master's, so t_res counts from the release.

The balance search runs on the imbalance, between ±50 mV, and closes to 1e-13 V. The sweep takes 8 runs on each
side, at the decades 1 mV to 0.1 nV from the balance. No clock-to-Q marks a clean capture, so the fit starts at the
first offset whose t_res lies 2τ past that of the shallowest run and runs down to the first noisy point as the
master's does. The step is the slave's own τ_loop/40, and it is proven at τ_loop/80 with the same 0.15%. The slave's
τ must lie within 5% of the slave's own τ_loop, or that edge is left out of the slave's part of the sidecar.

We first made the master metastable and closed the slave a short CLK high phase later, as the plan suggested. That
works at tt_025C_1v80 and ff_n40C_1v95 with a 10 ps CLK edge and a high phase of three master τ_loop, but not
at ff_100C_1v95, where a clean capture of new data 768 ps before the edge left the slave at the old value until the
high phase reached 3.5·τ_loop. With a high phase a quarter τ longer, decisions at ff_n40C_1v95 alternated below an
offset of about 1e-16 s, because with rising data the master has already resolved by the CLK fall and the slave
then races its edge. The release has no race and no master in it. At tt_025C_1v80 and ff_100C_1v95 it gave a τ
within 0.01% at half the step and a balance within ±0.16 mV (``reports/slave-dfxtp_1.md``).

Why the loop and not the output
-------------------------------

Until this release τ was fitted on clock-to-Q. With falling data on dfxtp_1 the slave inverter sits near its
threshold while the master hovers, and Q drifts through 50% ahead of the loop. Across the sweep clock-to-Q less
t_res falls from +95 ps to −71 ps, so the clock-to-Q slope gave 62.4 ps for an edge whose loop resolves with
τ = 70.8 ps, and the sidecar of commit 318993d wrote τ = 66.82 ps for that edge, 6% short of τ_loop and
optimistic for MTBF. Even for rising data clock-to-Q less t_res moves by
13 ps between neighbouring points near the shallow end, so a fit restricted to a steady offset keeps one point.
t_res follows the loop that actually decides, so τ now comes from it, and clock-to-Q only ties the window to
t_nom. The falling edge's clock-to-Q slope still misses τ by 12% and stands in ``signoff/pending``.

The drift of Q also shows on the kept side. In the sample's run reported in
``reports/metastability-dfxtp_1-tt_025C_1v80.md``, the deepest old run with falling data (3.2e-19 s from s0)
pulls Q 38 mV below the supply before the master falls back, and with rising data Q rises by 3 mV. Both are
written in the sidecar as ``q_excursion_v``.

Loop analysis
-------------

A copy of the cell's netlist brings the two loop nodes out as ports. A DC sweep forces the true node from 5% to
95% of the supply, with the clock held at its closing level, and the trip point is where the loop's own current
into the forced node is zero. There must be exactly one such point. With both nodes held at their trip voltages,
an AC analysis at f gives C as the imaginary part of the admittance matrix over 2πf, and one at f/100 gives G as its
real part. τ_loop is the inverse of the one positive eigenvalue of C·dv/dt = −G·v, and it is iterated from
f = 1 GHz with f = 1/(2π·τ_loop) until f moves by less than 1%. A corner with a second trip point, or with no
positive eigenvalue even with G at 1 Hz, is an error that names the corner and the loop.

G is taken well below the loop's rate because, at the rate itself, the real part of the master node's admittance
also carries the loss of the RC branch through the slave's transmission gate, which a growing exponential does not
see. With G at the rate, τ_loop of dfxtp_1 at tt_025C_1v80 came out at 83 ps, against 71 ps from the transient fit.
A fixed low frequency does not serve every corner either. The loop's rate runs from 4.6 GHz at ff_100C_1v95 down to
79 kHz at ss_n40C_1v10, where G at 1 MHz left both eigenvalues negative. Where G at f/100 finds no positive
eigenvalue (the first iteration at the slow corners), f is divided by 100 and the iteration goes on.

``pamet loops CELL --all`` runs both loops at every corner, and ``reports/loops-dfxtp_1.md`` holds the table of
that run. With G at f/100, τ_loop of dfxtp_1's master at tt_025C_1v80 is 71.38 ps, against 71.33 ps with G at
1 MHz. Over our corners it runs from 34.3 ps (ff_100C_1v95) to 2.02 µs (ss_n40C_1v10), more than four decades.

Time base of the inputs
-----------------------

The maximum step τ_loop/40 is far too coarse for the input edges at our lowest supplies. At tt_025C_1v10,
τ_loop is 11.6 ns and the step 290 ps, against 833 ps edges at 500 ps slew. Falling data at 786, 790 and 796 ps
decided new, old and new there, all of them after the balance point, so the input points bound the step while
the edges move.

Those points must not move with the skew. ngspice breaks its step at every PWL point and restarts at a tenth of
the gap to the next one, so a data edge whose points move with the skew gives every run its own step sequence
through the edges and its own integration error. That error acts as an error in the skew, made before the loop
closes: about 3e-15 s at tt_025C_1v10 with falling data at reltol 1e-4 and 1e-6 alike, which is where t_res
stopped growing at about 7·τ_loop (finding B16), and up to 1e-14 s at ss_n40C_1v28 and ss_n40C_1v40 (finding X0).

Each search therefore runs in two stages. The first halves on plain inputs: each input keeps its own corner points,
with breakpoints 1/40 of an edge apart through each edge and three edge lengths past it wherever τ_loop/40 is the
coarser. It stops at a bracket of 1 ps, well above that deck's floor. The second lays one time base over the
bracket and keeps it for the rest of the bisection, t_nom, the sweep and every proof:

- Each input is sampled at multiples of its own spacing in absolute time, over a window from the start of its
  ramp to three edge lengths past its end. The data's window covers its ramp for every skew within a margin of
  the larger of 20 ps and an eighth of the data edge beyond the first stage's bracket.
- The spacing is the input's own edge length over the points an edge, 160 to begin with (5.2 ps for a 500 ps
  slew, 0.10 ps for 10 ps). It is a whole number of time units of 2^-60 s, cut to a multiple of 256 units so it
  can be halved, and the coarser input's spacing is cut to a whole multiple of the finer, so that one input's
  times are a subset of the other's and no two points lie closer than the finer spacing (finding X2).
- The inputs' own corner points inside the windows are dropped. Outside them each input keeps its points, moved
  to the nearest multiple of the finer spacing, and the closing edge lies on a whole time unit.
- An input may take at most 10000 points on a time base, wherever its closing edge lies. A 10 ps data edge with
  its 20 ps margins takes about 1040 at 160 points an edge and 4150 after two halvings of the spacing, whose proof
  at half that spacing takes about 8300.

Between two runs of one search only the data source's levels change. Each deck is checked against the first of
its search, and a run with a point at any other time fails, as does a skew whose data edge would leave the
window. The driver waveform of every corner is a straight ramp, so the sampled edge crosses each level at the same
time as the ramp itself, and only the ramp's two ends are rounded, by less than one spacing. A skew of 1e-21 s
moves the data's levels by about 2e-12 V at 500 ps, which the levels' seventeen digits keep.

Setup and hold searches run in the same two stages: a root search on plain inputs to a 1 ps bracket, then a time
base over that bracket, on which the clean capture is taken again and the search closes to 0.05 ps.

The spacing is a numerical setting of its own and is proven apart from the step (finding X1). Each edge is
characterised again on its own windows at half of both spacings, and τ must hold within 0.15% and Tw within 1%,
as for the step. The step proof halves the step alone on the same time base. A 10 ps edge needs a far finer
spacing than a 500 ps one, so the rule is proven again at the two slew pairs off the diagonal of the constraint
template (CLK at its smallest slew with D at its largest, and the other way round), where each input has its
smallest slew (finding X6). A corner whose spacing does not hold there is not written.

With the time base the reference measures tt_025C_1v10 and tt_025C_1v20, where the plain inputs had failed
(``make grid``, ``reports/grid-dfxtp_1.md``). Both corners prove at the default rung and are clean to 3.2e-19 s on
both sides of both edges. tt_025C_1v20 holds at τ_loop/40 and 160 points an edge, and tt_025C_1v10 settled at
τ_loop/80 and 640 points an edge, with τ of falling data at 1.024·τ_loop. On the way there one run of the falling
edge (τ_loop/40, 640 points) lay 0.54% in τ from both its neighbours, the spacing's and the step's, and the
ladder moved past it. At the sample's corner τ moved by at most 0.014% and Tw by at most 0.23% against the
plain inputs of commit 876b499.

The short window
----------------

A short-window run is the skew run with its window cut short. It reads the master loop's Vd every τ_loop after the
closing edge's crossing, up to 10 τ_loop past the end of the clock edge, and stops there. The search for s0 on
these runs has three stages. It halves on plain inputs to a 1 ps bracket, deciding each run by the sign of its
last read once that read lies past a quarter of the supply. It then lays the time base over that bracket, as the
full search does, and halves on until both ends of the bracket are still linear at the last read. Last, it runs
the secant on Vd's second difference over the two τ_loop before the latest read at which both ends lie within
50 mV of each other. The second difference is linear in the skew about s0 and drops the loop's own level Vd_m,
also where that level still drifts at a steady rate. In a run of ``pamet short-window`` on the first difference, s0
at tt_025C_1v80 with falling data lay 7.3% of the pair's offset from the full bisection's, and on the second it
lies within 0.08%. In a probe with reads up to 20 τ_loop past the edge, the linear zone about s0 at tt_025C_1v10
with falling data lay inside the runs' own noise, and the search could not close.

a is read from a pair of runs at s0 ± δ. The pair's half-difference drops Vd_m, and its growth over one τ_loop gives
the runs' own τ_s. The first read is the first from which that growth agrees with the growth over the τ_loop
before it within 1%, so the clock edge no longer pulls the loop there. Scanning pairs find it: each scan is a pair
whose half-difference can be judged at reads between 0.1 mV and 50 mV, moved e^3 closer to s0 or further from it
until a read that is still pulled lies below the free ones. δ is then set so that the half-difference is 10 mV
one τ_loop after the first read, and a second pair at δ/10 checks that a is linear in the offset.

``pamet short-window CELL --corners ... --others ... --prove`` (``make short-window``) runs this at each data edge
of the anchors and of every other corner that ``make reference`` measured, on the setting that the reference proved
there, and sets it against that reference in ``reports/short-window-dfxtp_1.md``. A read counts only once the read
before it comes after both input ramps have ended. In the run of the committed report, 34 of the 36 measured edges were
read, and the other two (ss_n40C_1v28 with rising data and ss_n40C_1v44 with falling data) never grew freely by
their last read. At the anchors s0 agreed with the full bisection's within 0.70% of δ (ff_125C_1v20, rising data).
At three other corners it did not: ss_n40C_1v44 with rising data (1.6%), ff_125C_1v10 with falling data (3.4%) and
tt_025C_1v20 with falling data (30.6%, where the first free read came late and δ is 1.0e-17 s). τ_s lay within
0.99% of the fitted τ everywhere and within 4.55% of the surrogate's τ (ss_n40C_1v28, falling data), and a at δ/10
within 0.37% of a at δ. The first free read lay 4 to 14 τ_loop after
the crossing, at least one τ_loop after the ramps' end. Each anchor edge took 35 to 47 runs.

At the next tolerance setting, with the pair at the same δ and reads, a held 1% at 33 of the 34 edges (−1.25% at
tt_025C_1v10 with falling data) and τ_s 0.73%. s0 moved by 0.9% to 39,000% of δ, far more than the plan's 1%, as
the reference's own tolerance proofs move it, so no edge holds the proof as the plan states it. A half-difference
is insensitive to an error in s0 to first order, which is why a holds where s0 does not.

The escape of a side is how much later the loop resolves than the exponential from the read reaches half the
supply, in units of τ_s, as the reference's Tw of that side gives it:
ln Tw_side = (t_read − t_nom + lead)/τ_s + ln(VDD/2/a) + escape, where lead is clock-to-Q less t_res at the tie. It
is not constant. Over all measured corners it ranges from −1.98 to +0.54, lowest at the cold ss corners and highest
at the fast 1.95 V corners, and rising data's new side follows falling data's old side (both end with the true node
high). A model that takes each side's escape as the mean of the other anchors misses the anchor left out by up to
+103% (rising data at tt_025C_1v10) and +84% (falling data there), so Tw is not predicted from it. Even with each
side's escape taken from the reference's own sweep at δ, Tw from a and τ_s misses the reference's by up to 10%,
because each side's Tw carries its own fitted τ (the twelfth review, AB2).

Setup and hold
--------------

Each grid point is searched on its own. The clean capture is taken with data a full bracket away, doubled until
clock-to-Q moves by less than 0.1%. The search then brackets the point where clock-to-Q reaches 1.1 times that
value between the clean skew and one that keeps the old value, by regula falsi (Illinois) where both ends have a
delay and by halving otherwise, to 1 ps on plain inputs. On the time base laid over that bracket the clean capture
is taken again, the bracket's ends are run again (moved out by doublings where one gives the other verdict), and
the search closes to 0.05 ps. The passing end is written. The step is τ_loop/10, and a run still
undecided four target delays after the edge counts as failing. The step is proven at the grid centre, where every
setup and hold search is repeated at τ_loop/20 on the full step's time base and must give the same value within
0.2 ps, or nothing is written.

Each constraint table stands on its own grid, the shipped template's slews with points added where the bound
between points needs them. ``make constraint-grid`` characterises the cell with every table on its grid (the one
``pamet/constraint_grids.toml`` holds for the cell and corner, or the shipped template where it holds none) and
searches setup and hold directly between the grid's points: at both middles of every interval of each axis, the
geometric and the arithmetic mean of its ends to the picosecond, at every point of the other axis, and at every
pair of the two axes' middles inside each cell. A bilinear table's error from a bend that is smooth in the log of
the slew peaks near the geometric middle, and from one that is smooth in the slew itself near the arithmetic
middle. A check holds where the table's bilinear lookup, as OpenSTA reads it, lies within 5% or 2 ps of the direct
value, whichever is larger. A check that misses in an interval at a point of the other axis adds its slew to its
axis, and one that misses inside a cell adds both of its slews unless a slew that another miss adds already splits
the cell (the cell's misses are taken in order of their slews). The rounds repeat on the grown grids until every
check holds, up to six rounds and twelve points an axis, and a grid only gains points. The tables hold at these
checks; between them the bound is not shown. The grids are kept in ``pamet/constraint_grids.toml``, and ``make
characterise`` writes tables only for a cell and corner that has them there. A grown table's template takes the
kit's name with the new sizes (``vio_9_7_1`` is 9 CLK slews by 7 D slews), and tables of one size share a template
and give their own indices. The nominal slews stay the shipped template's centre.

dfxtp_1's constraints bend most between 0.071 and 0.5 ns on both axes. Setup with falling data bends against the D
slew between 0.01 and 0.5 ns as well, most at CLK slews of 0.866 ns and above, and there its error peaks near the
arithmetic middle: at CLK 1.5 ns a table with only the shipped D points lay 5.61 ps below the direct search at D
0.255 ns (the report's first round). At tt_025C_1v80 the grids are 9 by 7 points for setup with rising data and
hold with falling data, 8 by 7 for hold with rising data and 10 by 5 for setup with falling data
(``reports/constraint-grid-dfxtp_1-tt_025C_1v80.md``).
The tests check every table of the committed and the built Liberty at five slew pairs that no round checks (CLK and
D slews of 0.1 and 0.1, 0.25 and 0.25, 0.1 and 1.0, 1.0 and 0.1, and 1.2 and 1.2 ns), and setup with falling data
at four more where it bends against the D slew (1.5 and 0.2, 1.0 and 0.2, 0.866 and 0.2, and 1.5 and 0.3 ns), with
a clean capture and one run at either end of the interval of direct values that the table's value holds against:
the upper end must meet the pushed-out delay and the lower end must not.

The searches run on the master loop's settled rung, points an edge and drive (finding X5). At the cold ss corners
τ is 30 to 150 ns against a t_nom of a few ns, so the 10% push-out lies within about Tw of s0, and a search on a
looser rung would inherit its balance point's error: the default rung's s0 lay 20 to 80 ps from the finer rung's
there. Where the rung is above the default, every search at the grid centre is repeated at the next rung on the
same time base and must agree within 0.5 ps. A sidecar-only flow run with ``--centre-constraints`` (``make
low-supply``) searches the grid centre alone on the settled setting with both proofs, into its record.

For hold, the preset stores the opposite of the value to keep, data settles at the kept value well before the edge
and then makes the constrained edge h after it, so keeping it still gives an output edge. The hold_rising
rise_constraint is h for a rising D.

Clock-to-Q and capacitance
--------------------------

Each point of the delay grid is one run that stores 0, captures 1 and captures 0, so it gives both edges. Delay is
CLK 50% to Q 50%, and transition is the 20% to 80% time divided by the slew derate. The maximum step is 2% of the
fastest delay, from two probe runs at the lightest and heaviest load, which also size the run's segments.

Pin capacitance is the charge drawn by the driver over one edge at 500 ps, divided by the supply, with the other
input and CLK low.
