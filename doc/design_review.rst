Design review
=============

This table carries the findings of the reviews of the cevtqa design, with the test or run that covers
each one. A finding whose part is built later names the step that covers it.

Review of the plan
------------------

=====  ===========================================================  ========  ===============================================  ===========================================================
id     failing case                                                 severity  fix                                              covered by
=====  ===========================================================  ========  ===============================================  ===========================================================
DR1    xnor2_1 A to Y without ``when``: B=0 is slowest for the      high      rank the states per output edge on the probe     unit ``LogicWinners.*`` (both orders, just past the 0.5%
       rising output and B=1 for the falling one, so one transient            and run every winner on the grid                 band), ``Flow.Xnor2WinnersFollowTheirFigures`` (slowest
       from one state misses the other edge by 14 to 24%                                                                       rise and fall from different states of B, swapped both
                                                                                                                               ways) and ``Flow.FourStateWhenWinnersFollowTheirFigures``;
                                                                                                                               integration
                                                                                                                               ``WrittenLibrary.UnconditionalIsTheSlowestState``; sign-off
                                                                                                                               arcs on xnor2_1 in CI
DR2    ebufn_4 rise tables index load from 9.84 fF and fall tables  high      key transients by slew, load and state, each     each transient runs at the capacitor of its edge, the index
       from 15.5 fF, so one load for both edges puts                          edge at its own table's load                     less Z's own capacitance for that edge; the kit's two
       fall_transition 30% off                                                                                                 indices give one capacitor grid, so one transient serves
                                                                                                                               both edges, and each edge is written at its own index (unit
                                                                                                                               ``Flow.ThreeStateTablesTakeTheSlowestDataLevel``); a group
                                                                                                                               whose edges give different capacitor grids is a listed miss
                                                                                                                               (``Flow.EdgesWithTheirOwnCapacitorsAreListed``, todo:per-
                                                                                                                               edge-capacitor-grids); sign-off arcs on ebufn_4 with
                                                                                                                               ``ThreeStateConvention.SignoffItemsAtTheConsistentLoad``
                                                                                                                               standing in
DR3    inv_8 A and xnor2_1 A, B have no side state that keeps the   high      measure with the output switching under the      integration ``SecondSimulation.Inv8PinCapacitanceAgainstGateArea``;
       output still, so they got no pin capacitance                           slowest sensitizing state into the smallest       sign-off ``liberty`` and ``arcs`` capacitance items
                                                                              load
DR4    30-stage nand3_1 chain fitted at the sweep point is 10       high      sweep chain arcs at the chain's own operating    step 8 (chains)
       times slow, and leakage over all states is half of the                 point, leakage over the occupied states
       occupied ones
DR5    ebufn_4 disable with 10 kOhm to the opposite rail is         high      hold Z at vdd/2 with an ideal source and time    built: Z held at vdd/2, the last fall of the current's
       dominated by the RC term and fails below 0.5 V                         the driving stack's current                      share through 10%, settle against the disabled operating
                                                                                                                               point; integration
                                                                                                                               ``DisableDelayAgainstTheSwitchingGate.LastSlew`` at every
                                                                                                                               shipped corner, against the later of the switching gate and
                                                                                                                               the stack's inner node; at 0.3 V
                                                                                                                               ``DisableDefinition.AtPointThreeVolts`` is a listed miss
                                                                                                                               (todo:disable-definition-0p3v)
DR6    nand3_1 at -40 C, 0.25 V: the seeded window is six times     high      print the output before each edge and at the     unit ``JudgePoint.UnsettledBeforeTheSecondEdgeFails`` and
       short, the output is at 16% of vdd at the next edge, and               stop, fail a point more than 2% of vdd off,      ``Settle.BothSidesOfTheLimit`` (1.9% and 2.1%); the sweep
       the rising delay reads 30% short                                       double the stop time at most four times          point at 0.25 V and -40 C is step 5
DR7    ebufn_4 with TE_B at 1 floats at vdd/2, so every vector      medium    judge the floor against the truth table, with    the truth table marks floating vectors by their current
       within 10% of a rail gives it no floor                                 three-state vectors near vdd/2                   with Z held at vdd/2 (unit ``LogicFloat.*``, integration
                                                                                                                               ``FloatingRule.ResistorInPlaceOfTheDisabledDriver``); the
                                                                                                                               floor itself is step 5 (todo:functional-floor)
DR8    the mV fault stops the corner and the clean build's library  medium    declare the fault against the header test and    integration ``StoppedCorner.LeavesNoLibrary``; the
       stays, so nothing fails                                                remove build/lib/CORNER before writing           millivolt [[fault]] entry, caught in every CI sign-off run
DR9    refinement left out of the transient count, 0.05 s against   high      budget refinement at 0.08 s, rebuild three       stage times in the closing note of each step
       0.08 s measured                                                        corners in CI
DR10   the temperature-sign fault remade every corner and the       high      fresh CMake configure in the copy, remake only   the temperature_sign [[fault]] entry: a fresh CMake build
       copied CMake tree wrote into the real build                            fast_1p32V_m40C                                  in build/fault_temperature inside the copy remakes
                                                                                                                               sg13g2_inv_8 at fast_1p32V_m40C and splices it into the
                                                                                                                               committed library; sign-off must fail its leakage item A,
                                                                                                                               and its time is in the closing note
DR11   sweep size counted twice and sized from a fixed-window       medium    measure one 0.25 V point with the time-scale     step 5 (sweep issue's own measured points)
       point                                                                  step and size the sweep from it
DR12   nand3_1 at 125 C misses held-out supplies by 7%, and the     high      end the fit at the swing floor, split on the     step 5 (held-out gate at 125 C in CI)
       residual never triggers a split                                        leave-one-out error above 4%
=====  ===========================================================  ========  ===============================================  ===========================================================

Review of the plan changes after step 1
---------------------------------------

These findings were made on the plan before step 2 and are fixed in the architecture. The steps that
build their parts name the tests.

=====  ===========================================================  ========  ===============================================  ===========================================================
id     failing case                                                 severity  fix                                              covered by
=====  ===========================================================  ========  ===============================================  ===========================================================
DR13   OpenSTA counts Z's own capacitance in the load of ebufn_4's  high      tables indexed by total net capacitance, the     integration ``ThreeStateLoad.OpenStaAgainstNgspice`` (into
       arcs, while sign-off simulates the index as the external               transient's capacitor the index less Z's         inv_1 and into a second ebufn_4, within 10%, the other
       capacitor; the kit double counts                                       capacitance; tool: rows for sign-off's items     convention printed);
                                                                                                                               ``ThreeStateConvention.SignoffItemsAtTheConsistentLoad``
                                                                                                                               after sign-off; the ``load convention`` finding in
                                                                                                                               ``reports/arc_findings_typ_1p20V_25C.csv``
DR14   a three_state_disable group without transition tables makes  high      write both transitions from a stated figure of   built: the current's 80 to 20% fall time (doc/method.rst,
       OpenSTA warn and sign-off fail                                         the same run                                     Enable and disable), compared at the last slew with the
                                                                                                                               same figure in the test's own decks
                                                                                                                               (``DisableDelayAgainstTheSwitchingGate.LastSlew`` at every
                                                                                                                               shipped corner, within 5%, swapped data levels outside);
                                                                                                                               sign-off liberty on ebufn_4 (OpenSTA reads it without a
                                                                                                                               warning)
DR15   the disable delay's second measure could pass swapped data   high      a separate deck per data level, timed by the     integration
       levels, and the definition fails at 0.3 V                              gate that switches each stack                    ``DisableDelayAgainstTheSwitchingGate.LastSlew`` at every
                                                                                                                               shipped corner (each swapped table and a factor of 2 fall
                                                                                                                               outside, but at fast_1p32V_m40C swapped cell_rise fits at
                                                                                                                               0.762, a listed miss on todo:disable-swap-one-side);
                                                                                                                               ``DisableDefinition.AtPointThreeVolts`` (listed miss at 0.3
                                                                                                                               V)
DR16   CI sized at the wrong busy-core figure would take about 63   high      rebuild the whole corner only while it fits 20   CI rebuilds inv_8, nand3_1 and xnor2_1 and judges a221oi_1
       minutes                                                                minutes on 2 cores, else a fixed sample; a       and mux4_1 from their committed cell files (``make
                                                                              transient cap that fails CI                      committed``). ``make lib`` passes ``--most-transients
                                                                                                                               4000``, and ``cli.transient_cap`` shows a round of 9
                                                                                                                               transients stopping a cap of 8 with its message. Stage
                                                                                                                               times are in each closing note
DR17   a221oi_1 C1's slowest state (A1 !A2 B1 !B2) has no when      medium    the unconditional group is the slowest of all    integration
       group, and the shipped unconditional group equals one when             sensitizing states, and states without a when    ``WrittenLibrary.UnconditionalIsTheSlowestState`` simulates
       group, 42% below it at 18.6 ps and 1 fF                                group run the grid where they win; the kit's     C1's four states without a when group at every entry of the
                                                                              shortfall is a finding                           written table; the finding stands in
                                                                                                                               ``reports/arc_findings_typ_1p20V_25C.csv`` (C1 cell_rise
                                                                                                                               42% slower than when (!A1 * !A2 * B1 * !B2))
=====  ===========================================================  ========  ===============================================  ===========================================================

Cases from the second review of the plan
-----------------------------------------

=====  ===========================================================  ========  ===============================================  ===========================================================
id     case                                                         severity  rule                                             state
=====  ===========================================================  ========  ===============================================  ===========================================================
P1     a 1 MOhm probe to vdd/2 swamps the cell at low supply.       high      judge driven vectors without the probe; call Z   built in step 3: a second copy of the cell with its output
       Simulated: sg13g2_nand3_1 at 0.25 V and 25 C holds its                 floating when its current with Z held at vdd/2   held at vdd/2, floating below 1% of the weakest enabled
       output at 0.250 V (A=0) and 0.0016 V (A=1) alone, and at               is below a stated share of the enabled driver's  driver (unit ``LogicFloat.JustPastTheLimitOnBothSides`` and
       0.135 V and 0.124 V with the probe                                     current                                          ``LogicFloat.WeakestDriverEitherOrder``, integration
                                                                                                                               ``FloatingRule.ResistorInPlaceOfTheDisabledDriver`` with 50
                                                                                                                               kOhm driven and 1 MOhm floating); the floor is step 5
                                                                                                                               (todo:functional-floor)
P2     the energy model counts leakage over the chain delay twice   high      subtract leakage power times the window from     not built yet (step 8); rule in todo:chains-energy
                                                                              the supply charge; bound total energy
P3     xnor2_1 chain: OpenSTA and the transient time different      high      a ``when`` group per side state of B; time the   not built yet (steps 2 and 8); rule in the xnor2_1 pending
       side states, so the 10% timed-path gate fails                          chain with case analysis on its side pins and    row and todo:timed-paths
                                                                              the transient in the same state
P4     fit parameters cannot be interpolated in temperature once    high      fit all temperatures of an arc together with     not built yet (step 5); rule in todo:delay-fits
       one neighbour's fit is split at a knee                                 one split, parameters piecewise linear in T,
                                                                              alpha fixed in the lower part
P5     the CI budget sums to 47 minutes against 45                  medium    fewer targets per fault, rows for chains, timed  still open (todo:ci-budget); step 1 measures 0.23 s a
                                                                              paths and mapping, a margin                      transient against the 0.08 s of the budget (R1)
P6     one planned session per cell and corner cannot hold points   medium    plan in rounds, each keyed and cached on its     built: a corner runs in rounds (operating points, probe,
       that depend on its own results                                         own                                              grid, refinement and rescue rounds), each reading only
                                                                                                                               earlier rounds, and every session is a row of the result
                                                                                                                               cache keyed by its deck, the kit files it reaches and the
                                                                                                                               ngspice version, so a stopped corner resumes at the first
                                                                                                                               session without a row (integration
                                                                                                                               ``CacheRuns.KilledRunResumesThenAnotherCornerSharesNoRow``,
                                                                                                                               ``CacheRuns.ChangedModelByteInvalidatesTheSessionsThatReadI
                                                                                                                               t``; unit ``ResultCache.*``, ``ReachedFiles.*``). The
                                                                                                                               session export is not built (todo:session-export)
=====  ===========================================================  ========  ===============================================  ===========================================================

First review of the step 1 changes
----------------------------------

The changes are the step rule, refinement by axis, sessions cut by count, rounds and the deck details
described in the method document. One reviewer, given only the issue, the architecture and the change,
worked cases through them on paper.

=====  ===========================================================  ========  ===============================================  ===========================================================
id     failing case                                                 severity  fix                                              covered by
=====  ===========================================================  ========  ===============================================  ===========================================================
R1     the step rule and refinement cost 6.8 times the plan per     high      step from output and internal edges with the     in part: the step now follows the output edges only, the
       timing group; at six cells and four CI corners CI would                input ramp resolved by PWL vertices; fewer       ramp's PWL corners being breakpoints, and the estimates keep
       take about 145 minutes                                                 reruns; a count limit per group                  the faster edge, which cut reruns from 439 to 21. Measured
                                                                                                                               for this step: 1380 transients and 225 s of ngspice CPU for
                                                                                                                               4 groups (0.16 s a transient). Still open against the plan's
                                                                                                                               0.08 s (todo:transient-cost)
R2     misses that refinement knows of, or never looks at, reach    high      judge all four tables after the envelope; check  fixed: a verification round simulates the middle of every
       the library, and sign-off's one between point rarely hits              the middles of the last round's cells; leave     final grid cell, and every off-grid point is checked
       them                                                                   out what misses                                  against the written tables (unit ``Residual.*``; run report
                                                                                                                               residuals.csv). It found inv_8 cell_rise 9.6% off before the
                                                                                                                               cut rule below
R3     an aborted transient or a parameter that did not take        high      print the last time point and the stimulus as    fixed: unit ``JudgePoint.ShortRunIsAborted`` and
       prints plausible numbers                                               run, fail such a point at once                   ``JudgePoint.StimulusOffThePlanFails``. The loop destroys every
                                                                                                                               plot after its point, so no point reads the one before
R4     the step rule sees only the input ramp and the output slew,  medium    include internal nodes; fail a point still       a point still coarse after two corrections fails
       not internal edges of multi-stage cells                                coarse after its reruns                          (``NextAction.RerunsAndLimits``). On the cells with
                                                                                                                               internal nodes a step sized from a slow output alone put
                                                                                                                               mux4_1 S1 delays 0.54% off at a 71 ps ramp, so the step is
                                                                                                                               also at most a fifth of the input ramp
                                                                                                                               (``Window.StepFollowsTheShorterRampWhereTheOutputIsSlow``).
                                                                                                                               Against an 8 times finer step, ``tests/bench/fine_step.sh``
                                                                                                                               found at most 0.38% over every table of xnor2_1's six
                                                                                                                               groups and 0.35% over every table of mux4_1's fourteen;
                                                                                                                               ``tests/bench/fine_step_points.sh`` found 0.29% on the last
                                                                                                                               sessions of the committed run (mux4_1 S0 and S1, 1,344
                                                                                                                               delays and slews)
R5     probe windows have no seed, and the settle rule says rail    medium    seed from C V / I; judge settling against the    seeds at the shipped corners cover the probe (1 ns delay and
       where disable arcs and sweeps need the settled level                   final vector's operating point; one count of     0.5 ns slew give a 4 ns settle time). The settled level of
                                                                              reruns                                           disable arcs is step 3, seeds at low supply step 5. A point
                                                                                                                               runs at most 8 times (``NextAction.RerunsAndLimits``)
R6     sessions cut by count and run in rounds contradict the       medium    amend the architecture; split evenly; pass the   amended here and in the method document. Sessions are split
       architecture's session, cache key and batch export                     true point count                                 evenly; the loop runs the true count over padded vectors
                                                                                                                               (``Deck.OneValueVectorHasTwoElements``,
                                                                                                                               ``Session.LoopedPointsMatchSinglePointSessions``). Cache and
                                                                                                                               export per round are todo rows
R7     a session that dies half way loses all its points            medium    rerun in halves down to one point; write files   fixed in the flow: halves down to one point, a point that
                                                                              whole; merge only a finished corner              kills its own session twice fails; files are written whole
                                                                                                                               and make merges only a corner with its ``complete`` file
                                                                                                                               (``DeadSession.PointThatKillsItsSessionFailsAlone``)
R8     leakage and pin capacitance checks could pass while wrong    medium    check the input sources' share; state the        already handled: the inputs deliver 39% of A&!B&C leakage and
                                                                              capacitance hand figure in parts                 the test checks supply and inputs apart
                                                                                                                               (``SecondSimulation.Nand3LeakageAgainstSupplyCurrent``); the
                                                                                                                               capacitance bound (0.6 to 1.0 of the gate-area figure) fails
                                                                                                                               a factor of 2 and a half swing. Per-edge states for
                                                                                                                               capacitance come with multi-state pins in step 2
=====  ===========================================================  ========  ===============================================  ===========================================================

Second review of the step 1 changes
-----------------------------------

The follow-up changes (the check of every written table, cuts sized by the miss, per-point checks of
the run, rerun rules, estimates from the grid, whole-file writes) went to a second reviewer, given only
the issue, the architecture and both change descriptions.

=====  ===========================================================  ========  ===============================================  ===========================================================
id     failing case                                                 severity  fix                                              covered by
=====  ===========================================================  ========  ===============================================  ===========================================================
S1     a curve that bends near one end of a wide interval misses    high      also check the middle in ratio of wide           fixed: wide intervals (over 4 times) are checked at both
       2.4% at the middle and 4.9% at the middle in ratio; the                intervals; check against sign-off's bound less   middles, in refinement and in the final check; the bound is
       check also has no margin for the spread between cevtqa's               the measured spread                              5% or 2 ps less 1% (unit ``Refine.MergedAndCheckPoints``,
       and sign-off's runs                                                                                                     ``Residual.BoundIsSignoffsLessTheSpread``). Quarter points
                                                                                                                               are not simulated
S2     a left-out cell exits 0 and can stand on the pending list    high      exit non-zero; never list a cell that this       cevtqa exits 3 when it leaves a cell out and make prints
       under the key of a cell not built yet                                  step builds; fix the cause                       left_out.txt before sign-off. A cell of this step that is
                                                                                                                               left out fails sign-off, because no pending row names it;
                                                                                                                               the pending check does not tell the two kinds of row apart
S3     two side states whose winner flips inside a cell: the        high      simulate every state at every check point;       check points run every grid state of the pin. Step 2
       transition jumps at the flip, 22% off at the middle                    choose between an envelope of transitions and a  measured the flip on xnor2_1 A to Y (50 to 84 ps at 7.7 fF,
                                                                              point pair around the flip                       off-grid misses of 61 to 88%) and chose the envelope: each
                                                                                                                               transition table is the largest transition of the ranked
                                                                                                                               states (``Flow.TransitionIsTheLargestOfTheRankedStates``).
                                                                                                                               Sign-off's arcs check accepts any transition between the
                                                                                                                               smallest and the largest of the states
S4     a session that dies for a reason outside its points is       high      mark model loading in the log; stop the run on   fixed: every deck prints ``cevtqa ready`` after loading; a
       halved down to single points, 5,100 ngspice starts, and                a death before it or by a signal                 session without it, or killed by a signal, stops the whole
       every point is failed                                                                                                   run with an error and writes no library
                                                                                                                               (``DeadSession.BeforeLoadingIsTheMachine``,
                                                                                                                               ``DeadSession.KilledBySignalIsTheMachine``)
S5     ratio cuts put the point in the wrong place for a parabola   medium    cut at the tangent crossing, or at the worst     fixed in part: one cut goes at the worst simulated check
       on 1 to 23.4 fF, and equal cuts miss a knee                            sample                                           point, more cuts make equal pieces (unit
                                                                                                                               ``Refine.WideIntervalCutAtItsWorstCheckPoint``)
S6     six printed digits fail a good stop time; the falling        medium    compare the stop time loosely; check both        the stop time is compared within 1e-4 (unit
       edge, side pins, vdd and temperature are not checked                   edges, side levels, vdd and temperature          ``JudgePoint.ShortRunIsAborted``); both input slews and every
                                                                                                                               side level are checked (``JudgePoint.StimulusOffThePlanFails``).
                                                                                                                               vdd and temperature are not read back; the temperature test
                                                                                                                               covers the loop order
S7     make merges a stale or partial corner                        medium    merge only a finished corner, read the cell      already handled: ``lib`` always runs cevtqa, which removes
                                                                              list at recipe time                              the corner first; the merge lists cells at recipe time and
                                                                                                                               needs ``complete``
S8     an aborted point fails at once, and the rerun order is       low       rerun an abort once with half the step; keep     fixed: ``NextAction.RerunsAndLimits``. The window never
       open                                                                   the window and step across reruns                shrinks and the step never grows
=====  ===========================================================  ========  ===============================================  ===========================================================

Review of the step 2 changes
----------------------------

The changes are transients shared by every group of a pin, ranking per group and per edge, the settle
time from the end of each ramp, the probe seeded per pin, the table of timing-group kinds and the
transition rule of groups that cover several states. One reviewer, given only the issue, the
architecture and the change, worked cases through them with its own ngspice decks. The figures in the
first two columns were measured in those decks.

=====  ===========================================================  ========  ===============================================  ===========================================================
id     failing case                                                 severity  fix                                              covered by
=====  ===========================================================  ========  ===============================================  ===========================================================
C1     the second edge of a two-edge transient starts from charge   high      start every edge from the operating point of     fixed: each input edge runs in its own transient, in the
       left by the first: mux4_1 S0 (!A0 A1 !A2 !A3 !S1) at 18.6              its pre-edge vector                              same session (``decks/arc.sp.in``); the judge checks the
       ps and 1 fF reads X fall 135.4 ps against 140.5 ps from the                                                             level before the falling edge and both stop times (unit
       operating point (3.7%), and the 2% output check cannot see                                                              ``JudgePoint.FallingInputStartsFromItsOperatingPoint``,
       it                                                                                                                      ``JudgePoint.ShortRunIsAborted``).
                                                                                                                               ``SecondSimulation.Mux4S0UnderOneWhenState`` runs each edge
                                                                                                                               from its own operating point in a deck of its own and meets
                                                                                                                               the written tables within 0.5%
C2     a window sized from a low estimate passes the 2% check and   high      remove the history (C1), or tighten the check    fixed with C1: no edge follows another in one transient, so
       biases the second edge by 0.9 to 2.4%                                                                                   the settle time only decides whether the point is judged
                                                                                                                               settled
C3     leaving out an unconditional group that misses removes arcs  high      always write every group that has a sensitizing  the envelope transition (C4) leaves no group out in this
       that no when group replaces (mux4_1 A0 to A3, a221oi_1 C1's            state                                            step's run. A group that still missed would stay out and be
       four states)                                                                                                            listed by name with its error, as the project's rules ask
C4     the transition rule: taking the transition from the slowest  high      the largest transition, continuous and           adopted; sign-off's arcs items give the range of the
       state jumps where delays cross (xnor2_1 A rise, 22 to 72 ps            consistent with OpenSTA's own slew merge, with   states' transitions and accept the table within it (xnor2_1
       against 222 to 537 ps); the largest transition differs from            a sign-off that judges it so                     B to Y rise at 42.4 ps and 8.2 fF: table 99.9 ps, ngspice
       the slowest state's by up to 264%                                                                                       48.5 to 100.1 ps).
                                                                                                                               ``Flow.TransitionIsTheLargestOfTheRankedStates``
C5     near ties inflate the grid set: mux4_1 A0's eight states     medium    rank with a tie band                             fixed: states within 0.5% of the slowest at a probe point
       lie within 0.05% and five ran the grid                                                                                  stand for it
                                                                                                                               (``LogicWinners.ToleranceOnBothSidesOfTheLimit``); mux4_1
                                                                                                                               A0 to A3 run one state each. The pin capacitance state is
                                                                                                                               taken among the ranked states
C6     the transient cost comes from the step, and the 1,200 s      high      coarser step checked against the fine-step       the step is 1/20 of the faster output edge (was 1/40):
       target was given up without trying the step rule                       bench                                            xnor2_1's last sessions moved 0.14% against an 8 times
                                                                                                                               finer step for 40% less ngspice time
                                                                                                                               (``tests/bench/fine_step_points.sh``). The target is still
                                                                                                                               missed and stands in ``todo:transient-cost``
C7     a cap on the transient count does not bound time, because a  medium    cap steps, or CPU weighted per cell              open: the cap counts transients, as the issue asks.
       transient costs 3.4 times more on one cell than on another                                                              Sessions are cut per pin, so the sample keeps both CI cores
                                                                                                                               busy. The stage's wall time is in the closing note
C8     refinement cuts for an unconditional table with a jump       medium    take refinement demand only from tables a grid   fixed with C4: the envelope transition has no jump
       never converge and use the index room of the when groups               can follow
C9     the pin's shared grid and the point key break for ebufn_4,   medium    one grid per index set and edge; kind in the     the arc key holds the kind (enable and disable are separate
       whose rise and fall load indices differ, and whose enable              key                                              arcs). Groups of one pin with different indices stop the
       and disable transients share pin, state, slew and load                                                                  corner with an error that names the group. Per-edge indices
                                                                                                                               are step 3
C10    a retry after a doubled window changes the second edge's     medium    keep the step, count the retry                   fixed with C1; the step never grows across reruns and every
       history and step                                                                                                        rerun counts as a transient
C11    a state seeded from another state's probe can run with too   medium    seed the stop time only, check the step after    a point whose step is more than 1.25 times what its own
       coarse a step, and probe points are table entries                      the run                                          edges ask for runs again with that step
                                                                                                                               (``NextAction.RerunsAndLimits``), so no coarse point
                                                                                                                               reaches a table. When the first state's probe fails, the
                                                                                                                               cell is left out
C12    a when that covers no sensitizing state, one that covers     low       drop and list, build from the sensitizing        a group with no sensitizing state, or one whose when names
       only some, and one that names its own related pin                      states, refuse                                   its related pin, is a ``when`` finding and is not written
                                                                                                                               (``Flow.WhenThatDoesNotSensitizeIsAFinding``); a pin left
                                                                                                                               without any group gets an unconditional one and a ``missing
                                                                                                                               arc`` finding
                                                                                                                               (``Flow.PinWithoutAConfirmedGroupGetsAnUnconditionalOne``);
                                                                                                                               a partly covering when is built from its sensitizing states
C13    a state that loses on the probe but wins between grid        low       simulate the non-grid states at cells where the  open in the flow.
       points is never seen by the own checks                                 winner changes                                   ``WrittenLibrary.UnconditionalIsTheSlowestState`` simulates
                                                                                                                               every state of a221oi_1 C1 without a when group at every
                                                                                                                               entry and found the written delay at least 0.9977 of the
                                                                                                                               slowest
=====  ===========================================================  ========  ===============================================  ===========================================================

Review of the step 3 changes
----------------------------

One reviewer was given only the issue, the plan and the change for ebufn_4, and a second reviewer only
the issue, the plan and the change of the refinement limits (R3-11 to R3-16).

=====  ===========================================================  ========  ===============================================  ===========================================================
id     failing case                                                 severity  fix                                              covered by
=====  ===========================================================  ========  ===============================================  ===========================================================
R3-1   the pending-list test accepted any arcs row starting         high      accept tool: rows for single items only, prove   unit ``Pending.ToolRowOfOneArcsItemIsNoGate`` (a whole
       ``tool:``, and a stand-in run by the product's own deck                each in a deck the table run did not make        check, a wildcard or a reference row stays a gate row);
       could not fail                                                                                                          ``ThreeStateConvention.SignoffItemsAtTheConsistentLoad``
                                                                                                                               re-simulates every ebufn_4 item in its own deck and fails
                                                                                                                               on a tool: row it does not re-simulate, and prints its own
                                                                                                                               figure with the index as the capacitor beside sign-off's.
                                                                                                                               Not done: asserting equality with sign-off's figure, which
                                                                                                                               would test sign-off's own check
R3-2   the change had no OpenSTA measurement; a second ebufn_4      high      add the OpenSTA test, run the second cell at     ``ThreeStateLoad.OpenStaAgainstNgspice`` (into inv_1 and
       adds its written maximum Z capacitance (10.71 fF) where its            both A levels                                    into a second ebufn_4's A, +1.0 to +1.2%) and
       A low presents 8.37 fF                                                                                                  ``ThreeStateLoad.BusWithADisabledDriver`` (a second,
                                                                                                                               disabled ebufn_4 on the net with its A low and high, +0.1
                                                                                                                               to +8.6% against ngspice, within 10%)
R3-3   edges with different capacitor grids stop the cell, which    medium    run each edge in its own transient when the      listed miss ``Flow.EdgesWithTheirOwnCapacitorsAreListed``
       drops the general case of issue item 2                                 grids differ                                     (todo:per-edge-capacitor-grids); no shipped corner has such
                                                                                                                               a group
R3-4   the disable band of 25% fails on correct data at             medium    add the internal node to the reference or set    built: the stack's inner node (net22, net24) joins the
       slow_1p08V_125C (A high 60.8 against 30.9 ps), because                 the band per corner by measurement               reference, which is the later of the gate and the inner
       net24's charge leaves through XP3 after XP2 is off                                                                      node, and the band stays at 25%; at slow_1p08V_125C A high
                                                                                                                               reads 60.8 against 56.1 ps (1.083);
                                                                                                                               ``DisableDelayAgainstTheSwitchingGate.LastSlew`` at every
                                                                                                                               shipped corner, where a corner that misses must be named on
                                                                                                                               todo:disable-second-simulation-corners
R3-5   the floor still used the 1 MOhm rule for three-state         medium    restate the floor with the relative rule         todo:functional-floor restated; step 5
       vectors, which judges 0.2 V and 125 C differently
R3-6   against the strongest driver, 4.4 nA at 0.3 V and 125 C      medium    compare against the weakest enabled driver;      built: unit ``LogicFloat.WeakestDriverEitherOrder`` and
       reads floating (0.51%) though it is 1.36% of the weaker                leakage from the open copy only                  ``LogicFloat.BetweenTheBoundsReadsItsOpenLevel``; the held
       driver                                                                                                                  copy has its own supply and input sources
R3-7   the comparison interpolates the kit at cevtqa's indices, so  medium    compare at equal total net capacitance and       the ``load convention`` finding
       the convention leaks into ebufn_4's histograms; the double             write the finding                                (``Flow.ThreeStateMatchesExpectedFiles``); the report
       count had no finding                                                                                                    compares three-state outputs itself, as the table error and
                                                                                                                               the view from STA (DR21), with sign-off's index-against-index
                                                                                                                               figure beside them; unit
                                                                                                                               ``CompareThreeState.EbufnEntryAgainstAHandCalculation``
R3-8   only the enable sense was stated, and a disable group with   low       take each sense from its own control edge        unit ``Flow.ThreeStateTablesTakeTheSlowestDataLevel``
       the enable rule breaks OpenSTA's arc                                                                                    (negative_unate enable, positive_unate disable) and
                                                                                                                               ``LogicControl.*``
R3-9   the planning deck's 277 ps for the A-low disable at 2.5 ns   low       state the disable step rule and show its         the disable deck uses the arc step rule with the current's
       came from a coarse step; 0.5 ps gives 263 ps                           convergence                                      fall time as the edge; the written value and its gate
                                                                                                                               figure are in the closing note of step 3. At 0.3 V a 10
                                                                                                                               times finer step moves the delays by 5.8% and 9.8%, part of
                                                                                                                               todo:disable-definition-0p3v
R3-10  the A-high hand figure equals the measured one to four       low       work the figure from geometry and model values,  ``ThreeStateCapacitance.ZAgainstTheHandFigure`` computes it
       digits, and it was unclear which figure the test uses                  compare rise and fall                            in the test from ad, pd and the mos_tt junction and overlap
                                                                                                                               values, and holds the written rise (1.000) and fall (0.915)
                                                                                                                               each to it within 15%; the agreement at A high is a
                                                                                                                               coincidence of the on-path terms, and the quasi-static hand
                                                                                                                               model gives one figure for both edges
R3-11  the 10% share falls on a slow tail of the current, so the    high      move the threshold or refine the disable on      the 10% definition is the issue's and stays; the disable
       A-high disable delay has kinks and a 6.5 ps bump at ramps              slews only                                       arc is loadless, so refinement and rescue add slews only,
       of 31 to 93 ps that the gate check cannot see                                                                           and its table passes the residual check with 38.1 ps added
R3-12  a relative trigger cannot be met where the enable delay      medium    trigger at 2.5% or 1 ps, judge at 5% or 2 ps     already so (doc/method.rst, Refinement); unit ``Refine.*``
       crosses 0 ps                                                                                                            limits
R3-13  placement, not the point count, ran out: the enable miss at  medium    seed the first interval, give extra rounds only  rescue rounds put the missed off-grid points themselves on
       6.39 fF needed one more split of the first load interval               to failing groups                                the grid, for the failing arcs only
R3-14  raising the limits for every arc cost the passing cells 30%  medium    keep two rounds and 12 points as the default,    built: defaults unchanged, rescue up to 16 for failing arcs
       more transients                                                        list indices at the cap                          (unit ``Refine.RescueRoomPerRound``), ``index_at_cap``
                                                                                                                               lines in ``summary.txt``
R3-15  a cap of 7,800 allows about 12 minutes of the sample's       medium    set the cap from the slot                        ``MOST_TRANSIENTS`` 5,200; CI stage times on 2 cores in the
       8-minute slot                                                                                                           closing note
R3-16  16 by 16 tables over a 7 by 7 template and negative enable   low       add a case with such a table                     ``ThreeStateLoad.OpenStaReadsTheEnableTable``: OpenSTA's
       values were not read by OpenSTA or Yosys in a test                                                                      TE_B to Z delays at two points off the grid (one where
                                                                                                                               cell_rise is -63.4 ps, one in the last interval of both
                                                                                                                               indices) equal the project's bilinear interpolation of the
                                                                                                                               written 16 by 16 tables within 0.0001 ps; Yosys reads the
                                                                                                                               library in sign-off's liberty check
R3-17  found after the review: ABC's Liberty reader aborts on       high      name a template of each table's size             not built (todo:yosys-mapping)
       every written library, so Yosys with ABC maps no design
       with them
=====  ===========================================================  ========  ===============================================  ===========================================================

Review of the step 4 changes
----------------------------

One reviewer was given only the issue, the plan and the change of step 4 (result cache, make full,
make remake, the temperature-sign fault, the rescue limits and the disable reference). R4-11 was found
by sign-off after the review.

=====  ===========================================================  ========  ===============================================  ===========================================================
id     failing case                                                 severity  fix                                              covered by
=====  ===========================================================  ========  ===============================================  ===========================================================
R4-1   ebufn_4 fails sign-off at the five new corners by the load   high      judge every corner of the report against its     ``ThreeStateConvention.SignoffItemsAtTheConsistentLoad`` at
       convention (10 of 21 items at fast_1p65V_m40C), and the                own written library and models; generate the     every corner that the report holds; rows from
       stand-in judged typ_1p20V_25C only, so a tool: row at                  rows                                             ``tools/tool_rows.py``, which fails on an item that misses
       another corner fails make test                                                                                          at the consistent capacitor too
R4-2   the code lands without the five libraries, their             high      land them in one change                          CI on a clean clone of main (closing note)
       configuration and their pending rows, so ctest fails on a
       clean clone
R4-3   make full never builds build/lib/typ_1p20V_25C, so sign-off  medium    build typ_1p20V_25C before sign-off, and write   the second make full of this step (closing note)
       fails and no report is written                                         the reports whatever the verdict
R4-4   two runs that start on a new cache fail in 40 of 40 trials,  medium    wait for the other run a counted number of       unit ``ResultCache.TwoRunsOnANewFileAtOnce`` (two
       and tell the user to delete a good file                                times, create the tables under BEGIN IMMEDIATE   connections, 80 rows, no error),
                                                                              in a file that holds nothing, and report a busy  ``ResultCache.ZeroByteFileBecomesACache``
                                                                              file as in use
R4-5   a retry after a crash replays the stored failure, so a       medium    store only sessions that passed; in-process      unit ``ResultCache.ReplaysPointsAndStoresNoFailedSession``;
       flaky crash becomes permanent, and the tests that share                runs take no cache unless they name one          ``DeadSession.PointThatKillsItsSessionFailsAlone`` runs
       build/cmake/build/cache.sqlite stop running ngspice                                                                     ngspice on every run
R4-6   rescue at 24 points and 3 rounds reaches 24 by 24 at         medium    run ebufn_4 at every corner with it before       make full of this step at every corner, with the enable
       fast_1p65V_m40C with no margin, and three corners were not             committing                                       tables' sizes in the closing note and ``index_at_cap`` in
       run                                                                                                                     liberty/CORNER/run/summary.txt
R4-7   the transient cap counted only sessions missing from the     low       count every transient against the cap            ``cli.transient_cap``
       cache, so a local make test with a warm cache passes where
       CI stops
R4-8   without a cache no round printed its progress                low       print it with or without a cache                 not covered by a test; seen in the CI log
R4-9   a replayed failure names a log that no longer exists         low       write the stored point lines to run/failed on    not covered by a test
                                                                              replay
R4-10  make remake leaves make full's first line alone and drops    low       write a second comment line naming the remake    the temperature-sign [[fault]] entry runs make remake in
       the cell's own comment, so the library hides what was                                                                   every sign-off run
       remade
R4-11  found by sign-off in the second make full: fast_1p32V_m40C   high      merge an index point only when it is more than   unit ``Refine.MergedAndCheckPoints`` (just inside and just
       ebufn_4 enable index held 0.0726966 pF twice (capacitors of            1e-4 of its value from every held point          past the share, from above and below); sign-off liberty at
       61.8463 and 61.8464 fF), so OpenSTA refused the table and                                                               every corner
       the corner's reference check stopped
=====  ===========================================================  ========  ===============================================  ===========================================================

Review of the Release 1 report and Release 2 plan
-------------------------------------------------

These findings were made on the plan before step 5. DR18 and DR19 name the tests of step 7, which
built the leakage and delay fits.

=====  ===========================================================  ========  ===============================================  ===========================================================
id     failing case                                                 severity  fix                                              covered by
=====  ===========================================================  ========  ===============================================  ===========================================================
DR20   shipped over cevtqa less one flips its sign where cevtqa's   medium    take a ratio only when both values are at least  unit ``CompareHistogram.NegativeAndSmallEntriesCountInPicoseconds``
       value is negative: -467.2 ps against +40.1 ps at                       10 ps and count every other entry in             (-467.2 ps against +40.1 ps and 9.9 ps counted in ps, 10 ps
       fast_1p32V_m40C reads -108% although the kit is 507 ps                 picoseconds; corner order takes the same rule    kept as a ratio), ``CompareErrors.ArcFiguresFromAHandCalculation``
       slower                                                                                                                  (a -5 ps entry), ``CornerOrder.ValueBelowTenPicoseconds``
DR18   the leakage segment count was chosen on the gate's own       high      segments meet at their knots; the count is       unit ``LeakageGate.DR18KnotAndOffGridPointsAreChecked`` and
       2.5 C points: nand3_1 state 000 at 1.2 V took 4 segments               chosen on the fitted 5 C points, each within     ``LeakageGate.DR18MissBetweenFittedPointsIsCaught``,
       and missed by 12.2% at 83.75 C                                         half the bound; the 2.5 C and 1.25 C points      ``LeakageChoice.KeepsTryingPastAMiss``; integration
                                                                              serve the gate only                              ``LeakageSweep.Nand3HeldOutPointAgainstPlainDeck`` (81.25 C);
                                                                                                                               ``make leakage-sample`` in CI
DR19   the CI sweep sample held out 40 C between the fitted         high      the sample sweeps 55 C as well, so 40 C lies     ``make sweep-sample`` in ``make test``: fits at -40, 25, 55 and
       25 C and 125 C; nand3_1 rise missed by -5.5% at 0.300 V                between 25 and 55 C as in the full sweep         125 C, 40 C and the midpoints held out, any miss fails CI
       and -6.7% at 0.25 V on a correct fit                                                                                    (worst 0.54 of the bound in this step's sample run); the
                                                                                                                               slope-factor [[fault]] must miss it
DR22   the corner budget claimed 5,300 transients against 11,600    medium    restate the rows from measurements, budget CI    CI stage times in each closing note; the sample's cap
       to 15,200 measured, and the Release 2 CI rows used 14 of               at twice the fastest machine's figure, cut the   (``SWEEP_SAMPLE_TRANSIENTS``, 600) fails CI before it is passed,
       the 15 minutes left                                                    sweep sample to inv_8 and nand3_1 from 1.20 V,   shown by ``cli.sweep_cap``
                                                                              and give every simulating stage a transient cap
DR21   reading the kit at C plus its own Z capacitance repeats the  medium    the table error reads the kit at its index C     unit ``CompareThreeState.EbufnEntryAgainstAHandCalculation``
       load convention it is meant to separate                                against cevtqa at C plus its own capacitance;    (A to Z cell_fall at 329.4 ps and C = 108.099 fF: +3.2%
                                                                              the view from STA is reported apart              table error, +8.2% view from STA, both from a hand
                                                                                                                               calculation within 0.1%) and
                                                                                                                               ``CompareThreeState.InterpolatedOffTheGridAndFlaggedOutside``
=====  ===========================================================  ========  ===============================================  ===========================================================

Review of the step 5 changes
----------------------------

One reviewer was given only the issue, the plan and the change of step 5 (the comparison report, the
findings, corner against corner, ``make qa`` and the enable start), and worked cases through it with
the committed libraries and sign-off's pairs.

=====  ===========================================================  ========  ===============================================  ===========================================================
id     failing case                                                 severity  fix                                              covered by
=====  ===========================================================  ========  ===============================================  ===========================================================
R5-1   make qa, make test and make report stop on a clean clone,    high      rerun make committed and make full, which now    CI on a clean clone of main (closing note)
       because pin_capacitance.csv and the five corners'                      copy the run files, commit them, and commit the
       arc_findings.csv are not committed                                     sample's run files with make sample
R5-2   sign-off's reference file with a table's rows removed, or    medium    pair every written entry of an ordinary output   unit ``CompareErrors.RepeatedAndMissingEntriesFail``
       with rows repeated, passes and changes the figures                     exactly once; fail on a repeat (naming both
                                                                              lines) and on an entry without a row
R5-3   the three-state branch had no test of its own, so swapped    medium    a small three-state cell with its own rise and   unit ``CompareErrors.ThreeStateOutputOnTheKitsGrid``
       own capacitances, a transposed entry or a dropped disable              fall capacitances in both libraries, with a
       skip would pass                                                        hand calculation of four entries
R5-4   the worst entry of the enable arc (+69.5% at 18.6 ps and     low       count extrapolated entries per arc and mark the  unit ``CompareReport.WorstEntryNamesItsSignAndExtrapolation``
       1214 fF) reads cevtqa past its last index without saying so            worst entry when it was extrapolated
R5-5   the corner report named a whole sign-off after make qa,      low       name the checks that ran from report.json        not covered by a test; seen in the make qa run of this step
       which runs only the reference check
R5-6   the sign of the worst difference in picoseconds was lost     low       write the sign explicitly                        unit ``CompareReport.WorstEntryNamesItsSignAndExtrapolation``
R5-7   the fast_1p32V_m40C tool: row and the method named figures   low       state what the test runs (typ_1p20V_25C, the     ``EnableStart.HeldNetAgainstSignoffRelease``; the
       that the enable-start test does not check                              1.8 ns release) and name the other figures as    fast_1p32V_m40C figures come from a run of the test's
                                                                              runs outside it                                  decks, as doc/method.rst says
R5-8   the hand calculation called the kit's 108.099 fF index a     low       name C as the kit's second index point; the      unit ``CompareThreeState.EbufnEntryAgainstAHandCalculation``
       93.6 fF capacitor; the plan's +8.5% is the view from STA               code follows the definition (cevtqa at C plus
       for an external 93.6 fF (314.266 / 289.631 - 1), the code's            its own capacitance), so the view from STA at
       +8.2% is the view from STA at C = 108.099 fF                           this entry is +8.2%
=====  ===========================================================  ========  ===============================================  ===========================================================

Review of the step 6 changes
----------------------------

One reviewer was given only the issue, the plan and the proposed change of step 6 (a sweep session
holds one arc rather than one cell, the temperature of every point comes from a vector, and the rules
where the plan is silent), read the project and ran short decks of its own on nand3_1 and inv_8 A to Y
at the reference point. Figures marked as its runs come from those decks.

=====  ===========================================================  ========  ===============================================  ===========================================================
id     failing case                                                 severity  fix                                              covered by
=====  ===========================================================  ========  ===============================================  ===========================================================
R6-1   the corner flow's step check (a fifth of the input ramp)     high      the sweep's own step check, a fiftieth of the    unit ``SweepWindow.SlowOutputAfterAShortRampNeedsNoFinerStep``
       would rerun every point below 0.5 V at about 0.1 ns, 2 M               measured faster edge with the 1.25 slack and no
       steps at 0.3 V and 41 M at 0.2 V (the sweep already used               ramp term
       its own rule; the proposal did not say so)
R6-2   the temperature-sign fault negated the corner fields only,   high      one function gives the temperature of every      sign-off's ``temperature_sign`` fault in CI, whose patch
       while the arc, enable and operating-point decks now take               deck and point, and the fault's patch moves      now changes ``deckTemperature``
       each point's temperature from a vector, so the fault                   there
       would no longer move the leakage
R6-3   a pair below its swing floor counted as slower than any      high      only a pair below its functional floor counts    unit ``ScalingPicker.ShippedSlowBelowItsSwingFloorIsFlagged``
       that works: at 0.25 V (mos_ss, 125 C) sits 2.96% off its               as slower; a pair below its swing floor is left  (the review's 0.25 V figures) and
       rail and would hide mos_ss at -40 C, 797 times slower                  out of the pick and named                        ``ScalingPicker.PairBelowAFloorIsSlowerThanAnyThatWorks``
       (its runs)
R6-4   an operating point off its rail never settles, so four       high      a combinational point whose level before an      unit ``SweepWindow.OperatingPointOffItsRailEndsTheSeriesAtOnce``
       doublings were spent on every swing floor (about 135 s of              input edge is off its rail is below the swing    (1.9% and 2.1% of vdd before each edge); the sample's 422
       the sample's 273 s of CPU in its runs)                                 floor at once; enable points keep the doublings  transients in CI against its cap of 600
R6-5   the cap counts points, not time steps, and a global level    medium    kept: the cap counts transients as the plan      not covered; the stage times are in the closing note
       barrier leaves cores idle (1.17 busy cores in its runs)                asks; the level barrier is kept so that every
                                                                              window follows the level above
R6-6   a 1% confirmation accepts a crossing 25 mV off (direct       medium    kept the plan's 1% bound; the band within 2%     unit ``ScalingCrossing.ConfirmedWithinOnePercent`` and
       ratios 0.9963 and 1.0040 at 25 mV from the crossing, its               and the offset in mV that the direct ratio       ``SweepReportCrossings.DirectRatioWithinOnePercentConfirms``
       runs)                                                                  implies along the grid's slope are reported      (the offset against a hand calculation)
                                                                              beside it
R6-7   a failed point leaves a gap, and a sign change across it     medium    a failed point stops its series; ratios are      report row "neither slower throughout" for mixed signs
       would read "none"                                                      bracketed only between neighbouring supplies,    (``SweepReportCrossings.NoCrossingNamesTheSlowerTemperature``)
                                                                              and a row with both signs is not reported as
                                                                              one temperature slower
R6-8   1.65 - 0.025 k differs from 0.40 - 0.025 j in the last       low       supplies are rounded to 0.1 mV by their index    unit ``ScalingFloor.SuppliesByIndex``
       bits, so a floor supply could be dropped                               and compared with 1 uV of slack
R6-9   the sample from 1.20 V sees one of four crossings (nand3_1   low       kept at 1.20 V as the plan budgets it; the full  not covered in CI
       rise 1.230 V, inv_8 fall 1.249 V and rise 1.242 V lie                  sweep from 1.65 V finds the others
       above it, its runs)
R6-10  states ranked within 0.5% of each other are lumped, so the   low       the slowest state at the reference point is      not covered by a test
       state a sweep runs was not defined                                     taken, a tie to the first in vector order
=====  ===========================================================  ========  ===============================================  ===========================================================

Review of the step 7 changes
----------------------------

The reviewer was given the issue, the architecture and the proposed change: the log delay interpolated
between neighbouring fits in place of their parameters, and the rules of parts, leave-one-out, the fit
table, the fresh check of the committed fits and the slope-factor fault. Figures marked as estimated are
the reviewer's own hand estimates.

=====  ===========================================================  ========  ===============================================  ===========================================================
id     failing case                                                 severity  fix                                              covered by
=====  ===========================================================  ========  ===============================================  ===========================================================
R7-1   the slope-factor fault would count as caught when its        high      the fault counts only when cevtqa-fit prints     sign-off's ``slope_factor`` [[fault]]; re-measured under the
       command fails for a missing or stale ``points.csv``, and               "delay gate missed", which only a gate miss      step 7 rules on the sample: 8 fits miss, worst 17.6%
       its planning figures came from other split rules                       prints; a missing file prints "can't be read"    (inv_8 A fall, -40 C, 0.425 V), 27 s with the build
R7-2   the check of the committed fits could pass without judging   high      a point that fails to run misses; an empty       integration ``FreshCheck.CommittedRowsPassAndTenfoldKMisses``;
       anything                                                               table, a table with no rows or no drawn point    unit ``DelayFits.GarbledTableFails``; ``cli.heldout_missing_fits``
                                                                              fails
R7-3   drawing only in intervals kept in the table lets the         high      each arc, side state and models section draws    not covered by a test; the check names every point drawn
       commit move the points, and a uniform draw seldom reaches              from its own stream of the fixed seed over the   where a fit is left out, and fails when no ``fits:delay:`` row
       the lowest supplies where the fits miss (about 3% a point,             whole range; a point where a fit is left out is  covers it
       estimated)                                                             named and needs its pending row; the second
                                                                              point lies within 0.3 V of the lowest supply
R7-4   below threshold the log delay goes as 1/T, so interpolating  medium    interpolate in 1/T                               unit ``DelayFit.TemperatureBetweenFitsByHand`` (weight 0.52395
       it linearly in T reads 1.2 to 3.0% high at 0.2 V                                                                        at 40 C between 25 and 55 C); on the step 6 sweep the held-out
       (estimated); 27 of 19,886 held-out points missed, all at                                                                temperatures' misses went from 27 to none
       0.175 to 0.225 V
R7-5   a lower part with alpha 2.4e-5 and Vt 1.41 V makes I(V)      medium    evaluate the log of the delay with both tails    unit ``DelayFit.SteepLowerPartStaysFinite`` (0.4986 us at
       underflow in a plain evaluation; only ln K + Vt/(m vT) is              of the softplus in closed form; the              0.35 V and 2.197 us at 0.30 V); flagging parts whose K and Vt
       identified in such a part                                              report gives m of the lowest part                are not identified is not built
R7-6   a part of its parameters plus one point leaves an exact      medium    kept: parts of parameters plus three points      the full-sweep comparison of this step; not covered by a test
       fit, and warm-started leave-one-out can read low                       raised the misses at fitted temperatures from
                                                                              6 to 11; leave-one-out from all 16 starts gave
                                                                              the same knees in 719 of 798 fits, a median
                                                                              difference of 0.000 points, and a worst
                                                                              held-out point of 1.59 of the bound against
                                                                              1.10 warm
R7-7   two points per arc, edge and models section are 240          medium    one transient per draw serves every edge of its  ``cli.heldout_cap``; the stage time in the closing note
       transients with no cap                                                 side state; the check has its own transient
                                                                              cap that counts reruns (400 in CI)
R7-8   each lower part inherits the error of the part above at its  low       kept: parts are fitted top down, each lower one  unit ``DelayFit.FindsTheKneeOfTwoParts`` (knee at 0.60 V, the
       knee, and the order with two knees is open                             meeting the one above at its knee                lower part within 1% at 0.375 V)
R7-9   misses at held-out temperatures need pending rows too, and   medium    every row left out of the table, fitted or       ``make sweep`` runs ``cevtqa heldout`` with the seed of CI;
       three fitted intervals have no held-out temperature                    interpolated, stands on pending by name; make    unit ``Pending.ProjectListHoldsNoAccuracyGate``
                                                                              sweep runs the fresh check before committing
R7-10  the fresh decks rest on figures that the table does not      low       slew and load come from the kit's grid by the    not covered by a test; reruns are counted in the check's
       hold, and the step assumes a slew of at least 0.36 delays              sweep's own expression; a step too coarse for    output
                                                                              the measured edges is rerun by the sweep's
                                                                              step rule
=====  ===========================================================  ========  ===============================================  ===========================================================
