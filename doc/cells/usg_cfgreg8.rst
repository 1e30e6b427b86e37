usg_cfgreg8
===========

``usg_cfgreg8`` is the hardened 8-bit configuration shift register, a macro
of LEF class BLOCK tiled from the library's own cells. Each bit is a
``usg_dicedff_1`` followed by its ``usg_vote3_1``, and one ``usg_ckpair_1``
clocks all eight. The four outputs of each bit drive the four data pins of
the next on four separate wires, so that no single net feeds all four input
lines of a bit, and the voter of each bit gives the configuration bit Q[i].

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 15 15 70

   * - Pin
     - Direction
     - Function
   * - CK0, CK1
     - input
     - Shift clock, one pin for each line of the clock pair. Data moves on
       the rising edge. Tie them together or drive them from two drivers
   * - SI[3:0]
     - input
     - Serial data in, one pin for each data pin of bit 0. Tie them together
       at the head of a register, or drive them from the SO pins of the
       macro before
   * - Q[7:0]
     - output
     - Configuration bits, each from the voter of its bit
   * - SO[3:0]
     - output
     - Serial data out, the four outputs QA to QD of bit 7
   * - VDD, VSS
     - inout
     - 3.3 V supply and ground, on Metal4 straps

The signal pins are on Metal3 at the edges of the macro, on the routing
tracks of the kit's technology LEF (x = 0.24 + 0.48 k um, y = 0.21 + 0.42 k
um). SI is on the bottom edge and SO on the top edge, CK0 and CK1 on the left
edge, and each Q on the side of its voter. The register has no reset, so its
bits are unknown after power-up until eight bits have been shifted in. Its
outputs ripple while data shifts, so you stop the clock before the
configuration is used.

With CK0 and CK1 tied to one net, a strike on its driver moves both clock
lines and shifts the register by one bit even with the clock stopped. Two
drivers keep such a strike to one line, which the series clock gating of the
flip-flop tolerates.

Floorplan
---------

.. image:: ../images/usg_cfgreg8.png
   :alt: Layout of usg_cfgreg8

``magic/usg_cfgreg8.tcl`` places the leaf cells as they are drawn, from
their GDS, in nine rows, and draws every wire between them on Metal1 to
Metal3. The bits take rows 0 to 3 and 5 to 8 from the bottom, and the clock
pair the middle row, so that the two clock lines run half the height each
way. Rows share their rails in pairs. The rows of bits 1, 3, 4 and 6 are
turned by 180 degrees, so that the inputs of each flip-flop sit over the
outputs of the row below.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Row
     - Cells from the left, as placed
   * - Bit, upright
     - End cell, tap, flip-flop, voter, end cell
   * - Bit, turned
     - End cell, voter, flip-flop, tap, end cell
   * - Clock
     - End cell, tap, clock pair, 22 fillers of 4 sites and one of 1 site,
       end cell

A bit row is 3 + 3 + 94 + 12 + 3 = 115 sites, 55.20 um. The nine rows are
68.04 um high, and the box adds 0.42 um, one Metal1 pitch, below the first
row and above the last, so that the outer rails stay inside it and its
corners lie on the routing tracks. The box is 55.20 x 68.88 um, 3802.2 um2.
The flip-flop's first NWell tie lies 21.665 um from its own left side, so
that side needs a tie within 19.9 um (see "Row template", section "Tap
pitch"). The tap beside it gives it, on the left in an upright row and on
the right in a turned one, and the end cells tie both wells at each row end.

Wiring
------

Each hop runs from the outputs of one bit, up on Metal3, along its own
Metal2 track in the band next to the shared rail, where the flip-flop has no
Metal2 of its own, and up on Metal3 again to a via stack on the data pin of
the next bit. The flip-flop's own Metal2 covers the height from 1.02 to
6.78 um of the cell, so its pins are reached only from Metal3, through a
small Metal2 pad at the pin (finding DR21 of "Design review of the first
plan"). The hop from bit 3 to bit 4 crosses the clock row on Metal2 tracks
1.26 um apart, with the CKB line between two of them.

The tiler measures its own wiring and stops when two wires of one hop run
side by side on adjacent tracks for more than 10 um, or when a CKA wire
comes within 2.0 um of a CKB wire. The CKA spine runs on Metal2 over the left
end cells and the CKB spine over the right ones, and each row takes its line
from its spine on Metal3. VSS straps run on Metal4 at x = 24.24 and
30.24 um, and VDD straps at 49.44 and 51.84 um, each 1.0 um wide and joined
to the rails of every row. A block reaches them from a layer above.

The LEF view is written by Magic from the layout, with the Metal3 pins, the
Metal4 straps as power pins, and obstructions on Metal1 to Metal3 over the
whole macro.

Layout proofs
-------------

The isolation check reads the macro's extracted netlist and applies rules I1
to I5 to every bit, each on its own devices, and I6 to every hop: the four
data pins of each bit are four nets, each driven by a different output of
the bit before, and those of bit 0 by the four SI pins. A bit missing from
the netlist ends the check with an error. The planted fault
``join_hop_wires`` joins QA and QB of bit 2 in the schematic and in the
tiler alike, so that LVS still matches, and the ``faults`` check of
``signoff`` requires the ``input_isolation`` row to fail on it (finding DR23).
The spacing measure selects the two clock lines of the macro from their
labels and prints their least distance as ``spacing.spine_min_um``.

Results
-------

The area row's figure comes from the CI run of commit 3509ef8. The other
figures come from the tiler's log and from the isolation bench, run on the
same layout in the working tree of the next commit, which left the macro
unchanged. The couplings are those of the table ``build/seu/hop_coupling.txt``
that the isolation bench writes from the netlist of ``signoff extract``.

.. list-table::
   :header-rows: 1
   :widths: 50 50

   * - Figure
     - Value
   * - Box
     - 55.20 x 68.88 um, 3802.2 um2
   * - Area row ``area_cfgreg8``, bounding box of all layers
     - 3802.2 um2
   * - Transistors
     - 720
   * - Breaches of rules I1 to I6 in the macro
     - 0
   * - Least distance between CKA and CKB wiring
     - 2.275 um
   * - Longest run of two wires of one hop side by side on adjacent tracks
     - 5.96 um

.. list-table:: Coupling between the wires of each hop (fF)
   :header-rows: 1
   :widths: 28 12 12 12 12 12 12

   * - Hop
     - QA, QB
     - QA, QC
     - QA, QD
     - QB, QC
     - QB, QD
     - QC, QD
   * - 0 to 1, 2 to 3, 5 to 6
     - 1.51
     - 1.32
     - 0.22
     - 1.97
     - 0.09
     - 0.19
   * - 1 to 2, 4 to 5, 6 to 7
     - 2.30
     - 0.74
     - 0.57
     - 1.21
     - 0.35
     - 0.30
   * - 3 to 4, over the clock row
     - 3.18
     - 0.45
     - 0.08
     - 1.38
     - 0.10
     - 1.48
   * - SO from bit 7
     - 1.49
     - 0.40
     - 0.02
     - 1.54
     - 0.04
     - 0.10

The couplings include those inside each voter, whose inputs A, B and C take
three of the four wires. The four SI wires couple by 0.03 fF at most. CKA and
CKB couple by 31.38 fF, of which 29.38 fF lies inside the eight flip-flops,
3.67 fF in each, where the two lines run on neighbouring Metal2 tracks.

Shift and wire strikes
----------------------

The benches ``shift`` and ``macro_strike`` run on the extracted macro, as
"Strike study", section "Register macro", describes. The figures below come
from the ``signoff run`` of the clean-clone ``.ci/run`` of commit 44aff1c,
with two workers for ``macro_strike`` at each corner.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Figure
     - tt, 3.3 V, 25 C
     - ss, 3.0 V, 125 C
   * - Highest listed clock at which every bit arrives
     - 400 MHz
     - 200 MHz
   * - Energy per bit and clock cycle at 50 MHz
     - 4.869 pJ
     - 3.902 pJ
   * - CPU of ``shift``
     - 33.7 s
     - 40.1 s
   * - Wire strikes, cases
     - 168
     - 168
   * - Wire strikes that fail
     - 0
     - 0
   * - CPU of ``macro_strike``
     - 878.0 s
     - 836.0 s

These clocks hold without strikes. Hardness is shown only with a low clock
phase of at least 3.4 ns, the window of the strike study's cases, and at
400 MHz at tt a 1.04 pC strike on CKA just after the falling edge of CK
loses the bit.

The energy is over the stretch target of 3.0 pJ at both corners. The sum of
the leaf cells' internal energies and pin capacitances from the typical
Liberty file gives 4.534 pJ at tt, 7% under the run, in the test
``shift.energy_against_liberty``, since it leaves out the wires. The spines
alone carry about 0.12 pF each.

``macro_strike`` takes about 5 s for each case, against the 1.5 s that the
plan assumed, and runs past its budget of 8 CPU minutes for both corners. The
edge itself, at which every bit takes new data, takes about 250 of the 290
time steps of a case, and the operating point, solved again for each case,
another 0.7 s. A shorter run saves under 10%, so every case still runs.
