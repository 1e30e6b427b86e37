usg_dicedff_1
=============

``usg_dicedff_1`` is the hardened flip-flop of the library, the register of
Fig. 5 of "A Highly Reliable SEU Hardened Shift Register" re-sized for the
kit's thick-oxide devices. A master and a slave DICE latch each keep the bit
in four nodes, so that a strike on one node is restored by the other three.
Three outputs, one for each input of the voter that follows, carry the bit.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 15 15 70

   * - Pin
     - Direction
     - Function
   * - D
     - input
     - Data, captured on the falling edge of CKA and CKB
   * - CKA, CKB
     - input
     - The two lines of the clock pair, the inverted clock. Hold them equal
   * - QA, QB, QC
     - output
     - The stored bit, each from its own output stage
   * - VDD, VSS
     - inout
     - 3.3 V supply and ground, on the rails

CKA and CKB come from the two inverters of ``usg_ckpair_1``, so the
flip-flop captures on the rising edge of CK at the clock pair. The master is
transparent while both lines are high and the slave while both are low. The
outputs follow D after the capturing edge and hold it until the next one.

Circuit
-------

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Part
     - Devices
   * - Input lines
     - Two inverters make the complement of D for the lines of X0 and X2.
       Each master node has a stack of three NMOS devices of 1 um, a driver
       gated by D or by its own inverter, then CKA, then CKB.
   * - Master latch
     - DICE nodes X0 to X3 of 0.5 um devices. Xi rises through X(i-1) and
       falls through X(i+1).
   * - Slave write
     - Each slave node has a stack of three PMOS devices of 2 um, a driver
       gated by one master node, then CKA, then CKB. Y0 reads X3, Y1 reads X0,
       Y2 reads X1 and Y3 reads X2.
   * - Slave latch
     - DICE nodes Y0 to Y3 with NMOS devices of 0.3/0.9 um and PMOS devices
       of 1/0.45 um. The ring runs the other way round, Yi rising through
       Y(i+1).
   * - Outputs
     - Three C-elements, each on Y1 and Y3, of NMOS 0.75 um and PMOS 1.5 um.

X0, X2, Y0 and Y2 hold the data and X1, X3, Y1 and Y3 its complement. The
cell has 56 transistors, all 0.45 um long but the slave latch's NMOS.

The master is written only by pulling nodes down and the slave only by
pulling them up. Pulling the same-state pair of a DICE latch to one rail is
enough to flip it, and each write stack then fights only the weak device of
the latch, which is why the slave latch has long, narrow NMOS devices. Its
PMOS devices are wider, because a strike of 1.04 pC drives a node far past
the rails, and the gates it drives couple that swing into the same-state
pair. With PMOS devices of 0.5/0.9 um the strike bench found Y0 and Y2 pulled
below VDD/2 together by a strike on Y3.

The slave latch runs the opposite way to the master so that a strike on one
master node, which also disturbs one of its neighbours, reaches the slave as
a pair of wrong nodes from which its ring recovers.

Isolation rules
---------------

.. list-table::
   :header-rows: 1
   :widths: 10 90

   * - Rule
     - How the cell meets it
   * - I1
     - Every stack ends on one DICE node and shares no net but VDD or VSS
       with another stack.
   * - I2
     - The four master lines are the nets between each driver and its CKA
       device, each driven by its own NMOS driver.
   * - I3
     - Each slave line is driven by its own PMOS driver, and the four drivers
       read four different master nodes.
   * - I4
     - QA, QB and QC come from three separate C-elements.
   * - I5
     - Every transfer device gated by CKA is in series with one gated by CKB.
       The cell has no local clock inverter.
   * - S1
     - Same-state nodes of one latch are drawn 2.34 um apart or more, across
       a substrate tie column in each latch.

A strike on Y1 or Y3 leaves the other input of every C-element at the right
value, so the outputs float for the length of the disturbance and hold their
level, and no single strike can move two of QA, QB and QC. The strike benches
that show this after extraction are not built yet.

Layout
------

The cell is 61 sites wide, 29.28 x 7.56 um, an area of 221.36 um2. It fits
between two tap cells of the row (see "Row template", section "Tap pitch").
Substrate tie columns stand between the node groups of each latch. The NWell
ties come from the row's tap cells, which keep every PMOS diffusion of the
cell within 20 um of a tie. A pSD hole over an NWell tie inside this cell
needs a mask hint of several rectangles, which Magic 8.3.629 writes
incompletely here.

X0 to X3 and Y0 to Y3 are labelled on Metal1. Metal2 carries the nets
between the blocks inside the cell, so only part of the cell is open to the
router on Metal2. D, CKA and CKB are reached on the Metal1 track at 0.63 um,
and QA, QB and QC on the track at 4.83 um.

Capture
-------

The ``capture`` bench writes 0, then 1, then 0 through both latches of the
extracted cell. CK drives the extracted clock pair through 0.2 ns edges, and
each clock line carries eight flip-flops, with no spine wiring. A write fails
when QA, QB, QC or a latch node lies more than 10% of VDD from its rail 4 ns
after the rising edge of CK, or when QA does not switch after that edge. The
figures below come from ``signoff run signoff/shiftguard.toml``, which
``make`` starts, and the bench writes a table of each write in
``build/signoff/shiftguard/spec/capture/``.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - tt
     - ss
     - tt, 30 mismatch samples
   * - Failed writes
     - 0
     - 0
     - 0 in every sample
   * - CK to QA, rising output
     - 1494 ps
     - 2305 ps
     -
   * - CK to QA, falling output
     - 772 ps
     - 1205 ps
     -

QA drives no load in this bench. The rising output is the slower one because
Y1 and Y3 fall through the long, weak NMOS devices of the slave latch before
the C-elements switch.
