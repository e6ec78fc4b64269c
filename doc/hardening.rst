Hardening rules
===============

The hardening rules are the project's own. Their values and statements live in
``tech/hardening.toml``, and the tables below are written from it by
``python -m basalt.tables``. Each rule is checked on the drawn GDS by the project's own
KLayout scripts, never by the placement model alone.

.. include:: tables/hardening.rst

Status
------

Every rule below is checked. ``basalt.measure.spacing`` measures HR.1 on the drawn
hb_dff_dice_x1 in the ``spacing_dice`` bench, and the placer keeps HR.1 as a hard
constraint under the same definition of a drain diffusion. ``tech/hardening.drc`` checks
HR.2 and HR.3 on the routed hb_showcase in the ``rings`` bench. The upset benches
``seu_c2mos`` and ``seu_dice`` measure what the hardening buys, as set out below.

HR.1 node-pair spacing
----------------------

The sensitive pairs of a DICE latch are the two pairs of its nodes that store the same
value. Each cell lists them under ``sensitive_pairs`` in ``cells/NAME.toml``.

A node's drain diffusion is defined in the terms table above. Its first part is every
source or drain Activ on the node's net after extraction. Its second part is every stack
diffusion joined to the node through a clock device that is on while the latch holds (the
second review's case 2). In the usual C2MOS order the clock device sits next to the output
and is on in hold. When the data device is off, the diffusion between the data device and
the clock device is charged and joined to the node, yet it is a net of its own after
extraction. Without the second part, two such stacks facing each other could bring these
inner diffusions closer than HR.1 while the nodes' own drains keep it. The placer's hard
constraint and the measurement both use the whole definition.

HR.1 is measured by ``basalt.measure.spacing``. It traces the nets of the drawn GDS with
klayout.db's LayoutToNetlist, independently of the placement model, and reports the spacing
of every sensitive pair and the least of them (``spacing_dice.min_pair_um``, held by the
specification row ``dice_spacing`` at HR.1's value). The ``spacing_dice`` bench reads
``$SIGNOFF_NETLIST`` for the node names and requires every sensitive node of the extracted
netlist in its own trace. The measured spacing must agree with the placer's predicted
spacing for every pair to within one manufacturing grid. The disagreement is a figure of its
own, ``spacing_dice.model_error_nm``, held by the specification row ``spacing_model``. The
generator never aborts on it, so a layout that disagrees with its model is built, measured
and failed by signoff.

HR.2 ring width and HR.3 ring enclosure
---------------------------------------

Both are checked by ``tech/hardening.drc``, a KLayout Ruby deck, on a routed block. It
takes the p+ rings as pSD Activ outside NWell and the n+ rings as Activ in NWell without
pSD, and the holes of their merged shapes as the rings. Every bar and tap column must be at
least HR.2 wide in Activ, every nMOS and pMOS Activ must lie inside a ring, and no ring may
be longer than HR.3, measured between the inner edges of its two vertical sides. A ring
taller than one row also fails, since a gap in a rail bar shared by two rows joins their
rings into one that is still closed. The deck does not check single cells. The ``rings`` bench runs the deck on the routed showcase block
hb_showcase, reads ``$SIGNOFF_NETLIST`` and requires as many enclosed MOS Activ regions as
the netlist has transistors. Its figure ``rings.ring_violations`` is held by the
specification row ``rings``.

The tap policy that keeps HR.3, with the tap pitch and the rule for cells too wide to fit
between two taps, is in Row template, section Tap policy.

DICE flop
---------

hb_dff_dice_x1 holds its state in a DICE master and a DICE slave. In each latch two nodes of
one sensitive pair are written, A0 and A2 from D while CLK is low and B0 and B2 from A0 and
A2 while CLK is high, each by a clocked write inverter. The stages of the written nodes are
C2MOS stages that are clocked off while their nodes are written, and the stages of the other
two nodes (A1 and A3, B1 and B3) are plain split inverters that follow. Q is driven through
a guard gate, a C-element on B0 and B2, so that a hit on one slave node never reaches Q.

.. list-table:: Device widths of hb_dff_dice_x1 (all at L = 0.13 um)
   :header-rows: 1

   * - Devices
     - nMOS (um)
     - pMOS (um)
   * - clock phase inverters
     - 0.64
     - 1.15
   * - write inverters, master and slave
     - 0.64
     - 1.15
   * - latch stages, clocked and plain
     - 0.30
     - 0.55
   * - guard gate
     - 0.46
     - 0.83
   * - output inverter
     - 0.64
     - 1.15

The latch stages are small, with each pMOS about 1.8 times as wide as its nMOS as in the
Device study, so that the nodes carry little capacitance. Each write inverter is about twice as wide as the stages it has
to overturn. While a node is written its own clocked stage is off, so the write fights only
the plain stages of its neighbours until they flip, and the doubled width keeps that fight
short at the slow cold corner, where the drive is weakest. The half-clocked latch therefore
writes reliably, and the fully clocked fallback is not needed. The evidence is the
characterisation run that wrote the committed Liberty: the logic check of the CI sign-off
passes at all four corners, and at slow_1p08V_m40C the flop needs 217 ps of setup (the
datasheet of hb_dff_dice_x1), against 278 ps for sg13g2_dfrbp_1.

Single-event upsets
-------------------

A DICE latch keeps its state when one of its four nodes is hit. Each node is driven by a
split stage whose pMOS and nMOS gates are its two neighbours, so a wrong level on one node
turns on only one device in each neighbouring stage, and the neighbours stay at their levels
while the hit node recovers. The slave's guard gate keeps Q unchanged meanwhile. A single
strike that collects charge on both nodes of a sensitive pair can still upset the latch, and
HR.1 keeps the two nodes of each pair apart against that.

The ``seu_c2mos`` and ``seu_dice`` benches inject a current pulse into one storage node at a
time and search its critical charge, as described in Benches, section Single-event upsets.
The specification row ``seu_dice`` allows no DICE case that upsets at the 1000 fC ceiling at
the typical and slow hot corners. The C2MOS figures are reported as the unhardened reference
and gate nothing.

Results
-------

The figures below were made by these command lines, on the netlists that ``signoff extract``
wrote into ``build/extracted``, at the corners typ_1p20V_25C and slow_1p08V_125C. The
spacings were made by the third, on the same build's GDS.

.. code-block:: sh

   python3 benches/seu.py hb_dff_c2mos_x1 --netlist build/extracted/hb_dff_c2mos_x1.spice --corner CORNER
   python3 benches/seu.py --netlist build/extracted/hb_dff_dice_x1.spice --corner CORNER
   SIGNOFF_NETLIST=build/extracted/hb_dff_dice_x1.spice python3 -m basalt.measure.spacing hb_dff_dice_x1

A figure of 1000 fC is the ceiling. Every DICE case held there at both corners, so
``upsets_at_ceiling`` is 0 at both. The injection hits one node, so these figures do not
depend on the pair spacing beside them.

.. list-table:: Critical charge of hb_dff_dice_x1 (fC)
   :header-rows: 1
   :widths: 10 12 14 16 16 16 16

   * - Node
     - Pair
     - Pair spacing (um)
     - typ, stores 0
     - typ, stores 1
     - slow hot, stores 0
     - slow hot, stores 1
   * - A0
     - A0, A2
     - 3.61
     - 1000
     - 1000
     - 1000
     - 1000
   * - A2
     - A0, A2
     - 3.61
     - 1000
     - 1000
     - 1000
     - 1000
   * - A1
     - A1, A3
     - 5.09
     - 1000
     - 1000
     - 1000
     - 1000
   * - A3
     - A1, A3
     - 5.09
     - 1000
     - 1000
     - 1000
     - 1000
   * - B0
     - B0, B2
     - 2.65
     - 1000
     - 1000
     - 1000
     - 1000
   * - B2
     - B0, B2
     - 2.65
     - 1000
     - 1000
     - 1000
     - 1000
   * - B1
     - B1, B3
     - 3.17
     - 1000
     - 1000
     - 1000
     - 1000
   * - B3
     - B1, B3
     - 3.17
     - 1000
     - 1000
     - 1000
     - 1000

The C2MOS flop upsets well below the ceiling at every node. Its least critical charge is on
the nodes that the clocked inverters write, OUT with 1 stored at the typical corner and X
with 0 stored at the slow hot corner. XF and OF, driven by the forward inverters, need 2.4
to 3.4 times the charge of X and OUT in the same latch.

.. list-table:: Critical charge of hb_dff_c2mos_x1 (fC), not gated
   :header-rows: 1
   :widths: 16 21 21 21 21

   * - Node
     - typ, stores 0
     - typ, stores 1
     - slow hot, stores 0
     - slow hot, stores 1
   * - X
     - 15.8
     - 17.5
     - 12.0
     - 12.7
   * - XF
     - 44.5
     - 42.4
     - 29.9
     - 30.5
   * - OUT
     - 17.4
     - 15.7
     - 12.7
     - 12.1
   * - OF
     - 48.6
     - 53.2
     - 35.4
     - 36.1

Hand check of one critical charge
---------------------------------

The bench's critical charge is compared once with a hand calculation, on X of
hb_dff_c2mos_x1 with 0 stored at typ_1p20V_25C. X then holds 1 while CLK is high, and the
pMOS pair of the master's clocked feedback restores it. The hand model takes the node's
capacitance from the extracted netlist (wiring, gates and drain junctions, as the hand
estimate of clock to Q counts them) and the pair's current as the effective current of a
0.55 um pMOS, halved for the two devices in series. X flips once the pulse has taken
C VDD/2 more charge from it than the pair has put back.

.. list-table:: Critical charge of X, 0 stored, typ_1p20V_25C
   :header-rows: 1

   * - Node capacitance (fF)
     - Restoring current (uA)
     - By hand (fC)
     - Bench (fC)
   * - 10.67
     - 26.1
     - 13.4
     - 15.8

The bench reads 1.18 times the hand figure. The test
``tests/test_seu.py::test_critical_charge_against_a_hand_calculation`` made both figures on
the extracted netlist of the build that this document describes, and fails outside a ratio of 1.5 either way, which catches a
factor of 2, a pulse of the wrong sense or a node probed in the wrong phase.