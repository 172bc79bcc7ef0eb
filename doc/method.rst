Characterisation method
=======================

cevtqa characterises one corner at a time. The corner's name sets the models section (typ, slow and
fast give mos_tt, mos_ss and mos_ff), the supply and the temperature. The shipped library of the same
corner gives the units, the delay and slew thresholds, ``slew_derate_from_library``, the templates, the
arc set and each table's own ``index_1`` and ``index_2``. A shipped header whose operating conditions
or nominal values disagree with the name stops the corner before anything is simulated, and the
corner's old library is removed first, so nothing stale is left behind.

Sessions
--------

A session is one ngspice process on a deck rendered from a template in ``decks/``. The deck loads
``cornerMOSlv.lib`` and the kit's ``sg13g2_stdcell.spice`` once and then loops over its points in the
``.control`` block. Each point sets its values with ``alterparam``, then calls ``reset``, then
``option temp``. Note that ``reset`` restores the deck's options, so a temperature set before it is
lost and the point runs at 27 C. The integration test ``Temperature.LoopedPointMatchesDotTemp`` shows
both orders against a deck that states ``.temp``. ``SecondSimulation.Nand3SlowCornerAgainstItsOwnDeck``
checks a corner other than typ_1p20V_25C in the same way: a deck of its own with ``.lib cornerMOSlv.lib
mos_ss`` and ``.temp 125`` gives nand3_1 A to Y at 485.1 ps and 31.2 fF as 378.156 ps rising and
540.451 ps falling, against 378.141 ps and 540.440 ps in the committed slow_1p08V_125C library (the
test's bound is 0.5%). In the review run of step 4 the same deck moved cell_fall by 1.5% at 27 C and by 14% with mos_tt.

Every point prints one line, ``cevtqa point=N name=value ...``. An empty value is a measure that found
no crossing. A missing, duplicated or garbled line fails the whole session.

Generated files are written under a temporary name and renamed, and ``complete`` is written last.
``make merge`` only takes a corner that has it.

Sessions run on a pool of workers (``-j``, default the core count). Each worker has its own folder
``build/run/wNN`` with the kit's ``.spiceinit`` beside the deck, and runs one ngspice at a time with
``set num_threads=1`` and ``OMP_NUM_THREADS=1``. A session holds the points of one cell, one related
pin and one corner, at most 60 of them (``--points-per-session``). The log of a session with a failed
point is kept in ``build/run/failed``.

Rounds
------

A corner runs in rounds, and each round reads only the results of the rounds before it.

=====================  ====================================================================
round                  content
=====================  ====================================================================
operating points       every full input state: truth table, function, leakage
probe                  3 by 3 points (first, middle and last index) per sensitizing state
grid, round 1          the shipped grid and the middle of every grid cell
edge midpoints         the four edge midpoints of every grid cell whose middle missed
grid, round 2          the refined grid and its cell middles
edge midpoints         as above
final grid             the points added in round 2, and the middle of every final grid
                       cell, which only checks the written tables
=====================  ====================================================================

Reruns for settling, crossings, step size and dead sessions run inside each round.

Result cache
------------

Every session that ngspice runs to its end is stored as one row of ``build/cache.sqlite`` (``--cache
FILE``, or ``--no-cache``). The row holds the point lines and ngspice's error lines of the log, whether
the session passed, its message and its seconds. A later run replays the row in place of the session,
so the rounds after it are planned from the same figures and render the same decks. A corner that was
stopped therefore resumes at the first session without a row.

The key is the SHA-256 of the rendered deck, the ngspice version line, the number of points, and the
path and SHA-256 of every kit file that the deck reaches. The reached files are found as ngspice finds
them: the kit's ``.spiceinit`` and the OSDI binaries it loads, the ``.lib`` section that the deck names
in ``cornerMOSlv.lib`` and the files that this section includes, and ``sg13g2_stdcell.spice``. A
changed byte in ``sg13g2_moslv_parm.lib`` invalidates every session, and a changed byte in
``cornerMOShv.lib`` none. Every deck's title line names the corner, and its models section, supply and
temperature differ between the shipped corners, so a point at two corners never shares a row.

A session that was killed or that died before its models loaded leaves no row. A row is written in one
statement, so a run that is killed between sessions leaves the file whole. A cache file that SQLite
cannot read, that fails its integrity check or that has no cevtqa schema stops the run with its path,
and is left as it is. Move it away to start afresh.

Replayed sessions are counted in ``summary.txt`` apart from the sessions run (``cached_sessions``,
``cached_transients`` and ``cached_seconds``), and they are not counted against ``--most-transients``.
While a corner runs, each round prints its sessions done of those planned, with the replayed ones
counted apart, and the corner's total so far after each round::

    cevtqa: slow_1p08V_125C grid and check points, round 1: 36 of 69 sessions done (0 cached)
    cevtqa: slow_1p08V_125C: round 7 done (grid and check points, round 1), 132 sessions so far, 0 of them cached

Arc transients
--------------

Each point runs two transients in its session, one for the rising and one for the falling edge of
the related pin, with the side pins held at a sensitizing state. Each transient starts from the
operating point of the vector before its edge. Run back to back in one transient, the second edge
started from charge that the first had left on internal nodes: mux4_1 S0 read 3.7% fast at 18.6 ps and
1 fF, with the output itself settled. The input is a straight ramp whose 0 to 100% time is the table slew times the
derate divided by the span of the slew thresholds (18.6 ps between 20% and 80% is a 31 ps ramp). The
load is an ideal capacitor.

=====================  ====================================================================
figure                 measured
=====================  ====================================================================
delay                  input crossing at ``input_threshold_pct_*`` to the output crossing at
                       ``output_threshold_pct_*``, after each edge's start
slew                   time between the slew thresholds, divided by the derate
pin capacitance        charge from the related pin's source over each edge, divided by vdd,
                       at the first slew and the smallest load, output switching
settle                 output level before each input edge and at the stop time
=====================  ====================================================================

Each point also prints the input's time between the slew thresholds of both edges as run, the level
of every side pin, the load capacitor's value read back from the instance and the last time point.
Every deck prints ``cevtqa ready`` once its models and netlist have loaded. These guard against a
parameter that did not take and an analysis that stopped short.

After each run a point is judged as follows.

=====================================================  ======================================================
outcome                                                next
=====================================================  ======================================================
output more than 2% of vdd from its rail before an     run again with the settle time doubled, at most four
edge or at the stop time, or a measure with no         times, then failed
crossing
step more than 1.25 times what the point's own         run again with that step, at most twice, then failed
measured edges ask for
last time point short of the stop time                 run again once with half the step, then failed
input slews, side levels or load more than 0.5% off    failed at once
the plan
session died after loading its models                  its points run again in sessions half as large; a
                                                       point that kills its own one-point session twice fails
session died before loading, or by a signal            the run stops with an error and writes no library
=====================================================  ======================================================

The window never shrinks and the step never grows across reruns, so a point runs at most eight times.

A failed point is stored with ngspice's messages and its session log is kept in
``build/run/failed``. A failed grid or check point leaves the groups of its pin out of the library,
and a failed probe point leaves its cell out. Both are listed in ``left_out.txt``, and no value is put
in the point's place.

The settle time of a point starts at the end of each input ramp and is twice its estimated delay plus
four times its slower estimated output slew. Step 1 added the longer ramp once more, and the long
ramps then spent most of their steps on a settled output (7,283 steps for xnor2_1 at a 1.76 ns ramp
and 1 fF). The largest time step is the faster estimated output slew divided by 20, and at most a fifth
of the shorter input ramp, because internal nodes switch with the input: sized from a slow output
alone, the step put mux4_1 S1 delays 0.54% off at a 71 ps ramp and 144 fF. The input needs no
step of its own, because its ramp is straight between PWL corners, which are
breakpoints. The estimates come from the 3 by 3 probe of the same side state, and from round 1 on from
the arc's own grid, by bilinear interpolation. After a point has run, the step that its own measured
slews ask for is computed, and a point run with a step more than 1.25 times larger is run again.

The step rule exists because the kit's PSP models are loaded as OSDI devices, and ngspice's
truncation-error control then has no visible effect (``option trtol`` from 7 to 1 left every delay as
it was). The largest step alone sets the accuracy. With a step of (ramp + delay + slew) / 50,
sg13g2_nand3_1 transitions at 1 fF came out 10 to 17% high against a run with an 8 times finer step.
With step 1's rule of 40 steps an edge, ``tests/bench/fine_step.sh`` at typ_1p20V_25C (inv_8 and
nand3_1; 220 s of ngspice CPU for the product, 2028 s for a reference with an 8 times finer step that
the input ramps limit too) found at most 0.26% between the two at any table entry they share.
``tests/bench/fine_step_points.sh`` reruns the last session of every worker of a run with an 8 times
finer step and compares every delay and slew. On xnor2_1's last sessions it found 0.04% at 40 steps an
edge, 0.14% at 20 and 0.32% at 13, at 40% and 57% less ngspice time, so the rule takes 20. With the
rule as it stands, ``tests/bench/fine_step.sh`` found at most 0.38% over every table of xnor2_1's six
groups (397 s of ngspice CPU for the product, 1,759 s for the reference) and 0.35% over every table of
mux4_1's fourteen (3,173 s and 18,800 s), and ``tests/bench/fine_step_points.sh`` found 0.29% on the
last sessions of ``make committed`` (mux4_1 S0 and S1, 1,344 delays and slews).

Side states and arcs
--------------------

The truth table comes from the operating points, as described under Three-state outputs below: an
output within 10% of vdd from a rail is a logic level, an output that draws too little current to hold
a node at vdd/2 floats, and anything else fails the function. The function is written as a minimal sum
of products, with the floating vectors as don't-cares. For each input pin, the sensitizing side states
are the states under which toggling the pin toggles the output between its two levels, each with its
sense.

The written library keeps the shipped corner's arc set. Every shipped timing group of one related pin
and output shares one grid and one set of transients, so a transient that serves a ``when`` group also
serves the unconditional group of the same pin. A group covers the sensitizing states that its
``when`` allows (all of them without ``when``), and ``timing_sense`` is written from the senses of the
states it covers.

Every sensitizing state runs on the 3 by 3 probe (first, middle and last index). The first state of
each pin is probed from a fixed seed window, and the other states of the pin from its estimate. The
states of each group are then ranked separately for the rising and the falling output, by the delay at
each probe point. A state within 0.5% of the slowest at a probe point stands for it, and states are
taken one by one, the one that stands at the most open probe points first, until every probe point is
served. Those states run on the pin's grid. Without that band, mux4_1 A0's eight states, which lie within 0.05% of each other,
each won some probe point and five of them ran the grid.

=====================  ====================================================================
table                  value at each entry
=====================  ====================================================================
cell_rise, cell_fall   largest delay of the group's ranked states for that output edge
rise_transition,       largest transition of the same states. Taking it from the slowest state
fall_transition        instead makes the table jump where two states' delays cross: xnor2_1 A to
                       Y jumps from 50 to 84 ps at 7.7 fF, and the written table missed its
                       off-grid points by 61 to 88%
=====================  ====================================================================

Sign-off's arcs check accepts a transition anywhere between the smallest and the largest of the states
that the ``when`` allows, and a delay equal to the slowest of them.

Pin capacitance uses the ranked state that is slowest for the rising output anywhere on the probe.

Three-state outputs
-------------------

The operating-point deck holds two copies of the cell, each with its own supply and input sources. The
first copy's output is open and gives the level of every vector and the leakage. The second copy's
output is held at vdd/2 by an ideal source, which gives the current that the cell's driver delivers in
every vector. The enabled drivers are the vectors whose current is at least 1% of the strongest; a
vector floats when its current is below 1% of the weakest of them. Driven vectors are judged by the
open copy alone, so no probe loads them. A vector between the two bounds reads its open level, which
at a low supply is usually unknown and then fails the function.

====================  ============  ============  ============  ============
ebufn_4, 25 C         TE_B=0, A=0   TE_B=0, A=1   TE_B=1, A=0   TE_B=1, A=1
====================  ============  ============  ============  ============
current at 1.2 V      -559 uA       387 uA        2.2 pA        86 pA
current at 0.3 V      -28 nA        74 nA         13 pA         57 pA
====================  ============  ============  ============  ============

The written ``three_state`` is the minimal sum of products of the floating vectors (``TE_B``), and
``function`` treats them as don't-cares (``A``). The output pin keeps the shipped direction
(``output``) and gets ``capacitance``, ``rise_capacitance`` and ``fall_capacitance`` from its charge
with the driver off.

Load index
~~~~~~~~~~

OpenSTA adds the capacitance of a three-state output pin to the load of its own arcs. The tables of
such an output are therefore indexed by total net capacitance, and each transient runs with a
capacitor equal to the index less the pin's own capacitance for that edge. cevtqa takes the capacitor
grid from the shipped index less the shipped pin's rise or fall capacitance. For the kit's ebufn_4 both
edges give the same grid (1, 93.6, 156, 259.2, 432, 720 and 1200 fF), so one transient serves both
edges. Grids and refinement work on capacitors, and the written ``index_2`` of each edge is the
capacitor plus cevtqa's own Z capacitance for that edge (10.71 fF rise, 9.80 fF fall at typ_1p20V_25C).
A group whose edges give different capacitor grids leaves its cell out (``todo:per-edge-capacitor-grids``).

The kit's ebufn_4 indices are 1 fF plus Z's rise (8.84 fF) or fall (14.50 fF) capacitance, but its
values hold a capacitor equal to the index, so STA counts Z twice. ``arc_findings.csv`` states it as a
``load convention`` finding with cevtqa's delay at both capacitors. Sign-off simulates the index as the
capacitor, so its ebufn_4 delay and slew items that differ by this convention stand on ``tool:`` rows
of ``signoff/pending``. ``ThreeStateConvention.SignoffItemsAtTheConsistentLoad`` runs after sign-off,
re-simulates every ebufn_4 delay and slew item of sign-off's report in its own deck at the consistent
capacitor, holds each to sign-off's bound (5% or 2 ps), and fails on any ``tool:`` arcs row that names
an item it did not re-simulate. Each corner of the report is judged against its own written library,
with that corner's models, supply and temperature. ``tools/tool_rows.py`` writes the ``tool:`` rows
from the report and the test's output. A row also states the gap between sign-off's deck and the
test's own deck, both with the index as the capacitor, when that gap exceeds sign-off's bound.

``ThreeStateLoad.OpenStaAgainstNgspice`` times ebufn_4 into one inv_1 and into a second ebufn_4 with
OpenSTA and the written library against ngspice on the same netlist, within 10%, and prints the same
with the index taken as the capacitor.
``ThreeStateLoad.BusWithADisabledDriver`` puts a second, disabled ebufn_4 on the net. OpenSTA then
adds that driver's written Z capacitance, the larger over its data levels, while the disabled output
presents less with its A low.

================  ======  ==========  ==============  ==============================
receiver          edge    ngspice     OpenSTA         with the index as capacitor
================  ======  ==========  ==============  ==============================
inv_1             rise    131.1 ps    132.7 ps        151.3 ps
inv_1             fall    139.0 ps    140.5 ps        155.3 ps
bus, A low        rise    146.5 ps    151.3 ps
bus, A low        fall    145.9 ps    155.3 ps
bus, A high       rise    139.3 ps    151.3 ps
bus, A high       fall    155.1 ps    155.3 ps
================  ======  ==========  ==============  ==============================

The figures are ebufn_4 A to Z at a 174 ps slew, typ_1p20V_25C, from the tests' runs in step 3.

Enable and disable
~~~~~~~~~~~~~~~~~~

The side states of a ``three_state_enable`` or ``three_state_disable`` arc are the vectors of the
other inputs under which the control pin toggles the output between floating and driven. A state
gives one output edge: an enable rises where the driven level is high, and a disable gives
``cell_rise`` (0 to Z) where the driven level is low and ``cell_fall`` (1 to Z) where it is high.
Each edge takes the slowest of its states, ranked on the probe like any other arc. The enable group is
``negative_unate`` when the control enables at its low level, and the disable group takes the sense of
its own control edge (``positive_unate`` for TE_B).

============================  ===================================================================
figure                        measured
============================  ===================================================================
enable delay                  the control ramps to its enabling level with the output starting at
                              the other rail (``.ic``, the driver being off) into the capacitor of
                              the point; control crossing to output crossing at the library's
                              thresholds, output slew between the slew thresholds
disable delay                 the control ramps to its disabling level while an ideal source holds
                              the output at vdd/2; from the control crossing to the last time the
                              output current, as a share of its value before the edge, falls
                              through 10%. The last crossing skips a reversal by coupling at the
                              start of the edge
disable transitions           time between the same share's last falls through 80% and 20% (the
                              slew thresholds applied to the current), divided by the derate. They
                              are written because OpenSTA warns about a disable group without them,
                              and they are never compared with the shipped transitions
disable settle                at the stop time the current's share must be within 0.02 of the share
                              of the operating point with the control at its disabling level;
                              otherwise the window doubles, at most four times
============================  ===================================================================

The enable transient starts as a bus net does when another driver has held it at the rail until
shortly before the enable: the output at the rail and the inner nodes of the disabled stack at their
operating point. ``.ic`` gives that start: holding Z at 0 V through a resistor from the operating
point and releasing it 1.8 ns before the ramp moves the enable rise of ebufn_4 by 0.004 ps (the test
below bounds it at 0.05 ps; a release 50 ps before the ramp gave the same in a run of its decks). Sign-off starts its enable items differently: it pulls a floating Z to 0 V through
about 3 kOhm and releases it 1.8 ns before the ramp, which leaves net24, the inner node of the disabled
pull-up stack, 0.18 V above its settled 0.19 V at typ_1p20V_25C (it settles over about 3 us) and puts
5.7 mV on Z. At 2.12 ns and 22.08 fF that start reads the enable rise 11.25 ps faster, 9.09 ps of it
from net24 alone, while ``method=gear`` moves it by 0.004 ps and sign-off's step and tolerances by
0.39 ps (``EnableStart.HeldNetAgainstSignoffRelease``). At fast_1p32V_m40C the same start leaves net24
0.18 V high and reads 8.3 ps faster (a run of the test's decks at that corner, not part of the test).

The disable figures do not depend on the load, so a disable point runs once per slew and state and
its value is written in every column of the group's load index. A disable point prints ``ibefore``,
``iend``, ``isettled``, ``d1``, ``s1``, ``rin`` and ``tend``; an enable point prints ``lv1``, ``lv2``,
``d1``, ``s1``, ``rin``, ``cl`` and ``tend``. Both carry their one edge in both figure pairs.

``SecondSimulation/DisableDelayAgainstTheSwitchingGate.LastSlew`` checks the disable tables of every
shipped corner, each in the written library of its own corner, at the last slew of the table (2.5074 ns
at all six corners) and the first load. A deck of its own per data level sweeps TE_B statically and
finds the TE_B level at which Z's current is 10% of its value. There it reads the gate of the switching
device (net21 for A low, TE_B itself for A high) and the inner node of the stack (net22 for A low, net24
for A high). A transient times the gate and the inner node from TE_B's 50% crossing to those levels, and
the reference is the later of the two. The inner node is needed because its charge keeps flowing into Z
through the device that stays on (XN2 or XP3) after the switching device is off. Timed by TE_B alone,
the A-high delay at slow_1p08V_125C reads twice its figure (60.8 against 30.9 ps). The timings below
are those that the test printed on the libraries committed by ``make full`` in step 4.

=================  ===============  ===============  ===============  ===============
corner             net21 (A low)    net22 (A low)    TE_B (A high)    net24 (A high)
=================  ===============  ===============  ===============  ===============
typ_1p20V_25C      252.8 ps         259.6 ps         114.6 ps         130.4 ps
typ_1p50V_25C      146.2 ps         150.5 ps         370.5 ps         380.7 ps
slow_1p08V_125C    345.8 ps         357.2 ps         30.9 ps          56.1 ps
slow_1p35V_125C    206.7 ps         213.6 ps         280.2 ps         292.9 ps
fast_1p32V_m40C    194.1 ps         199.2 ps         257.8 ps         264.1 ps
fast_1p65V_m40C    118.3 ps         121.7 ps         495.2 ps         501.9 ps
=================  ===============  ===============  ===============  ===============

Each table must lie within 25% of its reference. At typ_1p20V_25C cell_rise reads 1.014 and cell_fall
1.024 of it. A corner that misses stands on ``todo:disable-second-simulation-corners``, whose row must
name the corner. The test passes on a named corner only while it misses, and fails on an unnamed corner
that misses. On every other corner the test also shows that each of the two tables swapped, and either
one scaled by 2, falls outside the band. At fast_1p32V_m40C the A-low table lies at 0.76 of the A-high
reference, inside the band, so a swap there is caught only by cell_fall (1.355) and the transitions.
That corner stands as a listed miss on ``todo:disable-swap-one-side``, under which the test holds
while exactly one swapped table fits. The same decks measure Z's current between its
last falls through 80% and 20%, and the written disable transitions at that slew must lie within 5% of
it and more than 5% from the other data level's figure. At typ_1p20V_25C this is 187.0 ps against
186.9 ps (A low, rise_transition) and 1194 ps against 1194 ps (A high, fall_transition).

At 0.3 V and 25 C the definition reads about 2.9 times the gate figure for A low (117 ns against 40 ns),
because net21 is kicked above the supply and falls over about 100 ns. For A high the gate figure is
itself no reference there, because TE_B reaches its 10% level before its 50% point.
``DisableDefinition.AtPointThreeVolts`` compares with the gate alone and shows the miss, which stands as
``todo:disable-definition-0p3v`` until the sweeps use the definition.

The disable delay with A high has a real bump at fast control ramps (25.0, 26.8, 28.6, 31.5, 30.2 and
27.0 ps at ramps of 31 to 93 ps), where the 10% level falls on a slow tail of the current. The table
follows it with the points that refinement adds.

Capacitance with the driver off
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A charge deck drives one pin with a ramp of the first slew index, rising and then falling, each from
its operating point, with the other inputs held, and integrates the current of the pin's source over
the ramp and a settle time that doubles until the current is below 1% of its peak (at most four
times). The output of a three-state cell is measured this way at every floating vector, and so is
every input that sensitizes no combinational arc (TE_B, with Z on the smallest capacitor). The rise and
fall capacitances are each the larger over the vectors.

=====================  ==========  ==========  ==================================================
sg13g2_ebufn_4 Z       rise        fall        hand figure
=====================  ==========  ==========  ==================================================
A low                  8.24 fF     8.30 fF     8.82 fF
A high                 10.71 fF    9.69 fF     10.71 fF
=====================  ==========  ==========  ==================================================

The hand figure adds the drain junction (area, STI and gate-edge terms over the 0 to vdd swing),
overlap and fringe capacitance of XN2 and XP3 (4.48 fF with A low, 4.68 fF with A high) to the channel
and internal node that the device which is on connects to Z (net22 through XN2, net24 through XP3),
with the mos_tt parameters of ``sg13g2_moslv_parm.lib``. ``ThreeStateCapacitance.ZAgainstTheHandFigure``
holds the written figure within 15% of it.

Arc-set findings
----------------

Where simulation contradicts a shipped group, simulation wins, and the case is written to
``build/lib/CORNER/arc_findings.csv`` with the cell, the related pin, the ``when``, the finding, the
shipped value and the simulated one. ``make report`` copies the corner's findings, with those of the
committed cells, to ``reports/arc_findings_CORNER.csv``.

=====================  ====================================================================
finding                rule
=====================  ====================================================================
related_pin            no side state sensitizes the related pin; the group is not written
when                   no state that the ``when`` allows sensitizes the pin, or the ``when``
                       names its own related pin; the group is not written
timing_sense           the shipped sense differs from the senses of the covered states
missing arc            a sensitizing pin has no group that simulation confirms; an
                       unconditional group is written for it
unconditional group    the shipped unconditional table equals a shipped ``when`` group's
                       (every entry within 0.5%), and the written unconditional table is more
                       than 5% slower than that ``when`` group's at some entry
=====================  ====================================================================

An unconditional shipped group that equals no ``when`` group is not judged for the last finding.

Comparison report
-----------------

``make compare`` sets every shipped corner's tables against cevtqa's and writes the report under
``build/report``. ``make qa`` runs it after sign-off's reference check, ``make test`` after the whole
sign-off, and ``make report`` copies its Markdown into ``reports/``. For each corner,
``cevtqa compare`` writes ``build/report/CORNER/histograms.csv``, ``histograms.png`` and the section of
``CORNER.md`` that holds the per-arc table. ``cevtqa findings`` writes ``build/report/findings.md``.

The error of an entry is the shipped value over cevtqa's, less one, so a positive error means that the
shipped table is slower. A ratio is taken only when both values are at least 10 ps. Every other entry
is counted apart as a difference in picoseconds, because a negative enable delay flips the ratio's
sign (at fast_1p32V_m40C, 2.507 ns and 11.85 fF, cevtqa's enable cell_rise is -467.2 ps and the kit's
+40.1 ps, which would read -108%). Errors fall into 5% bins from -50% to +50%, each holding its lower
edge, with an overflow bin on each side. Percentiles interpolate linearly between order statistics at
share times (n - 1), so the median of an even count is the mean of the two middle values.

The pairs of ordinary outputs are read from sign-off's ``models/reference.CORNER.csv``, one line per
entry of cevtqa's table, with the kit's table interpolated at the same slew and load. Each line is
placed on the written group by its arc name and ``when`` (compared as expressions over every input
vector), and its own value must equal the written entry to the six digits that sign-off prints. A
missing file, a line that can't be read (named by its number) and a written group of an ordinary
output with no line stop the report.

Three-state outputs are compared by cevtqa at the kit's own grid, in two readings. The table error
sets the kit's value at its index C, which its values hold as the external capacitor, against cevtqa's
table at C plus cevtqa's own capacitance for the edge (rise for ``cell_rise`` and ``rise_transition``).
The view from STA sets the kit's table at C plus the kit's own capacitance, where OpenSTA looks it up
for an external capacitor C, against the same cevtqa value. Its excess over the table error is the
size of the ``load convention`` finding. Both tables are interpolated bilinearly on their own indices,
and a point past an index is extrapolated linearly and counted as extrapolated. For ebufn_4 A to Z
``cell_fall`` at typ_1p20V_25C, 329.4 ps and the kit's second index point C = 108.099 fF, the kit
gives 314.27 ps at C and 329.30 ps at C + 14.50 fF, and cevtqa 304.45 ps at C + 9.80 fF, so the table
error is +3.2% and the view from STA +8.2% (``CompareThreeState.EbufnEntryAgainstAHandCalculation``). The
report sets sign-off's index-against-index figure beside both. The disable transitions are not
compared, because cevtqa writes them from its own definition.

The pin capacitance table gives each written capacitance beside its range over the states that
``cevtqa characterise`` measured. An input with an arc is measured at the first slew and load under
every sensitizing state of that arc (``pin_capacitance.csv`` in the corner's folder), and the written
figure comes from the capacitance state (Ranking rules). An input without a combinational arc and a
three-state output are measured under every state of the charge deck, and the written figure is the
largest. ``SecondSimulation.Xnor2PinCapacitanceInEachState`` measures xnor2_1 B under ``A`` and ``!A``
at typ_1p20V_25C in a deck of its own, integrating B's source current over each edge, and holds each
state's line of the committed ``pin_capacitance.csv`` to 2% (4.72 and 5.45 fF rising in its run, 0.71%
from the file at most), while the two states differ by 13 to 20%.

Corner against corner
~~~~~~~~~~~~~~~~~~~~~

For every pair of shipped corners and every entry of the shipped grid, the shipped ratio of the two
corners is set against cevtqa's ratio at the same entry, and the report gives the median and 95th
percentile of ``|shipped ratio / cevtqa ratio - 1|`` per pair. Entries are paired by their position in the
grid, and cevtqa's value is read as the table error reads it, so ebufn_4's Z tables (whose kit index
differs between corners) pair each corner's own C. An entry enters only when all four values are at
least 10 ps. It is a ``corner order`` finding when the shipped pair orders the corners one way by more
than 5% (a ratio above 1.05 or below 1/1.05) and cevtqa's the other way by more than 5%. For the two
corners of one models section and temperature, the report also counts the entries where the lower
supply is faster by more than 5%, in the kit's tables and in cevtqa's.

Findings
~~~~~~~~

``reports/findings.md`` counts the findings per kind and corner and lists each with its cell, pins,
``when``, the shipped text and the simulated one. The run that made each corner's library is named at
the end, and the first line names the command that wrote the file.

=====================  ====================================================================
finding                source
=====================  ====================================================================
related_pin            the corner's ``arc_findings.csv`` (Arc-set findings)
when                   the corner's ``arc_findings.csv`` (Arc-set findings)
timing_sense           the corner's ``arc_findings.csv`` (Arc-set findings)
missing arc            the corner's ``arc_findings.csv`` (Arc-set findings)
unconditional group    the corner's ``arc_findings.csv`` (Arc-set findings)
load convention        the corner's ``arc_findings.csv`` (Arc-set findings)
function, three_state  the shipped expression against the written one, which is the
                       simulated truth table; ``function`` only where the written
                       ``three_state`` is false, ``three_state`` at every vector
header                 units, thresholds, derate, templates and each group's index grids
                       against the first corner (typ_1p20V_25C); ``process``,
                       ``nom_voltage``, ``nom_temperature`` and the operating conditions
                       against the corner's name, where process 1 is typical
corner order           the corner-against-corner comparison above
=====================  ====================================================================

Supply and temperature sweep
----------------------------

``cevtqa sweep`` measures every combinational arc of the cells and ebufn_4's ``TE_B`` enable arc from
the top supply (``--top``, 1.65 V for ``make sweep``) down to the floors in 25 mV steps, at every
temperature (``--temperatures``) and models section (``--models``). The disable arc is not swept while
its definition does not hold at 0.3 V (``todo:disable-definition-0p3v``).

Each arc runs at one reference point, the middle entry of the shipped typ_1p20V_25C slew and load
indices (the fourth of seven), with ebufn_4's load as the index less Z's own capacitance. Its side
state for each output edge is the slowest state there at typ_1p20V_25C, read from that corner's probe,
which the sweep runs first through the cache. A tie goes to the lower state number. The state is held
over the whole sweep, so an arc whose rise and fall come from different states runs two points per
pair and supply.

Sessions and rounds
~~~~~~~~~~~~~~~~~~~

A round is one supply level. It runs one session per arc and models section, which holds every
temperature of that level and every side state of the arc (``reset`` then ``option temp`` before each
transient, with the temperature taken from a per-point vector). Note that a session holds one arc and
not the whole cell, because the arc deck drives one related pin. Model loading is therefore paid once
per arc and level. The ``make sweep`` run of step 6 took 3,649 sessions and 54,954 transients, with
40,717 s of ngspice session time. Every session goes through the result cache, so a stopped sweep
resumes at the first level without rows. That run was stopped once and resumed with more workers.

The window and step of a point follow the level above. The expected delay and output transition of
each edge are the figures one level up times their growth over the last step, and the top level starts
from the typ_1p20V_25C probe figures at the reference point.

=====================  ====================================================================
item                   rule
=====================  ====================================================================
settle time            larger of 10 expected delays and 2 delays plus 4 transitions, after
                       each input ramp
step                   a fiftieth of the faster expected output transition, with no term
                       from the input ramp, because below about 0.3 V a ramp-based step
                       would put millions of steps into a window of hundreds of microseconds
finer step             rerun with a fiftieth of the measured faster edge when the step used
                       is more than 1.25 times that, at most twice
doubled window         rerun when the output is more than 2% of vdd from its rail before an
                       edge or at the end, when a measure finds no crossing, or when a
                       delay is more than a fifth of its edge's window (from the input
                       edge's start to that transient's stop), at most four times
=====================  ====================================================================

A point that still misses is stored as failed with its message, and its arc, models section and
temperature are not run at lower supplies. ``--most-transients N`` stops the sweep before a round that
would pass N transients. Every run of a point counts, reruns and replayed ones included.

Floors
~~~~~~

The functional floor of a cell at a models section and temperature is the lowest supply, from 0.400 V
down to 0.100 V in 25 mV steps, of the unbroken run from the top at which every input vector's
operating point meets the typ_1p20V_25C truth table. Driven vectors must lie within 10% of their rail.
A three-state vector must float by the corner flow's rule, its current with Z held at vdd/2 below 1% of
the weakest enabled driver. The floor sessions use the operating-point deck, one session per cell,
models section and supply with every temperature. Every operating point reloads the circuit with
``reset``, so the 39 floor sessions of mux4_1 (640 points each) took about 2 minutes each in that run.

The swing floor of an arc, edge, models section and temperature is the lowest supply whose transient
output reached within 2% of both rails. A combinational point whose operating point before an input
edge already sits more than 2% of vdd off its rail is below the swing floor at once, because no window
moves it. An enable point starts from a held rail, so only the end level can show the floor, and it
reaches the floor after four doublings.

A point below either floor is written with what was measured and is never used as a delay. Lower
supplies of that series are not run and are written as below the same floor.

Slowest pair
~~~~~~~~~~~~

At every supply where some pair worked or failed, the picker takes each arc and edge over every swept
(models, temperature) pair.

==========================  ====================================================================
pair at that supply         treatment
==========================  ====================================================================
works                       its delay competes; the largest wins
below its functional floor  slower than any pair that works, named with its floor
below its swing floor       left out of the pick and named
failed                      the pick at that supply fails with the point's message
==========================  ====================================================================

Ties go by a fixed order: mos_ss, mos_tt, mos_ff, each from the hottest temperature down, so
(mos_ss, 125 C) wins an exact tie. A supply is flagged when (mos_ss, 125 C) is swept and is not the
slowest pair, and the margin is the slowest delay over the (mos_ss, 125 C) delay, less one, where both
work.

Temperature-insensitive supply
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

For each arc, edge and models section, the ratio of the -40 C delay to the 125 C delay is taken at
every supply where both worked and both delays are at least 10 ps. A crossing is a sign change of the
ratio less one between two neighbouring grid supplies, placed linearly between them, or a grid supply
where the ratio is exactly one. Both temperatures are then run at the crossing, rounded to 0.1 mV, and
the crossing is confirmed when that direct ratio lies within 1% of one. The band is the unbroken run of
grid supplies around the crossing whose ratio lies within 2% of one. The report also gives the offset
that the direct ratio implies, the shift in mV along the grid's slope between the two bracketing
supplies at which the ratio would be one. An arc whose ratio keeps its sign
reads "none between the floor and the top supply", with the temperature that is slower throughout.

Files
~~~~~

The sweep writes into ``--out`` (``build/sweep`` for ``make sweep``):

=======================  ====================================================================
file                     content
=======================  ====================================================================
points.csv               every edge point with its state, delay, slew, session and message
floors.csv               functional floors
swing_floors.csv         swing floors
picks.csv                slowest pair, flag and margin per arc, edge and supply
supply_temperature.md    the report, whose first line names the command and the run
supply_temperature.csv   its short summary
=======================  ====================================================================

``make sweep`` copies the last two to ``reports/``. The per-point files stay in ``build/`` and the
cache. ``cevtqa sweep`` exits with status 3 when a point or a pick failed, after writing every file.

``make test`` rebuilds the sweep sample (``make sweep-sample``): inv_8 and nand3_1 A to Y at mos_tt,
-40, 25, 40, 55 and 125 C, from 1.20 V down to the floors, under a cap of 600 transients. Any failed
point fails it. 55 C is in the sample because its fits hold out 40 C, which must lie between two fitted
temperatures as in the full sweep.

Delay fits
----------

``cevtqa-fit`` fits the delay of every arc, edge and models section of a sweep's ``points.csv`` at each
fitted temperature as

.. code-block:: text

   d(V) = K V / I(V),   I(V) = (n ln(1 + exp((V - Vt) / n)))^alpha,   n = alpha m vT

with vT = kT/q. Well above threshold I(V) tends to (V - Vt)^alpha, and well below it to an exponential
whose slope is set by m alone ("Limits of dynamic voltage scaling", section on the alpha-power model).
The fit runs Eigen's Levenberg-Marquardt on the log of the delay, from 16 starting shapes (Vt 0.15, 0.3,
0.45 and 0.6 V, alpha 1.3 and 2.0, m 1.2 and 1.6), with log K, Vt, log alpha and log m as the unknowns.
The delay is evaluated in the log domain, so a part with a tiny alpha stays finite.

=======================  ====================================================================
item                     rule
=======================  ====================================================================
fitted points            the points of state ``ok`` on the 50 mV grid, from the top down to the
                         swing floor
fitted temperatures      -40, -15, 0, 25, 55, 85 and 125 C (``--fit-temperatures``)
leave-one-out error      the worst \|prediction / measured - 1\| over the fitted points, each
                         predicted by the fit with the same knees made without it, started from
                         the whole fit
split                    when the leave-one-out error passes 4%, at the fitted supply that
                         leaves the lowest leave-one-out error; a second knee by the same rule
                         when the split still passes 4%
parts                    the top part fits K, Vt, alpha and m; each part below a knee takes K so
                         that it meets the part above at the knee, and fits Vt, alpha and m;
                         every part holds its parameters and one point more
held-out temperatures    the log of the two neighbouring fits' delays at the supply,
                         interpolated linearly in 1/T
=======================  ====================================================================

The log of the delay is interpolated rather than the parameters, because a part fitted on four to six
points takes parameters that describe its own range only (nand3_1 A rise, mos_tt, -40 C below 0.35 V:
alpha 2.4e-5 and Vt 1.41 V), and neighbouring temperatures split at different knees. On the step 6 sweep,
interpolating the parameters missed 1,617 of 19,886 held-out points at -25, 40 and 105 C, the log delay
linear in T missed 27, and linear in 1/T none (design review R7-4). Below threshold the log of the delay
goes as 1/T, which this interpolation follows exactly.

A fit fails with its reason when it has fewer than five points, a repeated supply, or a delay that is not
a positive number.

Held-out gate
~~~~~~~~~~~~~

A held-out point passes when the fit is within 5% of the measured delay or 2 ps, whichever is larger.
The held-out points of a sweep are its 25 mV midpoints between two fitted supplies at the fitted
temperatures, and every swept supply between fitted ones at the other temperatures (-25, 40 and 105 C
in the full sweep). ``cevtqa-fit`` writes the files below into ``--out`` and exits with status 3 when a
fit is missing or a held-out point misses its bound.

=================  ==========================================================================
file               content
=================  ==========================================================================
delay_fits.csv     one row per arc, edge, models section and temperature that passed: side
                   state, fitted range, knees, leave-one-out and held-out errors, and K, Vt,
                   alpha and m of up to three parts
delay_heldout.csv  every held-out point with its prediction and share of the bound
delay_fits.md      fit quality per cell, slope factors, the temperature-insensitive supply
                   from the fits beside the measured one, and every miss
=================  ==========================================================================

``make test`` fits the sweep sample at -40, 25, 55 and 125 C and holds out 40 C and the midpoints, so 40 C
lies between 25 and 55 C as in the full sweep (design review DR19). Any miss fails CI.

``make test`` also runs ``cevtqa heldout`` on the committed ``reports/delay_fits.csv``. It draws two
points for each arc, side state and models section from its own stream of a fixed seed: the temperature
anywhere from -40 to 125 C, the first supply anywhere between the fits' lowest supply and the top, and
the second within 0.3 V of the lowest, where the fits split. Each point is one transient that serves
every edge of its side state, windowed from the predicted delay and rerun by the sweep's own rules. A
point that fails to run misses. A point drawn where a fit was left out of the table is named and needs
its ``fits:delay:`` row on ``signoff/pending``.

The slope-factor fault (``tests/faults/slope_factor.patch``) holds m at 1. Its command builds
``cevtqa-fit`` alone in a fresh CMake folder of sign-off's copy and refits the sample's ``points.csv``.
It must print "delay gate missed".

Leakage fits
------------

``cevtqa leakage`` measures the leakage of every full input state, the power of every source as the
corner flow adds it, with the operating-point deck at 100 temperatures in one run per cell, models
section and supply (at most 400 operating points a session). It fits each state at 1.20 V and 0.90 V as
a piecewise-linear function of temperature with uniform segments that meet at their knots
("Temperature-dependent leakage estimation", section on piecewise-linear models). The knot values are
fitted by least squares, each residual divided by its point's bound.

=====================  ====================================================================
item                   rule
=====================  ====================================================================
fitted points          -40 to 125 C every 5 C (34 points)
held-out points        the 2.5 C midpoints and the points 1.25 C above each grid point
                       (66 points)
segment count          the smallest of 1 to 12 for which every fitted point lies within half
                       its bound; every count is tried, because the result is not monotonic
bound                  5% of the simulated leakage or 10 pW, whichever is larger
=====================  ====================================================================

The count is chosen on the fitted points alone. Choosing it on the gate's own points passed a gate that
missed elsewhere (design review DR18). A state for which no count meets half the bound is a miss, as is
a state with a held-out point past its bound. ``make test`` runs the leakage of inv_8 and nand3_1 at
mos_tt (``make leakage-sample``). ``make sweep`` runs all six cells at the three models sections and
copies ``leakage_fits.csv``, which holds the states that passed, to ``reports/``. In the make sweep of
step 7, 60 of 684 states missed, all at mos_ss. For each of them no count up to 12 holds every fitted
point within half the bound, and the best count leaves a point 0.500 to 0.684 of the bound off. The states that missed
are in ``leakage_misses.csv`` and on ``signoff/pending``. ``cevtqa leakage`` exits with status 3 when a
state misses.

k-factors
---------

``cevtqa kfactor`` takes the linear k-factor of each swept arc and edge at mos_tt and 25 C,
k = (d(1.5) / d(1.2) - 1) / 0.3 V, from the sweep's own delays and from the shipped typ_1p20V_25C and
typ_1p50V_25C tables at the reference point (the group without ``when``). Both predictions,
d(1.2) (1 + k (V - 1.2)), start from the measured delay at 1.20 V and are set against the measured delay
at every swept supply.

It then writes the typ_1p20V_25C library of ``liberty/`` with ``k_volt_cell_rise``,
``k_volt_cell_fall``, ``k_volt_rise_transition`` and ``k_volt_fall_transition`` from the shipped tables.
Each swept cell gets a ``scaling_factors`` group with the median over its swept arcs, which OpenSTA
applies ahead of the library's own factors, and the library keeps the median over every swept arc. It
adds one ``operating_conditions`` group per supply from 1.65 V down (``V0p900`` for 0.90 V), with the
nominal one as the default. ``sta/time_kfactor_path.tcl`` times the path of ``sta/kfactor_path.v``
(inv_8, nand3_1 A with B and C high, inv_8, at inv_8's reference slew and load) with
``set_operating_conditions`` at each supply from 1.65 V to 0.50 V in 50 mV steps, and the same path is
run in ngspice at each supply.

Stages
------

``cevtqa characterise`` runs the stages below in order, each reading what the ones before it left in
the run. A table maps each ``timing_type`` to the code that renders, judges and reads its transients
(``combinational``, ``three_state_enable`` and ``three_state_disable``), with the side states it
takes, the edge each state gives and whether its figures depend on the load. A group of a type that
is not in the table leaves its cell out.

=====================  ====================================================================
stage                  content
=====================  ====================================================================
cells                  ports, LEF area, shipped pins and groups; every ``function``,
                       ``three_state`` and ``when`` is parsed first, so a garbled one stops the
                       corner with the cell, the group and the column
operating points       truth table, function, leakage
arcs                   groups, covered states, senses, findings
pin charges            three-state outputs with the driver off, and inputs without a
                       combinational arc
probe and ranking      3 by 3 points per state, winners per group and edge
grid and refinement    two rounds and the final grid, then rescue rounds where needed, as
                       below
assembly               tables, the check against off-grid points, cell files, findings
summary                ``summary.txt``, ``left_out.txt``
=====================  ====================================================================

A transient in the counts of ``summary.txt``, the cap and the reports is one point, with both of its
edges. ``--most-transients N`` caps the transients that the corner simulates. A round that would pass the
cap stops the corner with the count in its message, before it runs. ``make lib`` passes ``MOST_TRANSIENTS`` (5,200:
the sample's 8-minute slot at 0.143 s of ngspice CPU a transient and 1.54 busy cores).

Refinement
----------

Refinement works on the pin's grid, with the tables of every group of the pin. Every grid cell is
checked at its middle, for every state that runs on the grid. An interval that spans more than a factor of 4 from a
positive start (the shipped inv_8 load index goes from 1 fF to 187.2 fF) is also checked at its
middle in ratio. Where bilinear interpolation misses a check point by more than half of sign-off's
arc bound (2.5% or 1 ps, whichever is larger), the four points on the cell's edges level with it are
simulated as well. An axis whose edge points miss linear interpolation gets its interval cut. A
cell whose edges interpolate within the bound but whose check point misses gets both intervals cut.

Interpolation error falls with the square of the interval, so an interval whose worst check point
misses by k times the bound is cut into ceil(sqrt(k)) pieces, at least two. A single cut goes at the
worst check point, which is already simulated. More cuts make pieces equal in ratio on wide intervals
and equal in length otherwise. Worst intervals go first. An index holds at most 12 points. Round 1
may fill half of the room that is left, rounded up, so that round 2 can still cut the worst interval
again.

After round 2, the check points of every cell of the final grid are simulated. Every simulated point
off the final grid is then compared with the written tables, all four of them, after the
slowest-state envelope. The bound is sign-off's (5% or 2 ps, whichever is larger) less 1% of the
value, which leaves room for sign-off's own runs to differ from cevtqa's (0.26% was measured against
an 8 times finer step, and sign-off's solver settings are its own). A point past it leaves the group out of the library, named with the table, the
error, the slew and the load; the cell's other groups are written. The worst point of each table is written to ``residuals.csv``.

An arc whose written tables miss this check after round 2 gets up to three rescue rounds, with up to 24
points an index. Each rescue round puts the worst missed off-grid points on the grid: a point that lies
on a grid line adds its other coordinate, which names the axis that bends, and points off both lines
follow when room is left. The final grid and its check points then run again for those arcs. Other arcs
keep the plan's limits, so the rescue costs nothing where the tables already pass. At every shipped
corner it ran for the ebufn_4 enable arc, whose rising delay passes through zero at slow control ramps and climbs
10 to 15 ps per fF below 10 fF (-65.7, -33.9, 7.7 and 42.9 ps at 1, 3.11, 6.39 and 9.67 fF and a 1.57 ns
slew), and for the disable arc's bump. ``summary.txt`` lists every index that ends at its limit as
``index_at_cap``. With two rounds and 16 points the enable arc still missed near zero delay at four of
the five corners of ``make full`` (4.94 ps in the table against 7.41 ps simulated at typ_1p50V_25C,
744.5 ps and 14.8 fF). With three rounds and 24 points every corner passes, and the enable tables end
at 16 by 14 (slow_1p08V_125C) to 24 by 24 (fast_1p65V_m40C, at the limit on both indices).

Index points closer than 1e-4 of their value to a held point are not added. Liberty prints six digits,
and two capacitors of 61.8463 and 61.8464 fF once gave fast_1p32V_m40C an index that did not rise,
which OpenSTA refuses.

Leakage
-------

Leakage of each full input state is the power delivered by every source at the operating point: the
supply and every input. At the state A=1, B=0, C=1 of sg13g2_nand3_1 the inputs deliver about 40% of
the total (``SecondSimulation.Nand3LeakageAgainstSupplyCurrent``). The ``when`` of each group names
the inputs only, and ``cell_leakage_power`` is the mean of the states.

Reference
---------

Output files and exit status
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``cevtqa characterise`` writes into ``LIBROOT/CORNER``, where LIBROOT is ``--lib-root`` (``build/lib``
by default). You get ``header.lib``, one ``cells/CELL.lib`` for each written cell, ``summary.txt``,
``residuals.csv``, ``arc_findings.csv``, ``left_out.txt`` when anything was left out, and ``complete``
last.

The exit status tells you how the corner ended. It is 0 when everything was written and 3 when cells
or groups were left out and the rest was written. It is 1 when the corner stopped or the machine
failed a session, and then there is no ``complete``. A usage error exits with 2.

Timing types
~~~~~~~~~~~~

A shipped group without a ``timing_type`` counts as ``combinational``. A group of a type that has no
code yet leaves its cell out, and ``left_out.txt`` names the type. ``timing_type`` is written for every
group.

Arcs and their indices
~~~~~~~~~~~~~~~~~~~~~~

An arc is one cell, related pin, output and ``timing_type``. All tables of one shipped group, and all
groups of one arc, must have the same ``index_1`` and the same capacitor grid (``index_2`` less a
three-state output's own capacitance for the table's edge, to a share of 1e-4, because the shipped
indices carry six digits). If they differ, or a capacitor is not positive, the cell is left out with
the reason. The corner stops when a shipped index has fewer than two points, because refinement needs
at least two.

Sometimes a sensitizing pin has no shipped group at all. The unconditional group that simulation adds
for it then runs on the template and indices of another arc of the same cell. If the cell has no other
arc, you get only the ``missing arc`` finding.

Operating points
~~~~~~~~~~~~~~~~

A failed operating-point session stops the corner, and so does a missing field in one. Leakage is in
watts, one value per full input state, and comes from the open copy only. An output at or below 10% of
vdd reads as low and one at or above 90% as high, unless its held current makes it floating. Anything
between reads as unknown.

cevtqa handles cells with at most six inputs.

Side states and written expressions
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Inputs take the cell's port order, and bit k of a truth-table row is input k. A side state is stored
as an input vector with the related pin's bit cleared. The sensitizing states of a pin are sorted by
increasing vector, so the state probed from the seed window is the one with the lowest vector.

The ``function`` is written in Liberty syntax with spaces, for example ``!A | !B | !C``, ``!A`` or
``(A & B) | C``. Products are sorted by their text, and each is bracketed when there is more than one
product. A constant output is written as ``0`` or ``1``. Of the covers with the fewest products, the
one with the fewest literals wins, and a tie between them goes to the first in text order. If any
row's output is not a driven level, no function is written and the cell is left out.

A full input state, as in a leakage ``when``, is written without spaces in truth-table order, for
example ``!A&B&C``. A side state is written the same way but names only the side pins (``B&!C``). For
a one-input cell it is empty.

``timing_sense`` is ``positive_unate``, ``negative_unate`` or ``non_unate``. A pin with no sensitizing
state has no sense, and you get a ``related_pin`` finding for it.

Ranking rules
~~~~~~~~~~~~~

At a probe point, a state stands for the slowest when its delay is at least the slowest delay less
0.5% of that delay. For each output edge, the states are chosen greedily. cevtqa first takes the state
that stands at the most probe points still open, with ties going to the earlier state. It repeats
until every probe point is served. With no band and no ties, that is every state that is slowest at
some probe point.

The capacitance state is the ranked state, across all of the arc's groups, with the largest
rising-output delay anywhere on the probe. A tie goes to the earlier state.

Figures of a point
~~~~~~~~~~~~~~~~~~

Edge 1 is the output edge that follows the rising input, and edge 2 follows the falling input. So edge
1 is a rising output edge when the output starts low. Delays and slews are in seconds, and the slews
are already divided by the derate.

Charges are in coulombs delivered by the related pin's source. The charge on the rising input is
positive, and on the falling input it is negative. The rise capacitance is charge 1 divided by vdd,
the fall capacitance is minus charge 2 divided by vdd, and ``capacitance`` is their mean. If either
one is not positive, the cell is left out.

A state's time-scale estimate keeps the larger of each point's two delays. It also keeps the slower
and the faster output edge, as times between the slew thresholds before the derate.

Fields printed by a point
~~~~~~~~~~~~~~~~~~~~~~~~~

Each point line of an arc session carries the fields below, and the judge reads them by name.

=====================  ====================================================================
field                  content
=====================  ====================================================================
``lv1``, ``lv2``       output level at the rising input's edge start and at the end of that
                       transient
``lv4``, ``lv3``       the same for the falling input's transient
``d1``, ``s1``         delay and output slew of edge 1, the slew before the derate
``d2``, ``s2``         the same for edge 2
``q1``, ``q2``         charge through the related pin's source from the edge start to the
                       end of each transient, with ngspice's sign (current into the positive
                       node)
``rin``, ``rin2``      the input's time between the slew thresholds, rising and falling edge
``cl``                 the load capacitor's value, read back from the instance
``tend1``, ``tend``    last time point of each transient
``side_NODE``          level of each side pin
=====================  ====================================================================

The judge gives each run one of the outcomes below. The outcome table under Arc transients says what
happens next.

- **Ok**: the point's fields passed every check.
- **Unsettled**: an output level lies more than 2% of vdd from its rail.
- **NoCrossing**: a measure found no crossing, a level is missing or an output slew is not
  positive.
- **Aborted**: a transient stopped short of its stop time.
- **Stimulus**: an input slew, side level or load ran off the plan. Slews and the load may be off
  by 0.5% of their planned values, and side levels by 0.5% of vdd.

Time windows
~~~~~~~~~~~~

Both transients of a point start their input edge at the window's ``start``. The rising input's
transient stops at ``second``, which is ``start`` plus the rising ramp plus the settle time. The
falling input's transient stops at ``stop``, which is ``start`` plus the falling ramp plus the settle
time.

The window is computed from the 0 to 100% ramps and from estimates of the delay and the slower and
faster output edge. The edges are taken as times between the slew thresholds, before the derate.
Doubling a window doubles the settle time and keeps the step.

In each round, the points of one related pin are cut into sessions of nearly equal size. No session
holds more than ``--points-per-session`` points, or the smaller limit that a dead session gave its
points.

Refinement limits
~~~~~~~~~~~~~~~~~

Each round adds at most its room of points to each index, and no index grows past 12 points (24 in
rescue rounds). The last round may use all of the room that is left. A missed check point whose intervals gain no point is
named on the console with its interpolated and simulated values.

Residuals
~~~~~~~~~

A table is checked only at off-grid points where every ranked state of its group ran. The error there
is relative to the simulated value. The worst point of a table is the one with the largest relative
error among the points past the bound, or among all points when none is past it. A table with no simulated
point off its grid cannot be checked, and its group is left out.

``residuals.csv`` has one line for each table of every group that reaches this check, with the columns
``cell``, ``related_pin``, ``when``, ``pin``, ``table``, ``off_grid_points``, ``slew_s``, ``load_f``,
``table_s``, ``simulated_s``, ``error_pct`` and ``bound``. ``bound`` is ``within`` or ``exceeds``.

A group value at a point is taken from the group's ranked states. If one of them has not run at the
point, or failed there, the group gets no value at that point and is left out with that reason.
