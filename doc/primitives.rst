Primitives
==========

1. Overview
-----------

Every block of the quantiser is built from five primitives, drawn by the crate from the rules of each kit. Each primitive is listed as its own cell in ``signoff/nsq.toml`` at a test size, so its netlist is matched against its GDS on both kits. The primitives and their test cells are listed in the next table.

.. list-table::
   :header-rows: 1
   :widths: 20 30 50

   * - Primitive
     - Source
     - Test cells
   * - matched pair
     - ``src/prim/matched_pair.rs``
     - ``matched_pair`` (NMOS, 1:4, four fingers a unit)
   * - current mirror
     - ``src/prim/current_mirror.rs``
     - ``current_mirror`` (NMOS, 1:4) and ``current_mirror_p`` (PMOS, 1:4)
   * - switch
     - ``src/prim/switch.rs``
     - ``switch`` (transmission gate)
   * - guard ring
     - ``src/prim/guard_ring.rs``
     - ``guard_ring`` (one NMOS in a p-tap ring)
   * - MIM unit and unit-capacitor array
     - ``src/device/mim.rs``, ``src/prim/cap_array.rs``
     - ``cap_array`` (DAC units, groups of 8, 4, 2, 1 and 1) and ``cint_array`` (C_int units, one group of 16)

The pictures in this report are written from the built GDS by ``doc/render_layouts.py`` (``make pictures``), with the layer colours of each kit's own KLayout layer file.

2. Transistor primitives
------------------------

2.1 Matched pair
~~~~~~~~~~~~~~~~

The matched pair holds two differential inputs on shared drains and a shared source. The first input has one unit a side and the second N units a side, for any ratio 1:N. The fingers are placed in one row in an ABBA common-centroid pattern of drain-sharing finger pairs, with one dummy finger at each end whose gate is tied to the body. A unit needs an even number of fingers, and (1 + N) times the fingers must be a multiple of four.

.. image:: images/matched_pair_sky130.png
   :width: 48%
.. image:: images/matched_pair_sg13g2.png
   :width: 48%

2.2 Current mirror
~~~~~~~~~~~~~~~~~~

The current mirror is described by its device type (NMOS or PMOS), finger width, length, fingers a unit and ratio 1:N, and by the nets ref, out, source and body. It has a diode-connected reference device of one unit (MREF, drain and gate on ``ref``) and an output device of N units (MOUT, drain on ``out``). Both are drawn in one row of drain-sharing finger pairs between two end dummies, on a shared source rail. The reference pairs are spread evenly over the left half of the row and the right half is its mirror image, so both devices have their centroid at the centre of the row. At 1:4 with four fingers a unit the pairs are placed as O O R O O O O R O O (R for the reference, O for the output). A finger count that cannot centre the reference is refused: a unit needs an even number of fingers, and at an odd ratio the fingers must be a multiple of four. The test cells use fingers of 1 µm by 0.5 µm, four a unit, at 1:4.

.. image:: images/current_mirror_sky130.png
   :width: 48%
.. image:: images/current_mirror_sg13g2.png
   :width: 48%

.. image:: images/current_mirror_p_sky130.png
   :width: 48%
.. image:: images/current_mirror_p_sg13g2.png
   :width: 48%

2.3 Switch and guard ring
~~~~~~~~~~~~~~~~~~~~~~~~~

The switch is a single NMOS or PMOS device or a transmission gate, each device in its own row. The guard ring is a closed tap ring with contacts and a closed Metal1 ring, a p-tap ring in the substrate for NMOS and an n-tap ring in an n-well that covers everything inside for PMOS. Every row of transistors that the router places is drawn inside its own guard ring.

.. image:: images/switch_sky130.png
   :width: 24%
.. image:: images/switch_sg13g2.png
   :width: 24%
.. image:: images/guard_ring_sky130.png
   :width: 24%
.. image:: images/guard_ring_sg13g2.png
   :width: 24%

3. MIM unit
-----------

The MIM unit is the kit's MIM capacitor, cap_mim_m3_1 on sky130A (Metal3 bottom plate, capm top plate, Via3 to Metal4) and cap_cmim on ihp-sg13g2 (Metal5 bottom plate, MIM top plate, TopVia1 to TopMetal1). The netlister writes each unit on its own line with the top plate first and the drawn W and L, which LVS compares. The unit sizes of the plan are used: 2.00 × 2.00 µm on sky130A, 2.43 × 2.43 µm on ihp-sg13g2 (the square whose nominal capacitance is nearest to that of the sky130A unit) and 4 × 4 µm for C_int on both kits.

The top plate carries an array of top cuts and a square of top metal. The bottom plate encloses the top plate and reaches below it far enough to hold two cuts: the cut down to the bottom-plate wiring, and the cut by which a dummy ties its top metal to its own bottom plate. Every unit draws the same shapes, so an active unit and a dummy differ only in that tie cut. The rules that set the unit and its pitch are listed in the next table, by the kits' own names.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Rule
     - sky130A
     - ihp-sg13g2
   * - least top-plate width
     - 1.00 µm (capm.1)
     - 1.14 µm (MIM.a), 1.3 µm² (MIM.f)
   * - bottom-plate enclosure of the top plate
     - 0.14 µm (capm.3)
     - 0.60 µm (MIM.c)
   * - top-plate enclosure of a top cut
     - 0.14 µm (capm.4)
     - 0.36 µm (MIM.d)
   * - bottom plate to a neighbouring bottom plate
     - 1.20 µm (capm.2b)
     - 0.24 µm (M5.e)
   * - bottom plate to an unrelated top plate
     - 1.34 µm (capm.11, Magic)
     - 0.60 µm (the MIM.c enclosure, kept as a space)
   * - cut down from the bottom plate to the top plate
     - 0.14 µm (Via2, capm.8)
     - 0.81 µm (Via4, MIM.i, Magic)
   * - tie cut to the top plate
     - 0.14 µm (Via3, capm.5)
     - 1.17 µm (TopVia1, Magic)
   * - top metal width and space
     - 0.30 and 0.40 µm (m4.1, m4.5ab)
     - 1.64 and 1.64 µm (TM1.a, TM1.b)

Three of these rules come from Magic's rule deck of the kit and are wider than the KLayout deck asks, so that the units stay clean in both: capm.11 is 0.5 µm in the KLayout deck of sky130A, and the KLayout deck of ihp-sg13g2 checks neither the Via4 space nor the TopVia1 space. M5.e asks for 0.24 µm beside a Metal5 line wider than 0.39 µm over a run of more than 1.0 µm, and every bottom plate of ihp-sg13g2 is that wide and faces its neighbour over its whole side. A run of the kit's KLayout deck (``run_drc.py`` with its default tables, 2026-12-24) reported no error on arrays whose plates stood 0.21 µm apart, so the space is held by a test of the drawn arrays in ``tests/cap_array.rs``. The pitch that follows from the rules and from the bottom-plate tracks is 3.48 × 3.78 µm for the sky130A DAC unit, 5.48 × 5.78 µm for its C_int unit, 3.88 × 5.92 µm for the ihp-sg13g2 DAC unit and 5.44 × 7.54 µm for its C_int unit. The long vertical pitch on ihp-sg13g2 comes from the 1.17 µm space of the tie cut.

4. Unit-capacitor array
-----------------------

4.1 Placement
~~~~~~~~~~~~~

The array is described by the parameters in the next table.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Parameter
     - Meaning
   * - width, length
     - drawn size of the MIM top plate of one unit
   * - rows, columns
     - slots of the core, inside the ring of dummies
   * - groups
     - list of groups, each a bottom-plate net and a unit count
   * - top
     - net of the top plates of every active unit
   * - dummy
     - net of both plates of every dummy

Every group is placed in common centroid: its units take pairs of slots that are mirror images through the centre of the core. The pairs are handed out from the centre outward, and the pairs of each group are spread evenly over that order, so that every group reaches from the centre to the edge. A group of odd count has one unit left over. Two such units share one mirrored pair next to the centre, and one of them may take the centre slot where the core has an odd number of rows and of columns. A core in which an odd unit has neither a partner nor the centre is refused with an error, as are a group of no unit, a net named twice and more units than slots. Slots that no group takes are dummies.

The core is surrounded by a full ring of dummy units, and every dummy has both plates on the dummy net (``vss`` in the test cells). LVS drops dummies with both plates on one net, so a missing dummy is found by the ring check (section 5), not by LVS.

4.2 Wiring
~~~~~~~~~~

The bottom plate of each unit is taken down through its cut to a short vertical stub (Metal2 on sky130A, Metal4 on ihp-sg13g2), which meets the horizontal track of its net under the plates (Metal1 on sky130A, Metal3 on ihp-sg13g2). Each row has one track for each net present in it, and the tracks of a net meet its vertical bus at the left side of the array, where the net's pin is placed. The bottom-plate wiring thus runs below the plates and never on the layer of the top plate. The top metal of neighbouring active units is joined along rows and columns into a mesh, which carries the top-plate pin. The mesh never reaches a dummy, whose top metal is tied to its own bottom plate.

4.3 Test cells
~~~~~~~~~~~~~~

The DAC test cell has a core of 4 × 4 slots holding groups of 8, 4, 2, 1 and 1 units (nets b3, b2, b1, b0 and bd) and 20 ring dummies. The C_int test cell has a core of 4 × 4 units of 4 × 4 µm on one net (bot) and 20 ring dummies.

.. image:: images/cap_array_sky130.png
   :width: 48%
.. image:: images/cap_array_sg13g2.png
   :width: 48%

.. image:: images/cint_array_sky130.png
   :width: 48%
.. image:: images/cint_array_sg13g2.png
   :width: 48%

5. Ring check
-------------

``checks/rings.py`` reads GDS files with KLayout and fails, naming the place in µm, when a guard ring or a dummy ring is missing. ``make rings`` runs it on every built layout of both kits, and ``make test`` calls that target. The check makes two demands.

* Every transistor gate (poly over diffusion) lies inside a hole of a closed tap ring and of a closed Metal1 ring that overlaps it. A gate outside n-well needs a p-tap ring outside n-well, and a gate inside n-well needs an n-tap ring inside n-well. A ring with a gap has no hole, so it fails. Every row of transistors is drawn inside its own ring, so every gate is required to be ringed.
* MIM units of one size whose centres lie on one regular grid form an array. Every slot of the grid must hold a unit, the array must have at least three rows and three columns, and every unit of its outer ring must be a dummy, whose top plate and bottom plate are one net. The nets come from KLayout's netlist extraction of the metal stack, with the cut over the top plate kept apart from the cut beside it.

A missing, empty or garbled GDS, an unknown kit and a file with neither a gate nor a MIM unit fail too. The tests in ``tests/python/test_rings.py`` build small layouts of both kits: an intact array and ring pass, one dummy missing at a corner or at an edge fails with its row and column, a ring unit whose plates are not tied fails, and a tap ring or a Metal1 ring with a gap of one contact pitch fails.

Two weaknesses of the check have no test. A gate is classed as NMOS or PMOS by the n-well alone, not by its implant, and a dummy inside the ring is not told apart from an active unit.

6. Faults
---------

Two planted bugs in ``tests/faults/`` test the ring check, each as a ``[[fault]]`` entry of ``signoff/nsq.toml`` whose command is ``make rings`` for the kit of the run.

.. list-table::
   :header-rows: 1
   :widths: 22 48 30

   * - Fault
     - Planted bug
     - Failure printed
   * - ``dummy_removed``
     - The corner dummy at the right end of the bottom ring row is left out of the array's description, in both test arrays.
     - ``array 1 row 1 column 6 at (x, y) um holds no unit``
   * - ``guard_ring_removed``
     - The comparator's matched pair is drawn without its guard ring.
     - ``gate at (x, y) um lies in no closed tap ring``

Both faults were caught on both kits in the CI run on commit be439b1, and before that in runs of ``signoff run signoff/nsq.toml --only faults`` on each kit. With ``dummy_removed`` the check named row 1, column 6 of both arrays on both kits, and with ``guard_ring_removed`` it named every gate of the comparator's input pair.

7. Sign-off of the primitives
-----------------------------

Every test cell of the primitives passes drc, lvs, pex and lef on both kits in the CI run on commit be439b1 (2026-12-21, 12:01 UTC). LVS matched the 36 MIM units of each array and the three devices of each mirror. The next table gives the area and the extracted wiring capacitance that sign-off printed for each cell in that run, except for the ihp-sg13g2 figures of ``cap_array`` and ``cint_array``, which come from ``signoff run signoff/nsq.toml -D kit=sg13g2``, started on 2026-12-24 at 05:19 UTC on commit aec0a43, after their bottom plates were set 0.24 µm apart (section 3). That run passed drc, lvs, pex and lef for every cell, and printed the figures of the other ihp-sg13g2 cells as in the table.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Cell
     - sky130A area (µm²)
     - sky130A wiring (fF)
     - ihp-sg13g2 area (µm²)
     - ihp-sg13g2 wiring (fF)
   * - matched_pair
     - 434.7
     - 96.0
     - 456.1
     - 130.6
   * - current_mirror
     - 154.3
     - 20.1
     - 172.2
     - 24.2
   * - current_mirror_p
     - 157.5
     - 42.5
     - 177.0
     - 26.2
   * - switch
     - 117.3
     - 16.4
     - 117.4
     - 11.1
   * - guard_ring
     - 33.0
     - 3.0
     - 33.2
     - 2.7
   * - cap_array
     - 503.7
     - 56.2
     - 921.4
     - 85.6
   * - cint_array
     - 1114.6
     - 90.1
     - 1503.4
     - 91.8

The wiring of ``current_mirror_p`` on sky130A is twice that of ``current_mirror``, while the two are close on ihp-sg13g2. The cause was not examined. The wiring figure of the arrays holds every coupling capacitor of the cell, including those from the top plate to the bottom plates of section 8.

8. Measured unit capacitance
----------------------------

The unit capacitance was measured on the extracted test arrays by ``benches/unit_capacitance.py``. It drives the top plate with 1 V at 1 MHz in ngspice, holds every other port and the substrate node at 0 V, and reads the capacitance from the top plate to each group as the imaginary part of that group's current over ω. The kit's models are loaded at the nominal capacitor corner. The extracted netlists were written by ``signoff extract signoff/nsq.toml cap_array cint_array -D kit=KIT``, at commit c1228d9 for sky130A and at commit aec0a43 for ihp-sg13g2, and the bench was run as ``python3 benches/unit_capacitance.py --kit KIT --netlist FILE --cell CELL --corner nominal``. On the schematic netlists the same bench gives exactly the model's unit capacitance per unit (within 0.1 %, in ``tests/python/test_unit_capacitance.py``), and the model is checked there against a hand calculation at one point (9.245 fF for the 2 µm sky130A unit).

The next table gives each group's capacitance per unit, beside the unit of the kit's model and the unit from the kit's density figure alone (2.0 fF/µm² on sky130A and 1.5 fF/µm² on ihp-sg13g2, times the drawn area). The wiring share is the part of the extracted unit that the model does not hold.

.. list-table::
   :header-rows: 1
   :widths: 14 14 10 8 14 12 12 16

   * - Kit
     - Cell
     - Group
     - Units
     - Extracted (fF/unit)
     - Model (fF)
     - Density (fF)
     - Wiring share
   * - sky130A
     - cap_array
     - b3
     - 8
     - 9.829
     - 9.245
     - 8.000
     - 5.9 %
   * -
     -
     - b2
     - 4
     - 9.811
     -
     -
     - 5.8 %
   * -
     -
     - b1
     - 2
     - 9.826
     -
     -
     - 5.9 %
   * -
     -
     - b0
     - 1
     - 9.883
     -
     -
     - 6.5 %
   * -
     -
     - bd
     - 1
     - 9.924
     -
     -
     - 6.8 %
   * - sky130A
     - cint_array
     - bot
     - 16
     - 36.152
     - 34.445
     - 32.000
     - 4.7 %
   * - ihp-sg13g2
     - cap_array
     - b3
     - 8
     - 9.863
     - 9.246
     - 8.857
     - 6.3 %
   * -
     -
     - b2
     - 4
     - 9.832
     -
     -
     - 6.0 %
   * -
     -
     - b1
     - 2
     - 9.841
     -
     -
     - 6.0 %
   * -
     -
     - b0
     - 1
     - 9.959
     -
     -
     - 7.2 %
   * -
     -
     - bd
     - 1
     - 9.967
     -
     -
     - 7.2 %
   * - ihp-sg13g2
     - cint_array
     - bot
     - 16
     - 25.500
     - 24.640
     - 24.000
     - 3.4 %

The model unit is larger than the density unit on both kits: the sky130A model adds 0.15 µm to the width and to the length of the plate, and the ihp-sg13g2 model adds 0.04 fF for each µm of perimeter. The wiring adds about 6 % to a DAC unit and 3 to 5 % to a C_int unit. It is almost the same for every unit, so it scales the groups together, but the single units b0 and bd carry 0.5 to 1.1 % more than b3, which puts the group ratios slightly off 8:4:2:1:1. The DAC's own DNL figure is computed from the extracted weights with the DAC.

The largest wiring capacitors run from the top plate to the bottom plates. On sky130A, Magic counts the Metal4 top metal over the capm against the Metal3 bottom plate in full (84 aF/µm² of overlap), because the capm lies on a plane that its extraction does not take as a shield between Metal3 and Metal4. That part is 1.74 fF of the 4.67 fF from the top plate to b3, and is most likely a double count of field that ends on the capm. On ihp-sg13g2 the MIM layer does shield its TopMetal1 from Metal5, and the overlap there comes only from TopMetal1 outside the MIM (the patch down to the tie cut and the mesh strips). On both kits the fringe rules give the larger part of the remainder. This split was found by extracting copies of the kits' Magic technology files with the overlap lines removed; those copies are not part of the project.
