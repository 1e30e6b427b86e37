Liberty views
=============

The Liberty files describe every cell of the library to synthesis, timing and
power tools at the two corners of the specification. ``char/characterise.tcl``
writes them from the netlists that ``signoff extract`` writes, with the kit's
device models of each corner, and the committed copies are in ``lib/``. The
Verilog models take their ``specify`` delays from the typical file.

.. list-table::
   :header-rows: 1
   :widths: 25 10 35 15 15

   * - File
     - Corner
     - Models
     - VDD
     - Temperature
   * - ``lib/usg_tt.lib``
     - tt
     - ``mos_tt``, ``res_typ``, ``cap_typ``
     - 3.3 V
     - 25 C
   * - ``lib/usg_ss.lib``
     - ss
     - ``mos_ss``, ``res_wcs``, ``cap_wcs``
     - 3.0 V
     - 125 C

The characteriser takes the corners from the specification's limits file, the
cells from ``[library]`` of the sign-off configuration and the pins held equal
from the flip-flop's ``legal`` entry, so a change there reaches the Liberty
files on the next run.

Normal use
----------

``make`` runs the characteriser after ``signoff extract`` and before
``signoff run``, as the steps ``liberty.tt`` and ``liberty.ss``. It writes
``build/lib/usg_tt.lib`` and ``build/lib/usg_ss.lib``, which ``signoff run``
reads, and then writes the Verilog delays of the committed ``lib/usg_tt.lib``
into ``build/verilog/``. The ``rebuilt`` check compares both with the
committed copies.

After a change to a cell you run ``make``, then ``make update-liberty``, which
copies the two files into ``lib/`` and writes the delays into ``verilog/``,
and you commit them with the cell. No other step is needed for a new netlist.
To characterise one corner alone, you run ``tclsh char/characterise.tcl tt``.

Each ngspice run uses one thread, in a worker folder of its own under
``build/char/CORNER/`` that holds a copy of the kit's ``.spiceinit``. The
characteriser runs half as many workers as the machine has cores, and at
least one, since ``make`` characterises both corners at once.

A run's largest time step is a sixtieth of its length. A logic cell's run
also takes no more than a tenth of the output slew that its sizing runs give
at the table's load. The Liberty tolerance of 5% or 2 ps holds a delay near
zero to the 2 ps, and a coarser step misses that. The tests re-simulate the
clock pair's two fall delays at 1.1 ns and 71 fF at tt, which lie near zero,
at a 1 ps step and hold them to that tolerance.

A missing netlist, a cell of ``[library]`` that the characteriser does not
know, a vector that ngspice did not write and an output that does not settle
each stop the run with an error that names the cell, the arc and the table
point. The corner's Liberty file is deleted at the start of its run, so a
failed run leaves none behind.

What the tables hold
--------------------

.. list-table::
   :header-rows: 1
   :widths: 22 30 48

   * - Entry
     - Points
     - Measure
   * - Delay and output slew
     - 5 input slews, 0.05, 0.15, 0.4, 1.1 and 3 ns, by 5 loads
     - Input and output at 50% of VDD, slews from 20% to 80%, a straight
       input ramp and the same load on every output. Where other inputs
       decide whether an output follows, the table takes the slowest of
       those states.
   * - Loads
     - 2 fF to ``max_capacitance``, in equal ratios, two figures each
     - ``max_capacitance`` is the load at which the slowest output slew of
       the cell reaches 3 ns at 0.4 ns input slew, from two sizing runs
   * - ``max_transition``
     - Every input
     - 3 ns, the last input slew
   * - Pin capacitance
     - Every input
     - Charge from the pin's source over VDD at 0.05 ns and 2 fF, the mean
       of its rising and falling edges
   * - Output energy
     - Every arc, slews by loads
     - Energy from VDD less leakage, less the load's CV\ :sup:`2` on a
       rising output
   * - Input energy
     - Every input that can move with no output switching, by slew
     - Energy from VDD less leakage while the input moves alone
   * - Leakage
     - Every state of the inputs, and of the stored bit
     - Operating point at ``gmin`` of 1e-15, from VDD and every input held
       at VDD. ``cell_leakage_power`` is the mean of the states.
   * - Setup and hold
     - 4 clock slews by 4 data slews, 0.05, 0.4, 1.1 and 3 ns
     - See below
   * - Pulse width
     - 4 clock slews
     - See below

The tap, end and fill cells carry their area and power pins only. Areas come
from the cells' LEF views.

Flip-flop
---------

CKA and CKB move together, and so do DA to DD, as the cell's ``legal`` entry
holds them. Each run sets the stored bit by ``.ic`` on the labelled DICE
nodes X0 to X3 and Y0 to Y3, and checks that the outputs start at it. The
clock to Q tables belong to CKA and CKB together, as ``falling_edge`` arcs of
each output.

Setup, hold and pulse width are each found by bisection over a fixed count of
7 steps. A trial passes when every output takes the new bit once, ends within
10% of its rail, and crosses VDD/2 no more than 10% later after the falling
clock than it does with the data settled long before, at the same clock slew
and 2 fF. The result is the shortest time that passed, so it never understates
the limit. A search whose low end still passes, or whose high end fails, stops
the run, except a pulse that works at the length of its own two edges, which
is stated as that length.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Search
     - Trial
   * - Setup
     - The data moves to the new bit, then the clock falls after the trial
       time, with both latches holding the old bit
   * - Hold
     - The clock falls with the new bit in the master, then the data moves
       away after the trial time
   * - High pulse
     - The clock rises and falls again after the trial time, so that the
       master must take the new bit in the pulse
   * - Low pulse
     - The clock falls and rises again after the trial time, so that the
       slave must take the new bit from the master in the pulse

The four data pins share one search and one set of tables, because a trial
moves all four. The energy of a capture is shared among QA to QD, less the
energy of a falling clock edge that captures nothing, which the clock pins
carry. The clock pins' energy is shared between CKA and CKB, and the data
pins' energy among DA to DD with the clock at the level that costs more, which
is high, when the master follows the data.

Register macro
--------------

The characteriser also writes ``usg_cfgreg8``, which it takes from the
macro's ``[[cell]]`` entry with ``row = false``. It characterises the macro
as a block. Each run of the delay and slew tables starts from ``.ic`` on
the latch nodes of all eight bits, in an alternating pattern or its inverse,
so that half the outputs rise and half fall at the rising edge of CK0 and
CK1, and every output is measured in the same run. The tables of CK0 to each
Q and SO have 3 input slews (0.05, 0.4 and 3 ns) by 3 loads. Setup and hold
of SI are found at one point, 0.4 ns of clock and data slew, for each data
edge, in runs that start with every bit holding the old bit. SI,
Q and SO are buses of the Liberty file, and the related pin of every arc is
CK0 and CK1 together, which the ``legal`` entry holds equal.

The table gives the macro at 0.4 ns and the middle load of each corner,
0.023 pF at tt and 0.018 pF at ss, from ``lib/usg_tt.lib`` and
``lib/usg_ss.lib`` as ``make update-liberty`` wrote them for commit 2d84555's
netlist. Q[7] drives the voter of the last bit, and its path through the
spines is the longest.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Figure
     - tt
     - ss
   * - CK0 to Q[0], rising and falling
     - 1273.1 and 1199.5 ps
     - 1906.8 and 1813.1 ps
   * - CK0 to Q[7], rising and falling
     - 1402.4 and 1283.7 ps
     - 2055.7 and 1904.9 ps
   * - CK0 to SO[0], rising and falling
     - 1213.7 and 1065.7 ps
     - 1775.3 and 1611.0 ps
   * - Setup of SI, data rising and falling
     - 810.9 and 877.1 ps
     - 1271.7 and 1322.0 ps
   * - Hold of SI, data rising and falling
     - -652.9 and -698.9 ps
     - -952.3 and -974.9 ps
   * - Capacitance of CK0
     - 37.7 fF
     - 36.0 fF
   * - Largest load of Q and SO
     - 0.27 pF
     - 0.17 pF

``tests/macro_char_test.tcl`` simulates the macro again at one table point
in a deck of its own. It measures clock to Q[0] and Q[1] at 0.4 ns and a
light load, and tries a capture at each setup and hold of the Liberty file
and 30 ps inside it, which must pass and fail. The macro's characterisation
took 289.3 s of ngspice CPU at tt and 317.9 s at ss in a run that shared the
machine with a CI run.

``signoff`` does not simulate the macro again. Its ``arcs`` check runs the
whole macro through the vectors before each edge that it measures, and in
one run each of its decks of the macro had taken over 27 CPU minutes and was
still running, against the hour that CI has in all. The macro's
``[[cell]]`` entry therefore names the bench ``shift`` in its place, as
``signoff`` allows as a last resort, and ``signoff`` then leaves the macro
out of its ``logic`` and ``arcs`` checks. Its ``liberty`` check still reads
the macro's Liberty with OpenSTA and Yosys and compares it with the LEF and
Verilog views. In a run before the bench took its place, ``logic`` passed on
the shift sequence of the macro's ``vectors`` at both corners in 275 s. In a
run of ``arcs`` on the macro,
each corner stopped on the check's time-out of 30 minutes for an ngspice
run. ``tests/macro_char_test.tcl`` and the ``shift`` bench stand in for the
rest.

At the largest load of the tables, 0.27 pF at tt and 0.17 pF at ss, the
rising slew of SO[0] reaches 3.18 ns at tt and 3.26 ns at ss, a little past
the 3 ns that the library holds as the largest transition. You keep the load
on SO well under the largest load, as the next macro's SI pins do.

Verilog delays
--------------

``char/specify.tcl`` writes one file ``verilog/CELL_specify.vh`` for each cell
with timing, which its model includes. Each path delay is the tt table entry
at the input slew of 0.4 ns and the middle load of the cell. The setup,
hold and pulse width checks are the entries at 0.4 ns. The first line of each
file names the Liberty file and the point.

Sign-off
--------

``signoff run`` reads ``build/lib/usg_tt.lib`` and ``build/lib/usg_ss.lib``
through the ``lib`` entries that the sign-off configuration adds to the two
corners of the limits file. Its ``liberty`` check reads them with OpenSTA and
Yosys and compares them with the LEF and Verilog views, and its ``arcs``
check simulates delays, slews, capacitances, energies and leakage of every
cell again at both corners.

``signoff`` moves at most two inputs at a time, so with the four data pins
held equal it never moves them. The flip-flop's ``[[cell]]`` entry therefore
gives ``vectors``, a sequence of captures of 0 and 1, with the data moving
while the clock is high and while it is low, and a clock cycle holding each
bit. With vectors, ``arcs`` simulates the clock to Q tables but not setup,
hold and pulse width, which signoff notes. The search that finds them is
tested in ``tests/characterise_test.tcl``, and ``tests/constraint_test.tcl``
measures them again at 0.4 ns of clock and data slew at tt in a deck of its
own, with its own bisection and pass rule. It holds each figure of the
Liberty file within 30 ps or 3%, whichever is larger. The two data edges of
setup differ by about 80 ps and those of hold by about 60 ps, so the test
also fails a value filed under the wrong edge, and it fails twice the value.
The first run of that test found the characteriser filing each hold under
the edge of the captured bit instead of the data pin's own edge, and the
characteriser now files it under the data edge. The table gives both at tt,
from the tests of the clean-clone ``.ci/run`` of commit 3477f1d.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Figure at 0.4 ns slews
     - ``lib/usg_tt.lib``
     - Second simulation
   * - Setup, data rising
     - 973.4 ps
     - 984.4 ps
   * - Setup, data falling
     - 1055.2 ps
     - 1046.9 ps
   * - Hold, data rising
     - -862.2 ps
     - -859.4 ps
   * - Hold, data falling
     - -923.9 ps
     - -921.9 ps
   * - Least high pulse of CKA and CKB
     - 1073.7 ps
     - 1082.9 ps
   * - Least low pulse of CKA and CKB
     - 785.2 ps
     - 786.0 ps

Hardened bit beside the kit's flip-flops
----------------------------------------

The table sets the hardened bit, one ``usg_dicedff_1`` and its
``usg_vote3_1``, and the baseline ``usg_dff_1`` beside the kit's 1.2 V
``sg13g2_dfrbpq_1`` and the thick-oxide ``sg13g2_hv_dfrbpq_1`` of the IHP
open PDK's thick-oxide library proposal. Every timing figure is taken at
0.463 ns of clock and data slew and 2.2 fF on each output, the point at
which the proposal states its clock to Q. The clock pair, which serves eight
bits, is left out.

.. list-table::
   :header-rows: 1
   :widths: 24 19 19 19 19

   * - Figure
     - Hardened bit, tt
     - ``usg_dff_1``, tt
     - ``sg13g2_dfrbpq_1``, 1.2 V, 25 C
     - ``sg13g2_hv_dfrbpq_1``, 3.3 V, 25 C
   * - Area
     - 384.66 um2 (341.11 and 43.55)
     - 94.35 um2
     - 48.99 um2
     - 147.37 um2
   * - Devices
     - 88 (76 and 12)
     - 26
     - 32
     - 32
   * - Clock to Q, rising output
     - 0.85 ns, and 1.12 ns to the voted Y
     - 0.33 ns
     - 0.285 ns
     - 0.433 ns
   * - Clock to Q, falling output
     - 0.82 ns, and 1.08 ns to the voted Y
     - 0.25 ns
     - 0.279 ns
     - 0.444 ns
   * - Setup
     - 1.09 ns
     - 0.28 ns
     - 0.180 ns
     - Not stated
   * - Hold
     - -0.90 ns
     - -0.04 ns
     - -0.087 ns
     - Not stated
   * - Leakage
     - 8.8 pW
     - 3.8 pW
     - 511 pW
     - Not stated
   * - Internal energy per clock cycle
     - 3.06 pJ
     - 0.91 pJ
     - 0.083 pJ
     - Not stated

The hardened bit captures on the falling edge of CKA and CKB, which is the
rising edge of CK0 and CK1 at the clock pair, ``usg_dff_1`` on the rising
edge of CK and the kit's flip-flops on the rising edge of CLK. The hardened
bit's clock to Q is the slowest of QA to QD, each with 2.2 fF alone, and
clock to Y is the path through QA and the voter with 2.2 fF on Y.
Setup and hold are the larger of the rising and falling data. The energy is
the internal energy of one clock cycle with the data toggling every cycle,
without the loads' CV\ :sup:`2` and leakage.

The master tracks of the flip-flop are grouped for rule S2 (see
"usg_dicedff_1", section "Same-state coupling"), so that each master node
now runs beside a node that moves the other way while the master is
written. That took setup from 0.91 to 1.09 ns, the least clock pulse at
0.05 ns of slew from 0.73 to 1.03 ns and the internal energy per cycle from
2.70 to 3.06 pJ, and left clock to Q within 0.01 ns.

The areas of this project are the ``CELL.area_um2`` figures of the ``lvs``
check in the run that "ugshiftguard", section "Cells", names, and the device counts
are those of the extracted netlists. Every other figure of this project comes
from ``lib/usg_tt.lib`` as the characteriser wrote it in the ``make liberty``
run that landed with this page, read by OpenSTA with ``sta -no_init -exit
char/compare.tcl``, which reads the kit's ``sg13g2_stdcell_typ_1p20V_25C.lib``
in the same way. The proposal's figures are its own.

Characterisation time
---------------------

Characterising every cell at both corners took 1601 s of CPU time, 26.7
minutes against the project's budget of 16, as the ``make`` step wrapper
counted it in the clean-clone ``.ci/run`` of commit 3477f1d. That run had 8
cores, which other runs on the machine shared, so its CPU times run high
beside those of a quiet machine. The run on two cores before the tracks of
the flip-flop were grouped took 701 s.

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - Corner
     - ``usg_dicedff_1``
     - ``usg_vote3_1``
     - ``usg_ckpair_1``
     - Step, CPU
   * - tt
     - 756 s
     - 37 s
     - 22 s
     - 842 s
   * - ss
     - 676 s
     - 35 s
     - 21 s
     - 759 s

The cell columns are the ngspice CPU time of each cell's runs, which the
characteriser prints at the end of each corner. The step column adds the
characteriser's own Tcl. Setup and hold take about 70% of the flip-flop's time.
``make`` characterises both corners at once. On a machine with 2 cores each
corner runs one worker, so the step's wall time is close to the CPU time of
the slower corner.
