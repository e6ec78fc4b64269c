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
       hb_dff_c2mos_x1 (Device study, section Chain of eight) and by the benches
       ``rate_c2mos`` and ``rate_dice`` on the extracted hb_sr8_c2mos and hb_sr8_dice in CI
       signoff (``benches/shift_register.py``, tested in ``tests/test_shift_register.py``).
   * - 4
     - The spacing fault moved a pair in the drawing only, and the plan aborted the build
       when model and drawing disagreed, so the fault could never be caught by a spec row.
     - high
     - The generator never aborts on the comparison; ``model_error_nm`` is a figure held by
       the spec row ``spacing_model``; the fault regenerates the cell and fails
       ``spec:dice_spacing``.
     - Built: the ``spacing_dice`` bench in ``signoff/hb.toml`` runs ``basalt.measure.spacing``
       on the drawn hb_dff_dice_x1, and CI signoff holds its figures to the spec rows
       ``dice_spacing`` and ``spacing_model``. The measurement's tests are in
       ``tests/test_measure_spacing.py``. The fault ``dice_pair_too_close`` moves the Activ
       and gates of two stacks in the drawing step only, its build regenerates the cell, and
       CI signoff's check ``faults`` requires ``spec:dice_spacing`` to fail on it.
   * - 5
     - signoff refuses a command bench that never reads ``$SIGNOFF_NETLIST``, and
       hb_showcase was no cell, so the layout-only benches could never give a value.
     - high
     - Both benches read the extracted netlist and require its nodes and device count in
       their own trace; hb_showcase is a ``row = false`` cell.
     - Built: the ``spacing_dice`` bench reads ``$SIGNOFF_NETLIST`` and fails when a node of
       the extracted netlist is missing from its own trace
       (``test_command_reads_signoff_netlist`` and ``test_failure`` in
       ``tests/test_measure_spacing.py``). The ``rings`` bench runs ``tech/hardening.drc`` on
       hb_showcase, a ``row = false`` cell, and requires as many enclosed channels as the
       extracted netlist has transistors (``tests/test_rings.py``).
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
     - Built: the guard gate of hb_dff_dice_x1 (stack ``XNGA XNGB`` and ``XPGA XPGB`` of its
       description), which CI signoff checks ``logic`` and ``arcs`` simulate. Not yet: the
       ``seu_dice`` bench that counts a Q crossing as an upset.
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
     - Built: the router of ``basalt/route.py`` and ``basalt/repair.py`` runs Metal1 and
       Metal2 in both directions and routes hb_dff_c2mos_x1 and hb_dff_dice_x1, whose in-cell
       Metal2 of inner nets stands under OBS (CI signoff checks ``drc``, ``lvs`` and ``lef`` on
       both). The uniform cut constraint gave way to the routing room of each column (review
       of the placer change, findings 28 to 32), tested in ``tests/test_room.py``, and the
       router is tested by ``tests/test_route.py`` and ``tests/test_repair.py``.
   * - 10
     - The trim rate run alone needed well over signoff's 30-minute limit a run, and the
       whole CI work came to over 75 minutes on 8 cores.
     - high
     - Storage nodes start by ``.ic``; brackets from Liberty; a k-section search with a fixed
       count of rounds run in parallel; ``minutes`` on the rate benches; searches bounded by
       count; the budget in core-minutes with a 2-core column.
     - Built: the CI log prints the time of each step (``.ci/run`` and the ``test`` target
       of the Makefile). The k-section search with a fixed count of rounds in ``basalt/rate.py``,
       with ``tests/test_rate.py`` for the bracket ends, used by the rate benches, which
       start every flop by ``.ic``, take their brackets from the Liberty and set ``minutes``.
       The CI log prints each step's time and the generation time of each cell and block.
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
       ``tech/hardening.toml``. hb_sr8_dice places eight DICE flops, each in a gap between
       taps, and routes with no violation (``make block``), and the ``rings`` bench holds
       hb_showcase to HR.3. Wide cells: second review, case 3.
   * - 13
     - The first placement objective (width plus summed net span) could not be proved
       optimal on a DICE-sized probe, and any status but OPTIMAL fails the generator.
     - high
     - Width through one shared-diffusion literal per neighbour pair, then the largest
       column cut at that width; no summed-span objective. The second stage now minimises
       the largest overuse of routing room instead of the largest cut.
     - Built: the two-stage CP-SAT placement in ``basalt/place.py``. Both stages end OPTIMAL
       within their conflict limits on hb_inv_x2 and hb_dff_c2mos_x1 in every build, and the
       placement report of each cell gives the conflicts against the limits. The tests are
       ``test_conflict_case_optimal_at_template_limits`` and ``test_refused_in_process`` with
       limits too low to reach OPTIMAL in ``tests/test_generate.py``, and
       ``test_same_source_places_the_same`` in ``tests/test_place.py``.

Second review
-------------

Every case below has its rule written into the design. A case whose part is not built yet
stands in ``signoff/pending``.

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
     - Built: the placer's HR.1 constraint and ``basalt.measure.spacing`` count the
       diffusion behind each hold device named in the cell's description. On the drawn
       hb_dff_dice_x1 each node's measured drain includes that piece, and the measured pairs
       equal the placement report's (``test_dice_flop_agrees_with_placement_report`` and
       ``test_hold_device_inner_piece_counts`` in ``tests/test_measure_spacing.py``; the
       ``spacing_dice`` bench in CI signoff).
     - ``drain_diffusion`` of HR.1 in ``tech/hardening.toml``, shown in Hardening rules,
       section HR.1.
   * - 3
     - Cells wider than the room between two fixed taps cannot be placed, and abutted wide
       cells with one central tap column each break HR.3. Rule: wide cells carry tap
       columns at both edges and at most HR.3's bound apart inside; they are placed first,
       and hb_tap is inserted in the remaining row spans.
     - Built. A cell wider than the room between two taps carries tap columns at its edges
       and every tap pitch from its left edge, and the block flow places it first with its
       left edge on a tap position (findings 24 and 25 of the trim flop review).
     - Row template, section Tap policy, with ``tap.widest_untapped_cell`` in
       ``tech/template.toml``.

Review of the router change
---------------------------

The shared design review of the router change found five faults. Each is fixed in the
routing step of the Row template document, section In-cell routing, and covered as follows.

.. list-table::
   :header-rows: 1
   :widths: 4 28 8 28 32

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 14
     - Negotiated routing left every net of hb_dff_dice_x1 in conflict, so every window was
       repaired, and every window was feasible with its outside free, so no widening was
       ever proved.
     - high
     - A negotiated pass that converges, then a left-to-right sweep with the repaired left
       held; a widening only on a window proved full; placement again with less room under
       the last window when a sweep ends with a clash and no proof.
     - hb_dff_dice_x1 routes by negotiation alone (``doc/runs/hb_dff_dice_x1.routing.txt``).
       ``test_full_window_widens_by_one_site_and_the_next_attempt_routes`` and
       ``test_sweep_left_with_a_clash_places_again_with_the_room_lowered_under_its_window`` in
       ``tests/test_repair.py``.
   * - 15
     - One attempt at the DICE flop took over four core-minutes against a budget of five
       for all cells.
     - high
     - The negotiated pass does the work, windows are at most 2.4 um, and a DICE-class flop
       has at most 3 core-minutes.
     - The CI log prints the time of each generated cell and of the whole library (step
       ``cells``).
   * - 16
     - Placing the stacks again after a widening gave the same width with a new order.
     - high
     - A widening keeps the order and flips and inserts one site at the window's most
       crowded boundary. The report gives each widening apart.
     - ``test_full_window_widens_by_one_site_and_the_next_attempt_routes`` checks the order,
       the flips and a width one site larger. Every routing report lists the widenings.
   * - 17
     - Window models built from sets gave other solutions under other hash seeds.
     - medium
     - Every model is built from sorted nets and resources.
     - ``test_window_solve_repeats_under_two_hash_seeds`` in ``tests/test_repair.py`` builds a
       cell that needs a window under two hash seeds and compares its LEF and reports, and
       ``test_library_views_repeat`` in ``tests/test_generate.py`` does so for the library.
   * - 18
     - Five widenings took a trim-sized flop past the room between two taps, and nothing
       gave it tap columns.
     - medium
     - A widening past ``tap.widest_untapped_cell`` stops the build and names the cell.
     - ``test_widening_past_the_widest_untapped_cell_stops_with_the_cell_named``, and
       ``test_cell_past_the_width_without_tap_columns_stops_with_its_name`` in
       ``tests/test_wide_cells.py``. A cell whose description allows tap columns is given them
       instead (second review, case 3).

Review of the rewritten router
------------------------------

The router was rebuilt against the shared design, with exact fills, landings, windows with
both sides kept and a placement order given by the description, so one fresh reviewer tried
to break it on copies of the project. Its faults, each shown with a case it ran, are below.

.. list-table::
   :header-rows: 1
   :widths: 4 28 8 28 32

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Two vias of one net on columns 60 nm apart overlapped into one cut 250 nm wide in
       hb_dff_dice_x1, which the kit's deck flags and the generator's check passed.
     - high
     - Two vias at different places may neither overlap nor come within V1.b, for one net
       too. The check holds every Via1 cut to its one size.
     - ``test_vias_closer_than_their_size_are_barred_for_one_net`` and
       ``test_overlapping_vias_fail`` in ``tests/test_route.py``; CI signoff check ``drc``
       on hb_dff_dice_x1.
   * - R2
     - A fill between a landing and a Metal2 node of one net made a Metal2 bridge 40 nm
       tall that the check passed.
     - high
     - A fill is allowed only where the two shapes and the fill keep the layer's width and
       spacing. The check holds every layer to its width.
     - ``test_every_fill_keeps_the_layer_width`` and ``test_narrow_metal_fails``.
   * - R3
     - Two nets whose shapes share an edge passed the check.
     - low
     - Nets that touch at all fail.
     - ``test_nets_that_touch_fail``.
   * - R4
     - With three rounds of negotiation, hb_dff_c2mos_x1 as it was before its resize for
       speed was widened to 10.08 um on a window proved full, though it routes at 9.6 um.
       The proof holds only for the routing kept left of the window.
     - medium
     - A window is proved full only when the largest window that ends at the same column is
       infeasible too with its right side free, and a piece that leaves across a free right
       edge is not refused for its area. The proof still rests on the routing kept left of
       that larger window.
     - ``test_full_proof_frees_the_kept_left_before_widening`` stays in as a listed miss:
       the case still widens. The flop as it was then is kept for it as the case
       ``tests/cases/c2mos_before_resize_listed``, in the order that the placer gave it
       before the routing room. The placer with the routing room places the same stacks at
       10.08 um (``tests/cases/c2mos_before_resize``).
   * - R5
     - Placing the stacks again cannot help a cell that keeps its listed order, and the
       placer's error named neither the cell nor the cause.
     - medium
     - A cell that keeps its listed order stops with the cell and the last window named, and
       every placer error begins with the cell's name.
     - ``test_cell_in_listed_order_is_not_placed_again`` in ``tests/test_repair.py`` and the
       refused placements of ``tests/test_generate.py``.
   * - R6
     - hb_dff_dice_x1 spends six sites of space and stands at 22.56 um, so one widening would
       take it past 23 um and stop its build.
     - medium
     - Not fixed. The flop routes by negotiation alone in every build. Its description
       allows no tap columns, so a widening past 23 um still stops it.
     - The routing report of hb_dff_dice_x1; ``review2:wide_cell_taps`` in
       ``signoff/pending``.
   * - R7
     - The committed views lacked the landings and the DICE flop, and the routing reports were
       never copied.
     - low
     - ``make views`` copies the routing reports, and the committed views are rebuilt.
     - CI signoff check ``rebuilt`` on ``doc/runs/*.routing.txt`` and the views.

Review of the block-ready cells
-------------------------------

The shared design review of the OpenROAD probe found four faults. Their fixes stand in the
Row template document, sections Pin access and Blocks, and are covered as follows.

.. list-table::
   :header-rows: 1
   :widths: 4 28 8 28 32

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 19
     - ``tapcell`` staggers its taps, so the edge rows got a tap every 11.5 um and left no
       room for a DICE flop.
     - high
     - ``flow/block.tcl`` places hb_tap itself at both row ends and at the core origin plus
       every 24 um in every row, and fails when the widest row cell does not fit the widest
       gap. ``flow/taps.py`` checks the routed DEF.
     - ``test_block_taps`` on the routed hb_sr8_c2mos, ``test_taps_fail`` with the cases
       ``taps_48um_apart``, ``taps_other_x`` and ``no_end_tap`` in ``tests/test_flow.py``.
   * - 20
     - A self-tapped cell over 23 um has no legal place between the taps.
     - high
     - A row cell wider than the gap fails the flow and the tap check with the cell named,
       unless its placement report lists tap columns of its own. Such a cell is placed
       first with its left edge on a tap position, in place of the taps it covers.
     - ``test_taps_fail`` with the case ``wide_cell`` and ``test_flow_refuses_wide_cell`` in
       ``tests/test_flow.py``, ``test_wide_cell_stands_on_a_tap_position`` and
       ``test_flow_refuses_a_self_tapped_cell_with_no_room`` in ``tests/test_flow_wide.py``.
   * - 21
     - A Via2 pad on a 0.20 um landing came within M2.b of other Metal2.
     - medium
     - Every signal pin has a landing that keeps 0.215 um to other Metal2 on its long sides,
       in the router's conflicts and in a pin-by-pin check of the drawing.
     - The pin rule cases of ``tests/test_route.py``; the block's detailed routing with no
       violation (``test_block_routes_clean``) and CI signoff check ``routed`` on
       hb_sr8_c2mos.
   * - 22
     - Strap via stacks on the rails came within M2.b of in-cell Metal2.
     - medium
     - Metal4 straps stand only over hb_tap cells.
     - CI signoff check ``routed`` (kit DRC and LVS of hb_sr8_c2mos).

Review of the fill cells' tie columns
-------------------------------------

hb_fill4 was given a pair of tap columns after the first routed block broke LU.d and LU.d1,
so one fresh reviewer tried to break that change on copies of the project, with the kit's
maximal deck on rows it assembled. Its faults are below.

.. list-table::
   :header-rows: 1
   :widths: 4 28 8 28 32

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - The block was placed and routed from the committed LEF of hb_fill4, which still lacked
       the columns' Metal1, and ``signoff run --only lef`` found two pieces of Metal1 under
       no PIN or OBS.
     - medium
     - ``make views`` copies the rebuilt LEF, and the block target depends on the committed
       LEF, so the block is built again.
     - CI signoff checks ``lef``, ``rebuilt`` and ``routed``.
   * - F2
     - The middle bars under logic cells pass LU.d and LU.d1 only because the deck grows the
       gate contacts, 0.14 um from the bars, as if they were ties. With the gate contacts
       taken out of the routed hb_sr8_c2mos, the deck flags the middle bars of two abutted
       flops about 10 um from the nearest tap column.
     - medium
     - Not fixed. A real tie on every middle bar at least every 12 um, by tie columns in the
       logic cells or by the flow, would remove the dependence. Either changes the template
       or the tap policy, whose 24 um pitch the DICE flop needs.
     - ``review3:middle_bar_ties`` in ``signoff/pending``.
   * - F3
     - ``tie_column = true`` in a copy of hb_inv_x2's description built without an error and
       drew nothing.
     - low
     - The key is refused on any cell that is not a fill cell.
     - ``test_tie_column_on_a_logic_cell_is_refused`` and
       ``test_fill_cell_with_tie_column_contacts_both_middle_bars`` in
       ``tests/test_generate.py``.
   * - F4
     - A run of hb_fill1 and hb_fill2 12 um long between two taps breaks LU.d and LU.d1.
     - low
     - Not fixed. OpenROAD fills each gap largest cell first, so a flow with hb_fill4 in
       ``fill.cells`` leaves at most one hb_fill2 and one hb_fill1 in a gap.
     - Nothing checks it in the flow.

Review of the faster C2MOS flop
-------------------------------

hb_dff_c2mos_x1 was resized for speed with its topology kept, and one fresh reviewer checked
the change against the requirements of the speed work on a copy of the built project. It
found the circuit sound. Hold at fast_1p32V_m40C, the area, the logic and arcs checks at four
corners, the planted D and CLK swap and the blocks all passed. Its faults lay in views and
figures left from the old flop.

.. list-table::
   :header-rows: 1
   :widths: 4 28 8 28 32

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - ``signoff run signoff/hb.toml --only rebuilt`` failed, because the committed datasheet
       still gave the old flop's area, clock capacitance, hold, clock to Q and leakage.
     - high
     - ``make docs`` rebuilt the datasheets, and they are committed with the cell.
     - CI signoff check ``rebuilt``.
   * - S2
     - The constraints of hb_sr8_c2mos and hb_showcase still carried the old flop's Liberty
       figures. With the corrected minimum input delay, ``flow.build_block hb_sr8_c2mos``
       reports 0.078 ns of hold slack instead of 0.100 ns.
     - medium
     - Both constraint files take the five figures of the new typical Liberty.
     - ``test_block_constraints_follow_the_typical_liberty`` in ``tests/test_flow.py``, for
       all three blocks.
   * - S3
     - The Device study, the Blocks document, the committed chain table and the speed rows
       of ``signoff/pending`` still gave the old flop's size and rates.
     - medium
     - The chain bench, the block benches and the upset bench were run again on the new
       cell, and each figure names its run.
     - ``test_device_study_quotes_the_committed_size_of_the_c2mos_flop`` in
       ``tests/test_views.py`` and ``test_committed_table_has_every_flop_at_every_corner``
       in ``tests/test_cell_chain.py``.
   * - S4
     - Nothing checked the widths of the hand estimate's path against the schematic. With the
       old widths, the loads and currents of the committed hand table give 417.9 ps, and the
       simulated 281.7 ps is 0.674 of that, just inside the bench's bound of 1/1.5.
     - low
     - Each stage of the path is traced in the schematic, from its node to the rail through
       the devices that the stage before switches on, and their widths are compared.
     - ``test_fall_path_names_the_devices_that_drive_each_node`` in
       ``tests/test_cell_chain.py``.

The reviewer also noted two effects that are not faults. The clock input of the flop grew from
3.2 fF to 4.4 fF at the typical corner, against 3.3 fF for sg13g2_dfrbp_1, so a clock net
of eight flops sees a slower edge. The leakage grew by about 40 % and stays below the kit
flop's.

Review of the trim flop change
------------------------------

The shared design review of the trim flop change found five faults, after a schematic probe
in which auxiliary drivers beside the write inverters slowed the DICE flop in both trim
states. Findings 24 and 25 are built with the cells that carry tap columns of their own.
Findings 23, 26 and 27 belong to the trim flop's rate bench and its planted fault, which
come with the flop's characterisation.

.. list-table::
   :header-rows: 1
   :widths: 4 28 8 28 32

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 23
     - A fault build that only generates the trim flop again leaves the merged GDS of
       hb_sr8_trim with the flop untouched, so rate_trim would measure the clean gain and
       trim_cb_tied_high could never be caught.
     - high
     - The fault's build merges the block's GDS again after the flop, and its cost counts in
       the faults budget.
     - Not built. ``release2:fault:trim_cb_tied_high`` and ``release2:hb_sr8_trim`` in
       ``signoff/pending``.
   * - 24
     - A trim flop of 28 to 31 um with tap columns only at its two ends holds rings of about
       28 um, past HR.3.
     - high
     - Tap columns at the left edge, every tap pitch from it and at the right edge, drawn by
       the generator. A stack that cannot stand between two columns stops the build with
       the cell named.
     - ``test_cell_just_past_the_widest_untapped_width_gets_columns_at_its_edges_and_every_pitch``,
       ``test_no_two_columns_stand_further_apart_than_the_gap_between_taps``,
       ``test_stack_too_wide_for_the_pitch_stops_with_the_cell_named`` and
       ``test_rings_deck_passes_the_wide_cell_and_fails_it_without_its_middle_column`` in
       ``tests/test_wide_cells.py``.
   * - 25
     - A Metal4 strap at a tap position lands its via stack on the Metal2 of a wide cell that
       covers it, and the flow's fit check refuses every block that holds a wide cell.
     - high
     - The columns hold no Metal2, the wide cell is placed with its left edge on a tap
       position, and cells with tap columns are left out of the fit check.
     - ``test_wide_cell_keeps_its_metal2_clear_of_every_column_site`` in
       ``tests/test_wide_cells.py``. ``test_wide_cell_stands_on_a_tap_position``,
       ``test_every_strap_over_the_wide_cell_lands_on_a_column``,
       ``test_taps_pass_on_the_wide_block``, ``test_taps_fail_with_the_wide_cell_one_site_off_the_pitch``
       and ``test_taps_fail_when_the_wide_cell_lacks_a_column`` in ``tests/test_flow_wide.py``.
   * - 26
     - Five rate searches at slow_1p08V_m40C, the fault copy's included, come to about 64
       core-minutes against 45 for the whole sign-off run.
     - high
     - Transients budgeted for each bench and corner, the trim-on search started from the
       trim-off result, and the fault copy running rate_trim alone.
     - Not built. The rate_trim rows of ``signoff/pending``.
   * - 27
     - A search bracket of 0.5 to 2 times the Liberty estimate narrowed to 1/64 leaves steps
       of about 2.3%, so a true gain of 1.15 can read 1.098 and fail.
     - medium
     - The trim-on search runs from the highest passing trim-off clock to 1.5 times it.
     - The trim study searches trim on this way (Device study, section Trim study). The
       bench is not built, ``review2:trim_gain_rounding`` in ``signoff/pending``.

Review of the placer change
---------------------------

The shared design review of the placer change found five faults, after a probe in which the
solver's order of the DICE flop never routed. Their fixes stand in the Row template document,
section Cells and placement, and are covered as follows.

.. list-table::
   :header-rows: 1
   :widths: 4 28 8 28 32

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 28
     - The uniform cut counted no net over the stacks of the listed C2MOS order where its
       negotiation left all six clashes, between 0.48 and 2.88 um.
     - high
     - The room of every column is read from the drawing. A net counts at every column it
       spans, terminal or not, and every gate net needs a way to a Metal2 column.
     - ``test_metal1_tracks_are_the_routers_free_nodes``,
       ``test_metal2_rows_are_those_a_join_leaves_the_router``,
       ``test_crossing_counts_agree_with_the_drawn_x`` and
       ``test_listed_c2mos_order_is_flagged_between_0_48_and_2_88_um`` in
       ``tests/test_room.py``.
   * - 29
     - An inserted site relieved nothing that the model read, so a site appeared only where
       HR.1 needed one.
     - high
     - A site counts in the width and lets the join of the end column beside it move into
       it, which opens Metal2 rows there, and gives a gate net a way out of its stack.
       ``space_after`` stays in the listed flops.
     - ``test_site_opens_rows_at_the_end_column_beside_it`` and
       ``test_gap_offers_every_free_track_and_one_metal2_column`` in ``tests/test_room.py``,
       ``test_sites_reach_past_the_spacing_of_a_row_without_them`` in
       ``tests/test_place.py``. Two inverters in series now place at 2.40 um and route with
       no window, where the uniform cut placed them at 1.92 um and a window proved that
       width full.
   * - 30
     - Placing again with a capacity one below the largest cut gave every column a cap of
       one, and sites proved by windows were dropped.
     - medium
     - The room is lowered by one only at the columns under the last window, and every site
       between two stacks so far stays as a least gap while they are neighbours.
     - ``test_room_is_lowered_only_at_the_given_columns`` in ``tests/test_place.py``,
       ``test_sweep_left_with_a_clash_places_again_with_the_room_lowered_under_its_window``
       in ``tests/test_repair.py``, ``test_replacement_keeps_a_proved_site`` in
       ``tests/test_room.py``.
   * - 31
     - Nothing showed that a free order of a DICE-class flop fits the generation budget.
     - medium
     - Both stages measured on hb_dff_dice_x1 and on a stack set of the trim flop's size
       (``tests/cases/trim_sized``) before ``ordered`` is removed.
     - Measured, and not met: see ``signoff/pending``, rows ``order:hb_dff_dice_x1`` and
       ``order:hb_dff_c2mos_x1``. Both flops keep their listed order.
   * - 32
     - A site at a shared boundary was drawn as a split 0.89 um wide while the model counted
       0.48 um, so pairs across it were drawn closer than predicted.
     - low
     - Sites only at boundaries that share no diffusion. A widening at a shared boundary
       still splits it and counts the split's own width.
     - ``test_site_is_refused_at_a_shared_boundary`` and ``test_node_pairs_hold_with_sites``
       in ``tests/test_room.py``; ``spacing_model`` in CI signoff.

Review of the placer as built
-----------------------------

One fresh reviewer read the requirements, the issue and the change, ran the placer on copies
of both flops with ``ordered`` and ``space_after`` removed, and showed seven faults, each
with a script that it ran. Five are fixed. P1 and P7 pull the vertical count in opposite
directions and stay open in ``signoff/pending`` under ``review4``, and both flops keep
their listed order while they do.

.. list-table::
   :header-rows: 1
   :widths: 4 28 8 28 32

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - P1
     - The model counts no join, via or landing against the Metal2 columns. The solver's
       order of hb_dff_c2mos_x1 at 10.08 um had no overuse and every gate reached, yet
       negotiation left 41 clashes there, where X, CLKB and CLKI could leave only through
       one break with no column a pitch clear of both joins beside it.
     - high
     - Not fixed. Counted as the shared design first wrote it, one column each, the listed
       orders fall 6 and 7 columns short though both route. A count that the router's
       graph confirms is the next step.
     - ``review4:vertical_room`` in ``signoff/pending``; rows ``order:hb_dff_c2mos_x1`` and
       ``order:hb_dff_dice_x1``.
   * - P2
     - One site beside two facing joins opened Metal2 rows for both, though the site's one
       column can take only one of them.
     - medium
     - One site moves one join. Where a single site faces two, the model chooses, and the
       count of a placement moves the join that leaves the smaller overuse. The gap's
       Metal2 columns are counted on the drawn gap.
     - ``test_one_site_moves_one_of_two_facing_joins`` and
       ``test_gap_offers_every_free_track_and_one_metal2_column`` in ``tests/test_room.py``.
   * - P3
     - Lowering the room by one under a window often left the placement as it was, and a
       second re-placement repeated the first.
     - medium
     - Each column under the window gets one less than the nets that crossed it, and a
       re-placement that gives the same placement stops the build with the window named.
     - ``test_sweep_left_with_a_clash_places_again_with_the_room_lowered_under_its_window``
       in ``tests/test_repair.py``.
   * - P4
     - The conflict limit held each solve, so a stage of twelve rounds could spend twelve
       limits, and the report gave more conflicts than its limit.
     - medium
     - Each solve gets what is left of its stage's limit, and a stage that has spent it
       stops the build.
     - ``test_refused_in_process`` with limits of 0 and 1 for each stage in
       ``tests/test_generate.py``; the report gives each stage's conflicts against its
       limit.
   * - P5
     - A site proved between two stacks held only with the same one on the left, so the
       mirrored order dropped it, and the test accepted that.
     - medium
     - The least gap holds while the two stand side by side in either order.
     - ``test_replacement_keeps_a_proved_site`` in ``tests/test_room.py``, both orders.
   * - P6
     - A widening that split a shared diffusion was not carried into the next placement,
       which shared the same pair again.
     - low
     - A split pair shares no diffusion while its stacks stand side by side.
     - ``test_replacement_keeps_a_split_apart`` in ``tests/test_room.py``.
   * - P7
     - The via rule finds CLKB and CLKI of the landed hb_dff_dice_x1 without a Metal2
       column at stack 0, though the flop routes with both vias on that gate column and
       A0 joined on other rows.
     - low
     - Not fixed. The rule is reported, not held, for a cell in its listed order.
     - ``review4:via_rule`` in ``signoff/pending``.

Review of the pair-strike change
--------------------------------

The shared design review of the pair-strike change found five faults, after a probe in which
neighbouring nodes of a DICE latch, struck together at opposite levels, upset at about half
the charge of the same-value pairs. The tests named below are in ``tests/test_seu.py``.

.. list-table::
   :header-rows: 1
   :widths: 4 28 8 28 32

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 33
     - HR.1 on a neighbour pair cannot bind at the landed widths, because the row template
       keeps every nMOS and pMOS diffusion at least 2.63 um apart, and a swapped n and p
       selection would pass unseen.
     - medium
     - The template's floor is stated, the halved charge is a known limit, and a measurement
       case whose collecting diffusions are under 2.5 um while the swapped ones are over it
       must fail.
     - The known limit is in the Hardening rules, section Pair strikes. The measurement of
       neighbour pairs is not built, ``pairs:collecting_diffusions`` in ``signoff/pending``.
   * - 34
     - The collecting diffusion was defined by net alone, which drops the piece behind each
       hold device and would pass dice_pair_too_close.
     - medium
     - A node's diffusion is every piece joined to it in its row, at any depth, through
       devices that conduct while its latch holds.
     - Not built for neighbour pairs, ``pairs:collecting_diffusions``. The same-value pairs
       keep today's measurement, and dice_pair_too_close is still caught in CI.
   * - 35
     - Taking sensitive pairs from the study would ease the same-value rule and break the
       guard gate's and the reset's use of the term.
     - medium
     - The sensitive pairs stay the same-value pairs. The study's neighbour pairs go into
       the description under their own name, node at 1 first, listed when they upset at
       either corner.
     - ``neighbour_pairs`` in the description of hb_dff_dice_x1,
       ``test_description_lists_every_neighbour_value_that_upsets_and_no_other``,
       ``test_unlisted_value_that_upsets_fails``,
       ``test_listed_value_that_holds_at_both_corners_fails`` and
       ``test_value_that_upsets_at_one_corner_only_is_listed``.
   * - 36
     - One rerun point cannot find a stale list, since a change confined to the master
       leaves the least pair, in the slave, where it was.
     - medium
     - A ceiling trial of every value that held, and each latch's least listed pair at
       0.95 and 1.05 times its figure, in pytest at typ_1p20V_25C.
     - ``test_study_is_not_stale_on_the_build``, 13 transients on the build's extracted
       netlist, with ``test_staleness_trials_are_the_holding_values_and_each_latchs_least_pair``,
       ``test_least_listed_pair_in_either_order`` and
       ``test_outcomes_other_than_the_studys_are_stale``.
   * - 37
     - The probe's deck dropped the bench's guards, so a doubled or reversed source would
       repeat in a rerun and pass.
     - medium
     - Every pair trial keeps the guards on each source, and one pair-strike charge is
       compared with a hand calculation or a simulation of another kind.
     - ``test_delivered_charge_just_outside_the_match_on_either_source_fails``,
       ``test_nodes_just_inside_their_levels_before_the_pulse_are_judged`` and
       ``test_pair_strike_guards_on_the_extracted_dice_flop``, which reverses and doubles
       one source. ``test_pair_critical_charge_against_a_hand_calculation`` compares the
       least pair's charge with a two-node hand model (Hardening rules, section Pair
       strikes).

Review of the tap columns
-------------------------

One fresh reviewer read the requirements and the change that gives wide cells tap columns
of their own, ran the generator and the block flow on copies, and showed five faults, each
with a script that it ran. W2 and W4 were found on an earlier state of the change and are
fixed in the state that landed. The tests named below are in ``tests/test_wide_cells.py``
unless another file is named.

.. list-table::
   :header-rows: 1
   :widths: 4 28 8 28 32

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - W1
     - With no empty site beside the inner column, N29 of ``tests/cases/wide_chain_long``
       could not leave its stack, because its only way past its neighbour's gate strap was a
       Via1 on the last Metal2 column before the column, and that place was taken. The
       router stopped with the net named, and no widening or placement ran.
     - high
     - ``tap.column_clearance`` empty sites on each side of an inner column. Not fixed is
       the rest. The placer's model does not see the columns, and a net that cannot reach
       its terminals stops the build where a widening might help. The DICE flop with a
       column every 12 um did not route in 600 s.
     - ``test_inner_column_keeps_its_clearance_from_every_stack`` and the drawn wide cells
       of ``tests/test_wide_cells.py`` and ``tests/test_flow_wide.py``. The DICE case is
       ``miss:route:dice_inner_column`` in ``signoff/pending``.
   * - W2
     - The right column could stand across a tap position, so half of the strap pair there
       missed the cell and the flow refused it.
     - medium
     - The right column starts on that tap position.
     - ``test_no_two_columns_stand_further_apart_than_the_gap_between_taps`` checks every
       tap position against every column at three pitches.
   * - W3
     - A widening at a boundary whose shared diffusion a column had split only split it
       again in the placement without columns, so the drawn cell did not change and a
       widening was spent.
     - medium
     - A widening there inserts a site as well (``place.widen_drawn``).
     - ``test_widening_at_a_boundary_that_a_column_split_adds_a_site_there`` and
       ``test_widening_elsewhere_is_the_plain_one``.
   * - W4
     - A stack moved past a column by whole sites could reach the next column at a short
       pitch.
     - low
     - A stack must fit between two columns and their clearance, or the build stops with
       the cell named.
     - ``test_stack_too_wide_for_the_pitch_stops_with_the_cell_named``.
   * - W5
     - The routing report gave the width without columns on its widening lines and the
       drawn width on its attempts.
     - low
     - Widening and placement lines give the drawn width.
     - ``test_widening_line_gives_the_drawn_width``, on the wide case drawn after one
       widening at its split boundary.

Review of the gates on a supply
-------------------------------

One fresh reviewer read the requirement and the change that routes a supply that a gate
takes, built cells with gates on either supply in both rows, and showed two faults, each with
a test that it ran.

.. list-table::
   :header-rows: 1
   :widths: 4 28 8 28 32

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - G1
     - Two pass devices with their gates on VDD, in a cell with no VDD diffusion, stopped
       inside the router with a message that named neither the device nor the reason.
     - medium
     - Such a gate is refused before drawing, with the device and its gate net named.
     - ``test_gate_on_a_supply_without_its_diffusion_is_refused_before_drawing`` in
       ``tests/test_gate_changes.py``, on ``tests/cases/gate_on_vdd_without_diffusion``.
   * - G2
     - A window with its right side free counts the rail's part of a routed supply as far
       away, though it has nodes inside the window, so the supply must reach the window's
       right edge. On c2mos_gate_vss_1 the window from 0.48 to 1.515 um asks that of VSS.
     - low
     - Not fixed. A part with nodes inside the window is to be left out of the far parts in
       ``repair.solve_window``. With that change the reviewer's window still ended INFEASIBLE
       and the cell still widened, so it is not the cause of that widening.
     - ``miss:route:supply_window`` in ``signoff/pending``. The reviewer's probe is not a
       test in the project yet.

Faults in the characterisation
------------------------------

Three faults of the Liberty were found by simulating it again, each shown with its figures.

.. list-table::
   :header-rows: 1
   :widths: 4 28 8 28 32

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - Races began from an operating point, so hold with D falling of hb_dff_dice_x1 at
       slow_1p08V_m40C read 121.2 ps, where two clock cycles gave 130.5 ps.
     - low
     - Races follow two clock cycles at a tighter tolerance.
     - ``tests/test_clocked_constraints.py``
   * - C2
     - The CLK pin's energy had no ``when``, so a tool counted it twice on an edge that
       moves Q.
     - low
     - No clock energy on a rising edge when D differs from Q.
     - ``tests/test_flop_energy.py``
   * - C3
     - Races followed only a toggle, so a held hb_dff_dice_x1 pushed out 10.02 % one band past
       its 42.68 ps setup, D falling, at slow_1p08V_m40C.
     - low
     - Races also run after a held level, and the larger limit stands.
     - ``tests/test_clocked_constraints.py``
