Design review
=============

The design review worked the first plan in three independent passes, on
ordinary operation, on limits and errors, and on the budgets, and kept only
faults with a failing case. The table below holds its findings DR1 to DR10,
which "Design review of the first plan" sets out in full. Each row gives the
finding, the case that fails under the first plan, the fix that "ugshiftguard
architecture" now carries, and the test or run that covers it with the part
that brings it.

Strikes are at the reference charge of 1.04 pC unless a charge is given.

Findings
--------

The library is built in parts. The first part, "Row template and first cells",
holds the row template and the tap, end, voter and clock pair cells, with
sign-off in CI. The second, "Hardened flip-flop", adds ``usg_dicedff_1`` and
its capture bench, the third, "Routed block", places and routes the cells
in a test block, and the fourth, "Strike study", strikes the hardened bit.
These exist now. The part "Layout proofs" is not yet filed.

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
     - Layout proofs, not written yet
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
     - Row template and first cells prints the step times from its first
       landing. The Strike study runs one bit, each case from ``.ic`` for
       7 ns, one ngspice process for each net, direction and stored bit, and
       only ``strike`` for the faults. A clean clone ran ``.ci/run`` in 43 min
       on 8 cores, 42 of them in ``signoff run``, with 129 min of CPU time in
       all. On the 2-core machine of the budget that is more than 60 min,
       mostly the bisections of ``qcrit``, so the finding is not met there
       yet.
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
     - Row template and first cells gives the arithmetic. The flip-flop is
       29.28 um wide and fits between two taps, with substrate tie columns
       beside its DICE nodes. Its NWell ties come from the tap cells, because
       a pSD hole inside the cell needs a mask hint that Magic writes
       incompletely there. The Routed block part places taps at that pitch,
       and the kit's deck with LU.a and LU.b passes on the routed block in
       ``signoff``'s routed check. The macro follows later.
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
     - Hardened flip-flop. QA, QB and QC each come from a C-element on the
       same-state pair Y1 and Y3. The strike bench that shows it after
       extraction comes with the Strike study and is not built yet.

No covering test of a later part exists yet. Each one stands in the pending
list of the sign-off configuration until its part lands.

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
     - Still open, listed
     - ``tests/shift_strike_test.tcl`` strikes a two-bit chain of the
       schematic netlists. Strikes 0.5 and 0.3 ns before CK rises are
       captured by the second bit and stay listed misses. Strikes 0.1 ns
       before it pass.
   * - 2, spacing leaves out the clock and other redundant nets
     - Not built yet
     - The hardened flip-flop has no local clock inverter, and the clock
       pair's drain diffusions are drawn 2.24 um apart. The spacing measure
       that would prove it is not written, and the pending row
       ``shiftguard:spec:same_state_spacing`` carries the rule.
   * - 3, no strike case sets opposite data at a closed latch
     - Fixed for ``strike``, open for ``qcrit``
     - The ``false_write`` bench runs the cases with D against the closed
       master and with the master and D against the closed slave (see
       "Strike study", section "Cases"), judged by the project's own row
       ``false_write_upsets``. The ``qcrit`` bench runs only the cases with
       the same data, to keep the CI run within its time, and the baseline
       flip-flop is not built.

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
