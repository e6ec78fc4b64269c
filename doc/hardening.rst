Hardening rules
===============

The hardening rules are the project's own. Their values and statements live in
``tech/hardening.toml``, and the tables below are written from it by
``python -m basalt.tables``. Each rule is checked on the drawn GDS by the project's own
KLayout scripts, never by the placement model alone.

.. include:: tables/hardening.rst

Status
------

The measurement ``basalt.measure.spacing`` is built and tested on drawn test cases in
``tests/test_measure_spacing.py``. The placer keeps HR.1 as a hard constraint under the same
definition of a drain diffusion. No DICE flop is drawn yet, because the router does not yet
converge on the placed hb_dff_dice_x1, so the ``spacing_dice`` bench has no cell to measure.
The deck ``tech/hardening.drc`` is not built yet. Until both are, the specification rows that
they feed (``dice_spacing``, ``spacing_model`` and ``rings``) have no value and fail, and each
stands in ``signoff/pending`` with its reason.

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

Both are checked by ``tech/hardening.drc``, a KLayout Ruby deck. On each cell it checks that
the four guard bars stand at the template's positions across the full width and that every
bar and tap column is at least HR.2 wide in Activ. On every routed block it checks that the
rings are closed around every nMOS and pMOS Activ and that no ring is longer than HR.3
between vertical sides. The ``rings`` bench runs the deck on the routed showcase block
hb_showcase, reads ``$SIGNOFF_NETLIST`` and requires as many enclosed MOS Activ regions as
the netlist has transistors. Its figure ``rings.ring_violations`` is held by the
specification row ``rings``.

The tap policy that keeps HR.3, with the tap pitch and the rule for cells too wide to fit
between two taps, is in Row template, section Tap policy.
