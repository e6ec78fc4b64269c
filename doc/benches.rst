Benches
=======

Every figure of the specification comes from a ``[[bench]]`` of ``signoff/hb.toml``, which
signoff simulates on extracted netlists at the corners the specification row names. A
specification row whose bench is not built yet stands in ``signoff/pending`` until it is.
This page is the description that each bench is built to.

.. list-table::
   :header-rows: 1
   :widths: 18 22 60

   * - Bench
     - Cell
     - Figures
   * - rate_c2mos, rate_dice
     - hb_sr8_c2mos, hb_sr8_dice
     - ``fmax_mhz``
   * - rate_trim
     - hb_sr8_trim
     - ``fmax_on_mhz``, ``fmax_off_mhz``, ``trim_gain``
   * - power_sr8
     - each shift register
     - ``power_uw``
   * - seu_c2mos, seu_dice
     - the C2MOS and DICE flops
     - ``qcrit_NODE_VALUE_fc`` for every storage node and stored value, ``upsets_at_ceiling``
   * - spacing_dice
     - every DICE flop
     - ``pair_um`` for every sensitive pair, ``min_pair_um``, ``model_error_nm``
   * - rings
     - hb_showcase
     - ``ring_violations``

Shift rate
----------

Every flop of the block starts storing 0, set by ``.ic`` on its labelled storage nodes, and a
single 1 is clocked in. D rises half a period before the capture edge and falls half a
period after it, each ramp starting one input slew (20 ps) after the clock's falling edge. In
the chain of extracted cells ngspice stopped with too small a timestep on the DICE flops where
D and the clock began to ramp at the same instant. The routed hb_sr8_dice at
slow_1p08V_m40C ran to a verdict at 600, 900, 1200 and 1500 MHz with both ramps together in
a probe of this change, and the bench moves D all the same. The capture edge counts as edge
1. A clock period passes when Q7 is 0 after edge 7, 1 after edge 8 and 0 after edge 9. The search bracket comes from the Liberty
clock-to-Q plus setup at the corner, and both ends of the bracket are simulated first. A
bracket whose fast end passes, or whose slow end fails, is an error. The search is a
k-section with a fixed count of rounds, whose transients run in parallel, and the bench sets
``minutes``.

Each search reports the highest clock that passed as ``fmax_mhz``, which rounds the true
limit down by up to one search step. That is safe for a rate row but not for the denominator
of a ratio. rate_trim therefore gives ``trim_gain`` as the highest passing clock with trim
on divided by the lowest failing clock with trim off, so the rounding of both searches can
only lower the gain.

Power
-----

power_sr8 gives the average supply power over 16 cycles at 200 MHz with the single-1
pattern.

Single-event upsets
-------------------

``benches/seu.py`` measures the critical charge of every storage node of a flop for both
stored values. seu_c2mos runs it on hb_dff_c2mos_x1. seu_dice runs it with no cell named,
and it then measures every DICE flop of the library, which are the cells of ``[library]``
whose descriptions list sensitive pairs. Each DICE flop must also stand in the bench's
``cell`` list, because signoff extracts only those cells into ``$SIGNOFF_NETLIST``, and the
bench fails on a flop that the netlist lacks. With several cells, each figure name starts
with its cell.

The storage nodes are the ``storage`` list of the cell's description. A first transient
writes 0 and then 1 into the flop, and gives the level of every storage node for each
stored value. A node that follows D while CLK is low belongs to the master latch, which
holds while CLK is high. The other nodes belong to the slave latch, which holds while CLK
is low.

Each trial starts from ``.ic`` on every storage node at its level, with D at the stored
value and CLK at the level in which the node's latch holds. At 0.3 ns a current pulse is
injected into the node. It draws charge from a node at 1 and brings charge to a node at 0.
The pulse is an ngspice EXP source whose rise (time constant 5 ps) and fall (time constant
100 ps) start at the same time, so a pulse of peak current I0 carries I0 times 95 ps. CLK
changes 2.1 ns after the pulse. A case is an upset when a storage node is on the wrong side
of VDD/2 2 ns after the pulse or 1 ns after that clock edge, or when Q crosses VDD/2 at any
time after the pulse.

.. list-table:: Search of one case
   :header-rows: 1
   :widths: 30 70

   * - Item
     - Value
   * - Ceiling
     - 1000 fC, tried first
   * - Case that holds at the ceiling
     - reports the ceiling and is no upset
   * - Case that upsets at the ceiling
     - counts in ``upsets_at_ceiling``, then 12 halvings of the bracket from 0.1 fC to the ceiling on a log scale
   * - Reported charge of such a case
     - the geometric middle of the last bracket, within 0.12% of the threshold and always below the ceiling
   * - Transients
     - 1 or 13 a case, each case in its own run folder, at most 4 cases at a time

``qcrit_min_fc`` is the least critical charge of the run. A run fails, and reports nothing,
when a storage node is off its level before the pulse, when the charge measured through a
sense source in series with the pulse differs from the asked charge by more than 1%, or
when ngspice gives no value for a measurement.

With ``--pairs`` the bench strikes both nodes of every pair of each latch at once, with the
same search and the same guards on each of the two sources. It takes several corners and
writes the study's tables with ``--table``. Hardening rules, section Pair strikes, describes
the study and its results.

Layout measurements
-------------------

spacing_dice runs ``basalt.measure.spacing`` on the drawn GDS and rings runs
``tech/hardening.drc`` on the routed showcase, both with no corners. Each reads
``$SIGNOFF_NETLIST`` and requires the nodes or the transistor count of the extracted netlist
in its own trace of the GDS. Hardening rules describes what each measures.
