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
passes at all four corners, and at slow_1p08V_m40C the flop needs 215.9 ps of setup (the
datasheet of hb_dff_dice_x1), against 276.5 ps for sg13g2_dfrbp_1.

Single-event upsets
-------------------

A DICE latch keeps its state when one of its four nodes is hit. Each node is driven by a
split stage whose pMOS and nMOS gates are its two neighbours, so a wrong level on one node
turns on only one device in each neighbouring stage, and the neighbours stay at their levels
while the hit node recovers. The slave's guard gate keeps Q unchanged meanwhile. A single
strike that collects charge on both nodes of a sensitive pair can still upset the latch, and
HR.1 keeps the two nodes of each pair apart against that. Pair strikes below gives the charge that a
strike on two nodes of one latch needs.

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

Pair strikes
------------

A particle track that crosses the collecting diffusions of two nodes of one latch can upset
it where a hit on either node alone cannot. The pair-strike study strikes both nodes of
every pair of each DICE latch at once. A latch has four nodes and so six pairs. Two are its
sensitive pairs, whose nodes store the same value. The other four are its neighbour pairs,
A0 and A1, A1 and A2, A2 and A3, and A3 and A0 in the master and the same in the slave, whose
nodes hold opposite levels. A neighbour pair is written with its node at 1 first and its
node at 0 second, so its order depends on the stored value.

``benches/seu.py --pairs`` runs the study. It keeps the write sequence, pulse, hold phase,
upset criteria and search of the single-node bench, described in Benches, section
Single-event upsets, and injects the same pulse into both nodes of the pair at once, each
through a current source and a sense source of its own. A node at 1 is pulled down, since a
strike discharges it only through its nMOS drains, and a node at 0 is pushed up through its
pMOS drains. The two nodes of a pair lie in one latch, which is struck in its own hold phase.
The bench's guards apply to each source. Every storage node must be at its ``.ic`` level
before the pulse, and the charge read from each sense source must equal the asked charge in
size and sign. A trial that misses a guard fails the run, so a source of the wrong sense or
of twice the charge cannot give a figure. The 6 pairs of each latch with both stored values
make 24 searches a flop and corner.

The make target ``pair-strikes`` runs the study on the netlists in ``build/extracted`` and
writes the tables below. They were made by this command line, on the netlist of
hb_dff_dice_x1 that ``signoff extract`` wrote. It took 2.5 minutes on four cores beside a CI
run, 8 core-minutes for both corners.

.. code-block:: sh

   python3 benches/seu.py --pairs --extracted build/extracted --corner typ_1p20V_25C slow_1p08V_125C --table doc/runs/pair_strikes.rst

A case marked holds did not upset at the 1000 fC ceiling. The first table gives the range of
each kind of pair. The neighbour pairs are split into the stored value that upsets them at
either corner and the other stored value.

.. include:: runs/pair_strikes.rst

Every sensitive pair upsets with either stored value. Each neighbour pair upsets with one
stored value only and holds at the ceiling with the other. At both corners every upsetting
neighbour pair needs less charge than any sensitive pair, and less than the least
single-node critical charge of the unhardened hb_dff_c2mos_x1 in Results above. The least
pair is B2 and B3 with 0 stored, B3 at 1 and B2 at 0, at both corners.

The description of each DICE flop lists every neighbour pair that upset at either corner
under ``neighbour_pairs``, its node at 1 first. A test holds that list to the committed
study, so an upsetting value left out fails, and so does a listed value that held at both
corners. The sensitive pairs stay the same-value pairs whatever the study finds.

A pytest check, ``test_study_is_not_stale_on_the_build`` in ``tests/test_seu.py``, reruns
part of the study on the extracted netlist of every build at typ_1p20V_25C. Every neighbour
value that held must hold at the ceiling, and each latch's least listed pair must hold at
0.95 and upset at 1.05 times its figure in the table. That is 13 transients, and the check
prints its time in the CI log.

Known limit of the neighbour pairs
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The charge of the upsetting neighbour pairs is a known limit of the half-clocked DICE latch.
It follows from the latch's connections in hold and not from its layout. Each node is
restored by a stage whose nMOS is gated by one neighbour and whose pMOS by the other. A
neighbour pair upsets when the nMOS that holds its node at 0 down is gated by its node at 1,
and the pMOS that holds its node at 1 up is gated by its node at 0, as with A1 at 1 and A0
at 0. The strike then turns off the restoring device of each struck node through the other
struck node. Neither node is restored, and each turns on a device that drives one of the
other two nodes to the wrong level. A sensitive pair keeps its restoring devices until the
other two nodes flip, so it needs more charge. With the other stored value each struck node
of a neighbour pair keeps its restoring device, and the latch recovers from the ceiling.

The layout does not set this charge, and it already keeps every neighbour pair apart. A
neighbour pair collects charge on the nMOS drain diffusion of its node at 1 and the pMOS
drain diffusion of its node at 0. The generator draws nMOS Activ upward from y = 0.48 um and
pMOS Activ downward from y = 4.56 um, so an nMOS and a pMOS diffusion are at least 4.08 um
less the widths of their two devices apart, with the middle guard bars between them. In
this flop the two widths add to at most 1.45 um (a 0.30 um latch-stage nMOS and a 1.15 um
write-inverter pMOS), so every neighbour pair is at least 2.63 um apart on its collecting
diffusions in any placement, more than HR.1 asks of a sensitive pair. A spacing rule of
HR.1's value can bind on a neighbour pair only in a cell whose two widths add to more than
1.58 um. The spacing of each neighbour pair's collecting diffusions has not been measured on
the drawn cell yet, so this section gives the template's floor only.

Hand check of one pair-strike charge
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The least pair, B3 at 1 and B2 at 0 with 0 stored, is compared once with a hand calculation
at typ_1p20V_25C. B3 is restored by XPT3, a 0.55 um pMOS gated by B2, and B2 by XNT2C and
XNT2D, two 0.30 um nMOS in series gated by B3. The hand model takes each node's
capacitance from the extracted netlist, as the single-node check does, and each restoring
current as the effective current of its width, halved for the series pair. Each current
falls in a straight line to nothing as its gating node crosses VDD/2. The two node voltages
are stepped through the bench's pulse, and the pair upsets once both have crossed VDD/2.

.. list-table:: Critical charge of B3 and B2, 0 stored, typ_1p20V_25C
   :header-rows: 1

   * - Node
     - Capacitance (fF)
     - Restoring current (uA)
   * - B3
     - 5.58
     - 52.2
   * - B2
     - 9.22
     - 28.2

The hand model gives 8.71 fC and the bench 9.72 fC, 1.12 times the hand figure. The test
``tests/test_seu.py::test_pair_critical_charge_against_a_hand_calculation`` made both figures
on the extracted netlist of the build that this document describes, and fails outside a
ratio of 1.5 either way. A source of the wrong sense or of twice the charge fails the
bench's guards before any figure is read.

