Strike study
============

The strike study strikes one bit of the register, one net at a time, with
the current pulse of a heavy ion, and counts the strikes that the bit does
not survive. A bit is the extracted ``usg_dicedff_1``, its ``usg_vote3_1``
and the ``usg_ckpair_1`` that clocks it, as ``signoff extract`` writes them.
Each clock line also carries 125 fF for the seven other flip-flops of the
register, and the voted output Y carries 15 fF for D of the next bit.

Pulse
-----

The current follows Eq. 3 of "A Highly Reliable SEU Hardened Shift Register"
with tau1 = 200 ps and tau2 = 50 ps. The bench writes it as an ngspice
``EXP(0 I0 T 50p T 200p)`` source with I0 = Q / (tau1 - tau2), whose integral
is Q. The reference charge is 1.04 pC. The decay starts 0.1 ps after the
rise, because two breakpoints at one instant can stall the time step, and
that adds 0.07% to the charge.

The direction follows the diffusion on the struck net. A net with n-type
diffusion gets a case that pulls it down and a net with p-type diffusion a
case that pulls it up, whatever it stores, and a net with both gets both. The
struck nets are every net of the bit but VDD, VSS, D and CK, read from the
device terminals of the netlists that are simulated.

Cases
-----

Each case starts from ``.ic`` on the eight latch nodes, runs 7 ns, and has
CK crossing VDD/2 once, at 3.6 ns. The strike starts mid-phase, 2.1 ns before
the edge, or 0.5, 0.3 or 0.1 ns before it.

.. list-table::
   :header-rows: 1
   :widths: 15 20 35 30

   * - Edge
     - Bench
     - Start
     - Strike times
   * - CK rises
     - ``strike``, ``qcrit``
     - D and both latches hold the bit; the master closes
     - Mid-phase, 0.5, 0.3 and 0.1 ns
   * - CK falls
     - ``strike``, ``qcrit``
     - D and both latches hold the bit; the slave closes
     - Mid-phase, 0.5, 0.3 and 0.1 ns
   * - CK rises
     - ``false_write``
     - D and the master hold the other bit against the closed slave
     - Mid-phase
   * - CK falls
     - ``false_write``
     - D holds the other bit against the closed master
     - Mid-phase, 0.5, 0.3 and 0.1 ns

Every case runs with each stored bit. The ``false_write`` cases find a strike
that falsely opens a closed latch, which a latch reopened onto its own value
would hide. They have a bench and a row of their own, ``false_write_upsets``,
so that the planted faults, which run only ``strike``, stay within the CI
time.

A case fails when any of these happens. A latch whose data legitimately
changes at the edge is judged against its new value 3 ns after it.

* A node of either latch ends on the wrong side of VDD/2.
* Two same-state nodes of one latch are on the wrong side of VDD/2 at the
  same instant.
* For a net ahead of the voter, the voted output Y is on the wrong side of
  VDD/2 at any instant.

A strike on the voter's own nets fails only by the first rule, because the
voter is the unhardened output stage. The longest time that Y spends on the
wrong side from such a strike is the figure ``strike.output_set_ps``.

Benches
-------

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Bench
     - Figures
   * - ``strike``
     - ``strike.upsets``, the failing cases at 1.04 pC, and
       ``strike.output_set_ps``
   * - ``false_write``
     - ``false_write.upsets``, the failing cases with opposite data
   * - ``qcrit``
     - ``qcrit.min_fC``, the least critical charge over the nets ahead of the
       voter. Each case runs first at 10 pC. A case that survives it is
       reported as above 10 pC, and a case that fails is bisected over 10
       steps between 10 fC and 10 pC on a log scale.

``signoff run`` starts the three benches at each corner as
``tclsh seu/strike.tcl strike``, ``false_write`` and ``qcrit``. The cases of
one net, direction and stored bit run in one ngspice process, driven through
a pipe, in a folder of its own and on one thread, with as many processes as
the machine has cores. You can strike a few nets while you work with
``--nets {xflop.x0 Y}``. Each bench writes a table of every case (net,
direction, stored bit, edge, data, phase, charge, peak voltage, result) to
``build/seu/BENCH_CORNER.txt``.

A run ends with an error when a listed net is not in the harness, when a
netlist lacks a port or a cell, when ngspice reports an error or a result
line cannot be read, and when a struck net moves less than 0.5 V, which
means that the strike missed it. When the time step stalls, the case runs
again with a half and a quarter of the print step, then with Gear's method,
and a fifth stall ends the run.

Results
-------

The figures and tables below come from the ``signoff run`` that ``make``
started before this page was last updated. ``make update-views`` copies them
in through ``seu/report.tcl``. Each table gives, for every struck net and
direction, the cases, the failing cases and the peak voltage furthest past
the rail, and for the ``qcrit`` bench the least critical charge of each net.

No strike or false-write case fails at either corner. The least critical
charge is 1050.7 fC at ss, 1% above the reference, for a strike that pulls
X2 up while it holds 1, 0.1 ns before CK falls. The swing of X2 couples
through the gates it drives into X1 and X3, which are then wrong together.
At tt the same case needs 1778.3 fC. The longest excursion of the voted
output from a strike on the voter's own nets is 825.2 ps at tt and 1007.1 ps
at ss, past the 600 ps of the stretch row ``output_set``.

.. include:: seu_results.rst

Planted faults
--------------

Two patches under ``tests/faults/`` plant a deliberate bug in a copy of the
project, and ``signoff``'s faults check must see each fail the row
``spec:strike_upsets``.

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Fault
     - Bug
   * - ``short_dice_inputs``
     - Joins the input lines of X0 and X2, in the schematic and the layout
   * - ``cut_voter_input``
     - Cuts pin C of the voter from its gates and ties them to VSS, leaving
       QC as a net

Known limits
------------

The current source is ideal, so a strike drives a net far past the rails, as
the peak voltages show. The gates that the net drives couple that swing into
the nodes beside it.

A strike on the voter of one bit, 0.5 or 0.3 ns before CK rises, is captured
by the next bit, whose four input lines all follow the voter. The one-bit
harness cannot see this. ``tests/shift_strike_test.tcl`` strikes a two-bit
chain of the schematic netlists and keeps these cases as listed misses until
each master input line gets a filter longer than the voter's transient.
