Design review
=============

The design review of the basalt-flop architecture hunted three kinds of failure across the
whole design, in ordinary operation, at limits and mode changes, and in the budgets. Each
finding came with a failing case and a fix in the architecture. The table names the test or run that covers each
fix, or, where none exists yet, the part of the library that will cover it. "CI signoff" is
the run ``signoff run signoff/hb.toml`` that CI makes.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 20 10 26 40

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The widest fingers broke the implant rules: nMOS Activ reaching too low sat too close
       to the VSS bar's pSD (pSD.j), pMOS Activ reaching too high was enclosed too little by
       pSD (pSD.i), both in the kit's deck on a drawn strip; and a wire on the track next to
       a rail was too close to it (M1.b).
     - high
     - nMOS and pMOS Activ regions narrowed to keep pSD.j and pSD.i; Metal1 tracks 1 and 11
       blocked.
     - CI signoff: check ``drc``, item ``hb_inv_x2`` (the widest-finger inverter, drawn
       between hb_tap cells with a tap at both ends), and check ``abutment`` (rows of
       hb_inv_x2, hb_tap and the three fill cells).
   * - 2
     - Bars, NWell and pSD ended flush at the cell sides, so every row end and every
       placement gap broke pSD.c1 and NW.e, and a gap opened the rings.
     - high
     - NWell and the bars' pSD run past both cell sides; the fill cells moved to release 1.
     - CI signoff: check ``drc`` (hb_inv_x2 between hb_tap cells, so each tap ends a row)
       and check ``abutment`` (rows of hb_inv_x2, hb_tap, hb_fill1, hb_fill2 and hb_fill4).
   * - 3
     - The rate bench's pass test was one edge late, so a correct chain failed every period
       and no rate row had a value.
     - high
     - The capture edge is edge 1; Q7 is 0, 1, 0 after edges 7, 8, 9.
     - Built: the criterion in ``basalt/rate.py``, with ``tests/test_rate.py`` passing an
       ideal 8-stage chain and failing 7 and 9 stages, used on the schematic chain of
       hb_dff_c2mos_x1 (Device study, section Chain of eight). Not yet: the rate benches of
       the shift-register blocks.
   * - 4
     - The spacing fault moved a pair in the drawing only, and the plan aborted the build
       when model and drawing disagreed, so the fault could never be caught by a spec row.
     - high
     - The generator never aborts on the comparison; ``model_error_nm`` is a figure held by
       the spec row ``spacing_model``; the fault regenerates the cell and fails
       ``spec:dice_spacing``.
     - Not yet: the ``spacing_dice`` bench and the ``dice_pair_too_close`` fault.
   * - 5
     - signoff refuses a command bench that never reads ``$SIGNOFF_NETLIST``, and
       hb_showcase was no cell, so the layout-only benches could never give a value.
     - high
     - Both benches read the extracted netlist and require its nodes and device count in
       their own trace; hb_showcase is a ``row = false`` cell.
     - Not yet: the ``spacing_dice`` and ``rings`` benches reading ``$SIGNOFF_NETLIST``, and
       hb_showcase as a ``row = false`` cell.
   * - 6
     - Swapping D and CLK on the ``.subckt`` line changes nothing, because signoff
       instantiates a cell in its schematic's port order, so logic still passes.
     - high
     - The patch swaps the nets inside the schematic body and regenerates the cell; it must
       fail logic.
     - Built: the fault ``d_clk_swapped`` in ``signoff/hb.toml``. Its patch swaps D and CLK in
       the body of hb_dff_c2mos_x1's schematic and its build regenerates the cell, and CI
       signoff's check ``faults`` requires ``logic`` to fail on it.
   * - 7
     - A hit on the slave node that drives Q left every node correct after recovery, yet Q
       was wrong for about half a period, and the bench did not count it.
     - medium
     - Q through a C-element guard gate fed by both nodes of one slave pair; any Q crossing
       of VDD/2 after the pulse counts as an upset.
     - Not yet: the guard gate of hb_dff_dice_x1 and the ``seu_dice`` bench.
   * - 8
     - With two trim pins, tying CB high left the CC-gated nMOS half of each auxiliary
       driver on, enough to keep trim_gain above its limit, so the fault was missed.
     - medium
     - One trim pin, CB; cc is made from it inside the cell.
     - Not yet: hb_dff_dice_trim_x1 and the ``trim_cb_tied_high`` fault.
   * - 9
     - Metal1 alone cannot route a DICE latch: more nets cross the cut between a sensitive
       pair's nodes than there are free Metal1 tracks over a contacted column.
     - high
     - In-cell Metal2 under OBS; the number of nets across each column boundary held to the
       free tracks as a placement constraint.
     - Built: the negotiated-congestion router of ``basalt/route.py`` runs Metal1 and
       Metal2 in both directions and routes hb_dff_c2mos_x1, whose in-cell Metal2 of inner
       nets stands under OBS (CI signoff checks ``drc``, ``lvs`` and ``lef`` on it). The cut
       constraint of ``basalt/place.py`` is tested by ``test_capacity_at_least_cut_places``
       and ``test_capacity_below_least_cut_refused`` in ``tests/test_place.py``, and the
       router by ``tests/test_route.py``.
   * - 10
     - The trim rate run alone needed well over signoff's 30-minute limit a run, and the
       whole CI work came to over 75 minutes on 8 cores.
     - high
     - Storage nodes start by ``.ic``; brackets from Liberty; a k-section search with a fixed
       count of rounds run in parallel; ``minutes`` on the rate benches; searches bounded by
       count; the budget in core-minutes with a 2-core column.
     - Built: the CI log prints the time of each step (``.ci/run`` and the ``test`` target
       of the Makefile). The k-section search with a fixed count of rounds in ``basalt/rate.py``,
       with ``tests/test_rate.py`` for the bracket ends. Not yet: the rate benches that use it.
   * - 11
     - With the kit's ``.spiceinit`` ngspice starts two threads a run, and a full worker pool
       ran several times slower.
     - medium
     - ``set num_threads=1`` in every run folder's ``.spiceinit`` and in ``[spice] init``.
     - Built: ``set num_threads=1`` in ``[spice] init`` of ``signoff/hb.toml`` and in the
       ``.spiceinit`` of every run folder of the project's benches (``basalt/ngspice.py``).
       ``test_ngspice_of_a_run_has_one_thread`` in ``tests/test_characterise.py`` reads the
       thread count of a characteriser run's ngspice from ``/proc`` while it runs.
   * - 12
     - The trim flop did not fit between taps, since a cell that wide was to carry its own
       tap column while the taps stood closer than the cell.
     - medium
     - Wider tap pitch and HR.3 bound; a cell too wide for the gap between taps carries its
       own tap columns.
     - Built: the tap pitch (``tap.pitch``) in ``tech/template.toml`` and HR.3's bound in
       ``tech/hardening.toml``. Wide cells: second review, case 3.
   * - 13
     - The first placement objective (width plus summed net span) could not be proved
       optimal on a DICE-sized probe, and any status but OPTIMAL fails the generator.
     - high
     - Width through one shared-diffusion literal per neighbour pair, then the largest
       column cut at that width; no summed-span objective.
     - Built: the two-stage CP-SAT placement in ``basalt/place.py``. Both stages end OPTIMAL
       within their conflict limits on hb_inv_x2 and hb_dff_c2mos_x1 in every build, and the
       placement report of each cell gives the conflicts against the limits. The tests are
       ``test_conflict_case_optimal_at_template_limits`` and ``test_refused_in_process`` with
       limits too low to reach OPTIMAL in ``tests/test_generate.py``, and
       ``test_same_source_places_the_same`` in ``tests/test_place.py``.

Second review
-------------

Every case below has its rule written into the design, while the part that carries it is
not built yet, so each case stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 40 18 38

   * - No.
     - Case and rule adopted
     - Status
     - Where the rule stands
   * - 1
     - Search rounding can lift trim_gain over its limit. Each search reports its highest
       passing step, so a trim-off limit just under a step is rounded down a whole step
       while the trim-on limit may land on a step, and the ratio can pass the trim_gain row
       though the true gain misses it. Rule: trim_gain is the highest passing clock with
       trim on divided by the lowest failing clock with trim off.
     - Rule written into the design; the rate_trim bench is not built yet; stands in
       ``signoff/pending`` as ``review2:trim_gain_rounding``.
     - The rate_trim bench in Benches, section Shift rate.
   * - 2
     - HR.1 missed stack diffusions joined to a storage node in hold: the diffusion between
       an off data device and the on clock device is a net of its own after extraction, so
       two such stacks facing each other could sit closer than HR.1 while the nodes' drains
       keep it. Rule: a node's drain diffusion includes every stack diffusion joined to it
       through a clock device that is on in hold, in both the solver and the measurement.
     - Rule written into the design; the solver's HR.1 constraint and
       ``basalt.measure.spacing`` are not built yet; stands in ``signoff/pending`` as
       ``review2:clocked_stack_diffusion``.
     - ``drain_diffusion`` of HR.1 in ``tech/hardening.toml``, shown in Hardening rules,
       section HR.1.
   * - 3
     - Cells wider than the room between two fixed taps cannot be placed, and abutted wide
       cells with one central tap column each break HR.3. Rule: wide cells carry tap
       columns at both edges and at most HR.3's bound apart inside; they are placed first,
       and hb_tap is inserted in the remaining row spans.
     - Rule written into the design; no wide cell and no such placement is built yet;
       stands in ``signoff/pending`` as ``review2:wide_cell_taps``.
     - Row template, section Tap policy, with ``tap.widest_untapped_cell`` in
       ``tech/template.toml``.
