Benches
=======

Every figure of the specification comes from a ``[[bench]]`` of ``signoff/hb.toml``, which
signoff simulates on extracted netlists at the corners the specification row names. No bench
is built yet, and each specification row stands in ``signoff/pending`` until its bench is.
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
single 1 is clocked in. The capture edge counts as edge 1. A clock period passes when Q7 is 0
after edge 7, 1 after edge 8 and 0 after edge 9. The search bracket comes from the Liberty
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

A double-exponential current pulse (an ngspice EXP source with 5 ps rise and 100 ps fall) is
injected into one labelled storage node of the extracted cell while its latch holds, for
every storage node and both stored values. The critical charge is searched up to a 1000 fC
ceiling with a fixed count of steps. A case is an upset when any storage node is wrong 2 ns
after the pulse or after the next clock edge, or when Q crosses VDD/2 at any time after the
pulse.

Layout measurements
-------------------

spacing_dice runs ``basalt.measure.spacing`` on the drawn GDS and rings runs
``tech/hardening.drc`` on the routed showcase, both with no corners. Each reads
``$SIGNOFF_NETLIST`` and requires the nodes or the transistor count of the extracted netlist
in its own trace of the GDS. Hardening rules describes what each measures.
