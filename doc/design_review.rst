Design review
=============

This table carries the findings of the reviews of the cevtqa design, with the test or run that covers
each one. A finding whose part is built later names the step that covers it.

Review of the plan
------------------

=====  ===========================================================  ========  ===============================================  ===========================================================
id     failing case                                                 severity  fix                                              covered by
=====  ===========================================================  ========  ===============================================  ===========================================================
DR1    xnor2_1 A to Y without ``when``: B=0 is slowest for the      high      rank the states per output edge on the probe     unit ``LogicRank.*`` (ranking in both orders); the per-edge
       rising output and B=1 for the falling one, so one                      and run every winner on the grid                  winners are coded in the corner flow, and step 2 runs them on
       transient from one state misses the other edge by 14 to                                                                   xnor2_1 and a221oi_1 with sign-off's arcs
       24%
DR2    ebufn_4 rise tables index load from 9.84 fF and fall         high      key transients by slew, load and state, each     step 3 (ebufn_4); the flow stops with an error today when the
       tables from 15.5 fF, so one load for both edges puts                   edge at its own table's load                      tables of one group differ in their indices
       fall_transition 30% off
DR3    inv_8 A and xnor2_1 A, B have no side state that keeps the   high      measure with the output switching under the      integration ``SecondSimulation.Inv8PinCapacitanceAgainstGateArea``;
       output still, so they got no pin capacitance                           slowest sensitizing state into the smallest       sign-off ``liberty`` and ``arcs`` capacitance items
                                                                              load
DR4    30-stage nand3_1 chain fitted at the sweep point is 10       high      sweep chain arcs at the chain's own operating    step 8 (chains)
       times slow, and leakage over all states is half of the                 point, leakage over the occupied states
       occupied ones
DR5    ebufn_4 disable with 10 kOhm to the opposite rail is         high      hold Z at vdd/2 with an ideal source and time    step 3 (ebufn_4 disable arcs)
       dominated by the RC term and fails below 0.5 V                         the driving stack's current
DR6    nand3_1 at -40 C, 0.25 V: the seeded window is six times     high      print the output before each edge and at the     unit ``JudgePoint.UnsettledBeforeTheSecondEdgeFails`` and
       short, the output is at 16% of vdd at the next edge, and               stop, fail a point more than 2% of vdd off,      ``Settle.BothSidesOfTheLimit`` (1.9% and 2.1%); the sweep
       the rising delay reads 30% short                                       double the stop time at most four times          point at 0.25 V and -40 C is step 5
DR7    ebufn_4 with TE_B at 1 floats at vdd/2, so every vector      medium    judge the floor against the truth table, with    step 5 (functional floor)
       within 10% of a rail gives it no floor                                 three-state vectors near vdd/2
DR8    the mV fault stops the corner and the clean build's          medium    declare the fault against the header test and    integration ``StoppedCorner.LeavesNoLibrary``; the fault entry
       library stays, so nothing fails                                        remove build/lib/CORNER before writing            is step 3
DR9    refinement left out of the transient count, 0.05 s against   high      budget refinement at 0.08 s, rebuild three       stage times in the closing note of each step
       0.08 s measured                                                        corners in CI
DR10   the temperature-sign fault remade every corner and the       high      fresh CMake configure in the copy, remake only   step 3 (fault entry and its time in the CI log)
       copied CMake tree wrote into the real build                            fast_1p32V_m40C
DR11   sweep size counted twice and sized from a fixed-window       medium    measure one 0.25 V point with the time-scale     step 5 (sweep issue's own measured points)
       point                                                                  step and size the sweep from it
DR12   nand3_1 at 125 C misses held-out supplies by 7%, and the     high      end the fit at the swing floor, split on the     step 5 (held-out gate at 125 C in CI)
       residual never triggers a split                                        leave-one-out error above 4%
=====  ===========================================================  ========  ===============================================  ===========================================================
