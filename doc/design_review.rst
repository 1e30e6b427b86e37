Design review
=============

The design review worked the first plan in three independent passes, on
ordinary operation, on limits and errors, and on the budgets, and kept only
faults with a failing case. The first table below holds its findings DR1 to
DR10, which "Design review of the first plan" sets out in full. Each row
gives the finding, the case that fails under the first plan, the fix that
"ugshiftguard architecture" now carries, and the test or run that covers it
with the part that brings it. Later sections hold the review of the four-line
chaining (DR11 to DR16), the three cases of the second review, the
reviews of the clocked-inverter slave before it was drawn, of the end cell
ties and of the critical-charge search, and the review of the baseline and
the macro (DR17 to DR25).

Strikes are at the reference charge of 1.04 pC unless a charge is given.

Findings
--------

The library is built in parts. The first part, "Row template and first cells",
holds the row template and the tap, end, voter and clock pair cells, with
sign-off in CI. The second, "Hardened flip-flop", adds ``usg_dicedff_1`` and
its capture bench, the third, "Routed block", places and routes the cells
in a test block, and the fourth, "Strike study", strikes the hardened bit.
The parts "Four-line chaining", "Fast slave write", "Liberty files" and
"Layout proofs" followed. The baseline flip-flop and the macro are not built
yet.

.. list-table::
   :header-rows: 1
   :widths: 14 8 30 26 22 20

   * - Finding
     - Severity
     - Failing case
     - Fix
     - Covering test
     - Part and state
   * - DR1, voter nets fail the clean design
     - High
     - With the bit at 1 and the majority node inside the voter at 0, a strike
       on that node pulls Q[3] from 3.3 V to about 0 V, because the node's
       critical charge is 0.25 to 0.9 pC for devices of 1 to 3 um. A correct
       build would fail ``strike_upsets``, and holding the node would need more
       than 9.5 um of NMOS at ss.
     - Treat the voter as the unhardened output stage. A strike on its nets
       fails only when a stored bit changes, and the bench reports the longest
       output excursion as ``strike.output_set_ps``. Nets ahead of the voter
       are still judged on the voted output.
     - Strike bench cases on the voter's nets, and the ``output_set`` row
     - Strike study. Strikes on the voter's nets fail only when a stored bit
       changes, and the ``strike`` bench reports the longest excursion of Y
       as ``strike.output_set_ps`` (see "Strike study", section "Results").
   * - DR2, slave written straight from the master loses the fight
     - High
     - Two equal DICE latches (NMOS 1/0.45 um, PMOS 2/0.40 um) are joined node
       to node through transfer gates at tt, with the master at 1010 and the
       slave at 0101. After 5 ns both hold the old slave data, so the slave has
       overwritten the master.
     - Write each slave node through its own write driver fed by one master
       node (rule I3), and show the write margin at ss with mismatch.
     - The ``capture_mismatch`` row with 30 mismatch samples, and the logic
       check of ``signoff`` at tt and ss
     - Hardened flip-flop. Each slave node is written by its own PMOS stack
       from one master node. The capture bench fails no write at tt, at ss
       and in 30 mismatch samples at tt, and the logic check passes at tt and
       ss.
   * - DR3, the joined-input fault was never caught
     - High
     - With the input lines of X0 and X2 joined and the latch holding, a strike
       on the joined line dips X0 and X2 only to 2.1 to 3.2 V. With the latch
       transparent and the strike at least 2 ns before the edge, the four
       drivers restore the master in about 0.5 ns, so every planned case passes
       and the faults check fails.
     - Fail a case when two same-state nodes of one DICE latch are wrong at the
       same instant, and add strikes that start 0.5, 0.3 and 0.1 ns before each
       closing edge. The input drivers keep the size the design needs and are
       never weakened to catch the fault.
     - The ``short_dice_inputs`` fault entry on ``spec:strike_upsets``, and a
       test of the two-node rule on a planted waveform
     - Strike study. The two-node rule and the strikes before each closing
       edge are in the ``strike`` bench, with a test of the rule on planted
       waveforms in both orders, and the fault entry fails the row.
   * - DR4, strike direction chosen by stored value is wrong
     - Medium
     - A stack node between two NMOS devices of the voter stores 0. The
       stored-value rule charges it to +38.7 V and Q stays, while a real strike
       pulls it to -4.5 V, turns on the NMOS whose source it is, and moves Q to
       3.32 V.
     - Take the direction from the diffusion on the net. N-type diffusion gets
       a pull-down case, p-type a pull-up case, and a net with both gets both.
       Every case prints its peak voltage.
     - A bench test on a small netlist with n-only, p-only and mixed nets, and
       one case compared with Q/C worked out from the node capacitance
     - Strike study. ``tests/strike_test.tcl`` checks the directions on a
       small netlist, and the swing of one strike on a 100 fF node against
       Q/C.
   * - DR5, a strike on a missing net passes silently
     - High
     - ngspice accepts a current source on a net that is not in the netlist and
       makes a new node, so the strike lands nowhere and the case passes with a
       3 mV peak. A flattening mismatch or a patch that merges nets would then
       turn every case into a pass.
     - Read the struck nets from the device terminals of the simulated netlist.
       A missing net, or a struck net that moves less than 0.5 V, ends the run
       with an error. The voter fault keeps QC as a net.
     - Bench tests with a renamed net and with an empty netlist, both of which
       must fail
     - Strike study. The benches read the struck nets from the netlists,
       stop on a listed net that is missing and on a strike that moves its
       net less than 0.5 V, and tests cover a renamed port, an empty netlist
       and a garbled waveform.
   * - DR6, the isolation rules missed a merged slave input
     - Medium
     - Y0 and Y2 are both written from X0 through a path of two series
       channels. Rule I1 as first written counted no breach, and LVS passes
       because the schematic holds the same merge.
     - Extend rule I1 to transfer paths, the chains of channels gated by clock
       nets, in both latches. Rule I3 requires one write driver and one master
       node for each slave node.
     - Planted netlists in the isolation check's tests, one for each kind of
       merge
     - Layout proofs. ``seu/isolation.tcl`` follows transfer paths from every
       DICE node of the extracted netlist, and ``tests/isolation_test.tcl``
       holds a planted netlist for each merge of the plan, each of which it
       finds, and a netlist that keeps every rule, in which it finds none.
   * - DR7, clock edge and Liberty model of the flip-flop
     - Medium
     - The clock pair inverts, so a flip-flop that captures on rising CKA
       shifts the macro on falling CK. With series gating, driving CKA and CKB
       apart (CKA falls, D rises, CKB falls) gives Q = 0 where a single-edge
       model gives 1, and the logic check fails.
     - Capture on the falling edge of CKA and CKB, which is the rising edge of
       CK, and hold the two pins equal in the Liberty entry with
       ``legal = "!(CKA ^ CKB)"``.
     - The logic and liberty checks of ``signoff`` on ``usg_dicedff_1``, with a
       ``tool:`` row and the smallest own check if the command cannot model
       the pair
     - Hardened flip-flop. The cell captures on the falling edge of CKA and
       CKB, its entry holds the pins equal, and the logic check passes at tt
       and ss with a model in which the pair captures together. The liberty
       check waits for the characterisation of the cells.
   * - DR8, the strike bench broke the CI budget
     - High
     - One 60 ns run of the 600-device macro took 23.5 s, and 480 runs at two
       corners took about 24 minutes on 8 cores, twice more with the faults.
       CI came to about 100 minutes, and to 163 minutes on 2 cores.
     - Run the benches on a one-bit harness of extracted netlists, start each
       case of about 8 ns from ``.ic``, and run all cases of one net in one
       ngspice process. The faults run only ``strike``, and the budget holds on
       2 cores.
     - The wall time of each step that the CI run prints at each landing,
       against 60 minutes scaled to 2 cores
     - Not met on 2 cores. The harness, the short cases and the faults on
       ``strike`` alone stand, and DR12 below carries the budget since the
       four-line chaining, with the CPU time of each step.
   * - DR9, the flip-flop was too wide for the taps
     - High
     - A flip-flop of 50 transistors at the 0.83 um gate pitch is at least
       21 um wide, so its middle NMOS lies 10.7 um from the nearest tap, past
       the planned 10 um. Taps spaced for 10 um leave gaps of about 18 um that
       the cell cannot fit, and at the area limit the middle lies 24 um away,
       past LU.b.
     - Give the hardened flip-flop tie columns beside its DICE nodes, and space
       the taps so that every diffusion lies within 20 um of a tie (LU.a and
       LU.b) with room left for the widest cell.
     - The tap pitch arithmetic in "Row template", section "Tap pitch", and the
       kit's LU.a and LU.b rules on the routed block and on the macro
     - Row template and Fast slave write. The flip-flop with its clocked
       inverter slave is 44.64 um wide. It carries substrate tie columns
       beside its DICE nodes and NWell tie columns over its slave write, whose
       pSD holes Magic writes when the hint is set before any paint. The taps
       stand 47.52 um apart, staggered by half a pitch from row to row, so that
       a diffusion far from the taps of its row lies near one of the next
       row (see "Row template", section "Tap pitch"). tapcell starts the taps
       of a row up to a pitch from its end, so the end cells carry a tie of
       each well. ``signoff``'s drc check places the cell between two taps
       and passes LU.a there, and its routed check passes on the block. The
       macro follows later.
   * - DR10, single-node outputs let one strike move two voter inputs
     - Medium
     - Any three of the four slave nodes include neighbours. A struck node
       drives the gate of its neighbour, which swung by up to 2.5 V with 1/2 um
       devices, enough to switch an output driver, so two voter inputs move and
       Y follows.
     - No single strike may move two of QA, QB and QC. Each output driver
       reads a same-state pair through a guard gate or C-element, or the strike
       bench at ss shows that the sizing keeps the neighbour below the driver's
       threshold.
     - The strike bench's voted-output rule at tt and ss on every slave node
     - Hardened flip-flop and Fast slave write. QA to QD each come from a
       C-element on the same-state pair Y1 and Y3, and the ``strike`` bench
       fails no case on a slave node or a C-element at tt or ss (see "Strike
       study", section "Results").

The macro's tests, the baseline flip-flop's critical charge and the shift
bench stand in the pending list of the sign-off configuration until their
parts land.

Review of the four-line chaining
--------------------------------

The four-line chaining (every bit's four outputs drive the four data pins of
the next bit) had a review of its own, kept apart from the change, with a
second simulation written apart from the project's benches. The table gives
its findings DR11 to DR16, which "Design review of the first plan",
section "Review of the four-line chaining", sets out in full.

.. list-table::
   :header-rows: 1
   :widths: 14 8 30 26 22 20

   * - Finding
     - Severity
     - Failing case
     - Fix
     - Covering test
     - State
   * - DR11, the weakest critical charge was a coincidence of picoseconds
     - High
     - At ss, X2 holding 1 and pulled up 0.1 ns before CK falls failed only
       by the rule on two same-state nodes, for a few picoseconds, at
       1051 fC. The swing of X2 coupled through about 3.2 fF of wiring into
       X1 and X3.
     - Keep the rule. Give the cell margin at the cause, report for each
       node the rule that failed, and aim at 10% above the reference at ss.
     - ``harness.toward_stored_tt`` and ``_ss`` strike X2 up 0.5, 0.3 and
       0.1 ns before CK falls at 1.04 pC, and the ``qcrit`` node table
     - Fixed. The Metal2 tracks of the master keep each node beside its
       same-state partner, so X2 now lies next to X0 and X1 only, and the
       master devices are 1 um NMOS and 0.75 um PMOS. The node table of
       "Strike study", section "Results", gives the least charge at ss and
       its rule. It is above the reference but short of the 10% aim.
   * - DR12, the strike study could not meet its CPU budget
     - High
     - Opposite data doubles the cases, and a second bit costs about twice as
       much per run, so the review counted 74 to 79 CPU minutes for
       ``qcrit`` alone.
     - Start each search at the reference, bisect only the interval where
       the case turns over, share one search per node, run the next bit only
       where it can capture a wrong bit, and print the CPU time of each bench.
     - The runs and CPU seconds that each bench prints, and the step times
       of ``.ci/run``
     - Not met. Each ngspice process parses its decks once, runs every case
       by altering its sources and drops each run's vectors, the search
       bisects one case at a time (see "Review of the critical-charge
       search"), and a failing job stops ``strike`` and ``false_write``.
       The study of the ``.ci/run`` on two cores took 5318 ngspice CPU
       seconds, 89 minutes against the budget of 30, and the whole run 73
       minutes. ``qcrit`` takes 60% of it, and most of its runs are the
       single runs at 10 pC of the 35 nodes at tt and 32 at ss that survive
       that charge. "Strike study", section "Results", gives the runs and
       CPU time of each bench. No case was dropped to meet the budget.
   * - DR13, a low trial could end a search as a missed strike
     - Medium
     - A node of 250 fC moves only 0.4 V at a trial of 56 fC, which the
       0.5 V test would read as a strike on a missing net.
     - Apply the test at the first trial only.
     - ``strike.search_quiet_low_trial`` and
       ``strike.search_missed_first_trial``
     - Fixed. The test takes the largest swing of a node's first trials, so
       a clock line that switches while a strike lasts does not end the run
       either (``strike.reach_switching_first`` and ``_last``).
   * - DR14, a single serial input put a shared net at the macro boundary
     - Medium
     - With two macros cascaded, a strike on the driver of the first's SO
       reaches all four data pins of the second's bit 0.
     - Four serial inputs SI[3:0], one for each data pin of bit 0, and rule
       I6 at the boundary.
     - Rule I6 of the isolation check on the block's DEF, and
       ``isolation.block_shared_pins``
     - Fixed in the routed block, whose ports are SI[3:0] and SO[3:0]. The
       macro, where the check moves to its netlist, is not built yet.
   * - DR15, one clock net fed both clock inverters
     - Medium
     - With CK stopped, a strike on its driver pulses both clock lines and
       the register shifts by one bit.
     - Two clock inputs, CK0 for CKA and CK1 for CKB, and a guide that says
       what tying them together costs.
     - The ``strike`` bench's pulse of 1 ns on CK0 alone, with the clock
       stopped low and high, the data pins and the next bit at the other bit
     - Fixed. The clock pair has the two inputs in every view, and the four
       pulse cases leave both bits in place at tt and ss.
   * - DR16, a disturbed master delayed the slave's write of new data
     - High
     - At ss, a strike pulling X2 down from 0.4 ns before to 0.33 ns after
       CK rises, with new data entering the slave, left Y short of the new
       bit 3 ns after the edge (five of 96 random cases).
     - A slave written both ways, and strikes across the rising edge with
       new data and after each edge in the fixed cases.
     - The five cases as ``harness.campaign_*`` tests at ss, and the new
       cases in ``strike`` and ``qcrit``
     - Fixed. Each slave node now has a clocked inverter from one master
       node, and the five cases pass.

Second review
-------------

Three cases were filed against the plan after the design review, from reading
the plan and the specification. All three hold for the plan as written, since
its benches cannot see them. The table gives the state of each now, and the
sections below the case and the rule that answers it.

.. list-table::
   :header-rows: 1
   :widths: 30 20 50

   * - Case
     - State
     - Where it stands
   * - 1, a voter strike shifted into the next bit
     - Fixed
     - The four outputs of a bit drive the four data pins of the next, and
       the voter drives only its output Q[i]. ``tests/shift_strike_test.tcl``
       strikes QA to QD and Y of the extracted first bit 0.5, 0.3 and 0.1 ns
       before CK rises, in both states and directions, and the second bit
       ends right in all 60 cases.
   * - 2, spacing leaves out the clock and other redundant nets
     - Fixed
     - The spacing measure takes its pairs from the netlist: the same-state
       nodes, every net on the write paths of two same-state nodes, the local
       clock complements, the four output drivers and the clock pair's
       drains. The flip-flop's two local inverters stand a pull-down pair
       apart. The figure and every pair are in the cell's page.
   * - 3, no strike case sets opposite data at a closed latch
     - Fixed
     - ``false_write`` runs the cases with the data pins against the closed
       master and with the master and the data pins against the closed
       slave, and ``qcrit`` searches the cases of both data. The baseline
       flip-flop, whose bench must do the same, is not built.

Case 1, a voter strike shifted into the next bit
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The voter output Y of bit i drives D of bit i + 1. While the register shifts
with bit i at 1, a strike on the voter pulls Y low 0.3 ns before CK rises, an
excursion that the ``output_set`` row accepts up to about 600 ps. All four
input lines of bit i + 1 follow D, so its master closes on a consistent 0 that
the DICE cannot correct, and the wrong bit remains after the clock stops. The
one-bit harness never strikes D, and a voter strike is judged only against
the latches upstream of it.

The rule is a two-bit case that strikes the first voter across the closing
edge and fails when the second bit is wrong. The suggested fix is a
guard-gate filter on each master input line of the flip-flop, with a delay
longer than the worst voter transient.

Case 2, spacing leaves out the clock and other redundant nets
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With CK stopped low, the slave holding 1 and the transparent master holding 0,
CKA and CKB are high and their local complements are low. If the two local
inverters are drawn side by side on a shared VDD source, their PMOS drains are
about 1.2 um apart. One ion can then lift both complements, every series NMOS
device of the slave conducts, and the master's 0 overwrites the stored 1. The
strike bench hits one net at a time, rule I5 checks only connections, and the
spacing measure covers only the DICE nodes.

The rule extends S1 and the spacing measure to the drains of CKA against
CKB, to local clock complements, to same-state input and write lines, and to
the drivers of QA, QB and QC, and fails any pair under 2.0 um.

Case 3, no strike case sets opposite data at a closed latch
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The plan asks for both stored states but never sets D against the stored bit,
or the master against the slave. In the baseline with CK high, the master
holding 1 and D at 1, a strike on the local clock net reopens the master,
which rewrites 1, so the net reads as above 10 pC. With D at 0, as in ordinary
shifting, the same strike writes 0 and the bit is lost.

The rule runs every case also with D opposite the closed master, and with the
master and D opposite the closed slave, and judges each latch against its own
expected value, in ``strike``, ``qcrit`` and ``qcrit_baseline``.

Review of the clocked-inverter slave
------------------------------------

Before the new slave write was drawn, a review kept apart from its design
took the requirements, the plan and the proposed schematic-level netlist,
and tried to break it with decks of its own at tt, ss and an extra ff stress
corner. It found no failing strike case at 1.04 pC, nor at 1.144 pC at ss,
in 3652 cases at each corner, and no failure of hold, of a clock pulse on
one line or of capture with 30 mismatch samples. It reported four findings.

.. list-table::
   :header-rows: 1
   :widths: 20 8 34 20 18

   * - Finding
     - Severity
     - Case
     - Fix and covering test
     - State
   * - The bench would run the new slave nets without the next bit
     - Medium
     - The bench's list of next-bit nets named the first slave's nets, and
       none of the new write lines, stacks or local complements matched it.
     - Read the list from the netlist: the slave nodes, every net on their
       write paths, the clock lines with their complements and the output
       stages. ``strike.next_bit_nets_slave_write``
     - Fixed
   * - The bench's clock load per flip-flop was too low for the new cell
     - Low
     - The bench took 17.8 fF per flip-flop on each clock line, where the
       new cell draws more.
     - Measure the extracted cell's charge over swing on CKA at tt, 22.8 fF,
       and load each line with seven such flip-flops.
     - Fixed. Each line now carries its own measured figure, and
       ``clock_load.strike_figures`` compares both with the measure within
       3% (DR20).
   * - Clock to QA passes 0.65 ns once the voter and wiring load QA
     - Low
     - At schematic level, 497 to 501 ps with the next bit alone, 639 to
       677 ps with the voter and 2 fF of wiring on every internal net.
     - None drawn. The cell's page gives clock to QA after extraction with
       the next bit as the load, which is past the aim.
     - Open, reported
   * - A strike on ``ckb_complement`` couples into Y0 and Y2 together
     - Low
     - The complement gates a device at every slave node, and with 0.5 fF of
       coupling to each of Y0 and Y2 nine cases failed at 1.04 pC at
       schematic level. The extracted cell couples it by 0.63 fF into Y2
       and 0.12 fF into Y0, and by 2.29 fF into ``cka_complement``, whose
       Metal2 track runs beside it.
     - Read the complement's critical charge after extraction in the
       ``qcrit`` node table.
     - Closed. After extraction ``ckb_complement`` fails at 5678.8 fC at
       tt and 3341.0 fC at ss, and ``cka_complement`` survives 10 pC at tt
       and fails at 7807.1 fC at ss, each more than three times the
       reference. The ``qcrit`` node tables of the ``.ci/run`` that landed
       with this page give them.

The review's ff runs, the 1.144 pC campaign and its hold and skew sweeps
were not repeated on the extracted cell. The strike benches after extraction
run at tt and ss only.


Review of the end cell ties
---------------------------

The end cell with a tie of each well had a review of its own, kept apart
from the change. The review built the routed block in a clone, passed it
through ``signoff``'s drc, abutment and routed checks, and measured the
distance from every diffusion band to the nearest tie on 1770 floorplans of
one to eight rows, and on 120 floorplans cut by a hard macro, each with
OpenROAD's tapcell. The farthest diffusion lay 11.9 um from an NWell tie and
12.1 um from a substrate tie. The same model with the old end cell gave
23.2 um at a row start of the routed block. The review reported five
findings.

.. list-table::
   :header-rows: 1
   :widths: 20 8 34 20 18

   * - Finding
     - Severity
     - Case
     - Fix and covering test
     - State
   * - A macro tiled in columns breaks LU.a between its bits
     - Medium
     - The flip-flop's first NWell tie starts 21.665 um from its left side.
       In a macro row of end cell, flip-flop, voter, flip-flop, voter and
       end cell, the first voter's PMOS diffusion lies 21.75 um from an
       NWell tie, because columns repeat in every row with no stagger.
     - Put a tap between the first bit's voter and the second bit's
       flip-flop, which leaves the farthest diffusion 10.65 um from a tie.
       ``signoff``'s drc check on the macro, and a test of the tiler's
       cell order.
     - Open until the macro is built. "Row template", section "Tap pitch",
       states the need.
   * - The README gave the old end cell and flip-flop
     - Low
     - Two sites and 7.26 um2 for the end cell, 70 sites for the
       flip-flop.
     - Take the sites and areas from the LEF views and the ``lvs`` check.
     - Fixed
   * - The tap pitch section did not match tapcell
     - Low
     - tapcell places inner rows' taps 47.52 um apart, with 46.08 um of
       room, and the top and bottom rows' taps 23.04 um apart.
     - Give the positions from the block's DEF and the arithmetic at both
       row ends.
     - Fixed
   * - The block page gave the tap figures of an older floorplan
     - Low
     - A pitch of 37.44 um and a flip-flop 33.60 um wide.
     - Take the figures from the block's log.
     - Fixed
   * - The end cell cited the rules of transistor diffusion
     - Low
     - NW.c1 and NW.d1 instead of NW.e1 for the NWell tie. All are
       0.62 um, so nothing failed.
     - Cite NW.e1.
     - Fixed

"ugshiftguard architecture" still describes the end cell as closing NWell
and ThickGateOx only. The library departs from it there.

Review of the critical-charge search
------------------------------------

The plan bisects the cases of a node together, and a trial at which no
case fails runs every case that is left. That cost 369 ngspice runs on
``xflop.x0`` at tt. The search now bisects one case at a time on a fixed
grid, and runs each other case once at the lower end of the interval (see
"Strike study", section "Critical charge"). On ``xflop.x0`` it gave the same
interval, 2562.6 to 2608.3 fC, in 134 runs. The change had a review of its
own, kept apart from it. The review read the plan, DR11 to DR13 and both
versions of the search, ran both searches on 2000 stand-in nodes with
thresholds in random, rising and falling order, and ran the changed tests.
It started no ngspice. Both searches gave the same interval on every
stand-in node. The review reported seven findings.

.. list-table::
   :header-rows: 1
   :widths: 20 8 34 20 18

   * - Finding
     - Severity
     - Case
     - Fix and covering test
     - State
   * - Most cases no longer run at the reference charge
     - Medium
     - A stand-in case that fails only between 0.5 and 1.5 pC, beside a
       case that fails from 5 pC, gives 4929.7 fC where the plan's search
       gives 485.4 fC. A case whose failure is not monotone in charge can
       come from the rule on two same-state nodes, which is judged at the
       time points that ngspice writes. No such case was shown in ngspice.
     - Run every case at the reference first, or state the assumption.
     - Accepted. ``strike`` and ``false_write`` run every case of
       ``qcrit`` at the reference charge at both corners, so such a case
       still fails the sign-off. The plan's search misses other windows
       between its own trials. "Strike study" states the assumption.
   * - A node at the first grid point ended the job with an error
     - Medium
     - A case that fails at 10.4 fC left the other cases without a run,
       and the job stopped on a missing record.
     - Run each remaining case once at the first point.
       ``strike.search_first_point_low_first`` and ``_second``
     - Fixed
   * - The run count depended on the case order
     - Medium
     - 96 cases whose thresholds fall along the table order took 766 runs,
       because each case started a new bisection.
     - Visit the cases in a fixed shuffled order.
       ``strike.search_falling_table`` allows 150 runs.
     - Fixed
   * - The guide and the plan described the shared bisection
     - Medium
     - "Strike study" said that every case runs at the reference first and
       that the reach check applies there.
     - Rewrite the section on the critical charge.
     - Fixed in "Strike study". "ugshiftguard architecture" and DR12 of
       "Design review of the first plan" still describe the shared
       bisection, and the library departs from them there.
   * - The table of every case lost its verdicts at 10 pC
     - Low
     - 40 cases of ``xflop.x0`` that failed at 10 pC now show only the
       charge at which they passed.
     - Say what a passing case records.
     - Fixed in "Strike study". You can run a net with ``--nets`` to see
       more of its cases.
   * - The search tests missed the new paths
     - Low
     - An altered search that checks each first run alone, or that halves
       without trying the reference first, passed every changed test.
     - ``strike.search_quiet_later_case``,
       ``strike.search_later_reference_first``,
       ``strike.search_three_falling`` and ``strike.search_least_at_high``
     - Fixed
   * - A search procedure kept an argument that no caller used
     - Low
     - Every call ran one case, so the argument that stopped a trial at
       its first failing case did nothing.
     - Run one case per call.
     - Fixed

Review of the baseline and the macro
------------------------------------

The plan for the baseline flip-flop, the macro, the routed block with the
macro and the macro's benches had a review of its own. One reviewer read the
changed plan and worked each case on the landed netlists, and a second
simulation, written apart from the project's benches, measured clock to QA
and the critical charge of the least node again. The table gives the
findings DR17 to DR25, which "Design review of the first plan", section
"Review of the baseline and the macro", sets out in full.

.. list-table::
   :header-rows: 1
   :widths: 14 8 30 26 22 20

   * - Finding
     - Severity
     - Failing case
     - Fix
     - Covering test
     - Part and state
   * - DR17, the critical charge moved with the time-step grid
     - High
     - At ss, X3 pulled down with bit 0 and opposite data 0.5 ns before CK
       falls gave 1116.2 fC on the bench's timeline and 1263.5 fC with a
       breakpoint at the strike's start, because ngspice sets none where an
       ``EXP`` source starts.
     - Put a breakpoint at each strike's start and show the critical charge
       converged in the time step.
     - ``strike.breakpoint_at_start``, ``strike.step_converged`` and
       ``strike.step_converged_least``
     - Strike study. Fixed. A PWL source on a node of its own has its
       corner at each strike's start. On the first build's tracks the case
       gave 1241.2 fC at a largest step of 100 ps and 1219.4 fC at 10 ps.
   * - DR18, same-state nodes on adjacent tracks failed the latch together
     - High
     - The master tracks ran X0, X2, X1, X3, with 4.57 fF between X1 and X3.
       A struck X3 dragged X1 below VDD/2 for about 10 ps, and without that
       one capacitor the case of DR17 survived 10 pC at ss.
     - Rule S2. Split the node tracks of each latch into two groups with a
       track of another kind between them.
     - The row ``same_state_coupling`` on
       ``isolation.same_state_coupling_fF``, and the planted netlists of
       ``isolation.coupling_*``
     - Hardened flip-flop. Fixed. "usg_dicedff_1", section "Same-state
       coupling", gives the tracks and the coupling of each pair, and the
       case of DR17 now survives 10 pC at ss. The groups put nodes that move
       apart side by side, which took setup to 1.09 ns (see "Liberty files",
       section "Hardened bit beside the kit's flip-flops").
   * - DR19, a slow recovery of the closed slave was counted as a flip
     - Medium
     - At ss, Y1 pulled down 0.3 ns after CK falls sat near mid-rail for
       about 6 ns from about 1.3 pC, and the table called it a flip at
       1358 fC, while the bit flipped only from about 2.41 pC.
     - Keep the failure and name it "not settled", apart from a changed bit.
     - ``strike.judge_ends_mid_rail``, ``strike.judge_ends_wrong_rail`` and
       the band edges ``strike.judge_*_band``
     - Strike study. Fixed. A node that ends within a quarter of VDD of
       VDD/2 is not settled (see "Strike study", section "Rules").
   * - DR20, clock to QA was measured without the voter and with a light
       CKB line
     - Medium
     - With the voter on QA to QC, clock to QA at tt is 991 and 892 ps
       instead of 882 and 825 ps. One flip-flop draws 24.5 fF on CKB and
       22.8 fF on CKA.
     - Load QA to QC with the voter and each clock line with its own pin
       charge, and give clock to QA and to Y.
     - The capture bench's figures and a test of each clock line's charge
     - Capture bench. Not built yet.
   * - DR21, the flip-flop's pins are reachable only from Metal3
     - Medium
     - The flip-flop's own Metal2 and obstructions span the cell, so a tiler
       that drops a hop wire or a spine on Metal2 fails DRC or LVS.
     - Run the spines over the end and tap columns and reach the pins from
       Metal3 low in the cell.
     - The macro's drc and lvs checks
     - Macro. Not built yet.
   * - DR22, characterising the macro like a flip-flop costs about three
       CPU hours
     - High
     - About 650 macro runs a corner at about 9 s each.
     - Tables of 3 slews by 3 loads with every output in the same run, and
       setup and hold of SI at one point for each edge.
     - The characterisation step's CPU in the landing run
     - Macro views. Not built yet.
   * - DR23, the hop-wire fault fails in extraction before rule I6 sees it
     - Medium
     - A patch that joins two hop wires in the tiler alone makes LVS fail, so
       no netlist is written and the fault is not caught.
     - Join the wires in the schematic and the tiler alike.
     - The ``join_hop_wires`` fault on ``spec:input_isolation``
     - Macro. Not built yet.
   * - DR24, SI has no diffusion inside the macro
     - Medium
     - The data pins of bit 0 reach only transistor gates, so a strike on SI
       has no direction and a forced one is held by the ideal sources.
     - Do not strike SI in ``macro_strike``, and say why in its table.
     - The bench's list of struck nets
     - Macro strike bench. Not built yet.
   * - DR25, the macro's wire strikes and the two-core limit do not fit the
       budget
     - High
     - Striking the hop wires, spines and Q at three times in both
       directions and states costs about 23 CPU minutes.
     - Strike 0.1 ns before the rising edge only, and keep
       ``plan:ci:two_cores`` open until a run on two cores ends within 60
       minutes.
     - The CPU each bench prints and the step times of ``.ci/run``
     - Macro strike bench. Not built yet. ``plan:ci:two_cores`` stands in
       the pending list.

Faults found after landing
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 50 50

   * - Fault
     - Fix
   * - Two clock pair fall delays near zero at tt re-simulated 2.4 ps off,
       past the 2 ps tolerance
     - A logic cell's largest time step is at most a tenth of its output
       slew. The characteriser's tests re-simulate both entries.
   * - The macro's page listed shift clocks up to 400 MHz without the clock
       at which its hardness holds
     - The page states the low clock phase with which hardness holds, and
       a strike that loses the bit at 400 MHz.
