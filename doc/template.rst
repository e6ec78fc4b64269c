Row template
============

Every cell of the library is drawn on one row template. Its numbers live once, in
``tech/template.toml``, which the generator, the LEF writer and the hardening checks read.
The tables below are written from that file by ``python -m basalt.tables``, and this text
names the items without giving a number of its own. Lengths are in um, and heights are measured from
the row's bottom edge.

Site
----

.. include:: tables/template_site.rst

A cell is a whole number of sites wide. The placer's width is rounded up to the next site.

Metal1 and Metal2 tracks
------------------------

.. include:: tables/template_metal1.rst

.. include:: tables/template_metal2.rst

Metal1 tracks run horizontally from the row's bottom edge, so each row edge lies on a track,
and the rails take the tracks on the edges. The two blocked tracks are the ones next to
the rails. A wire on either would lie closer to its rail than ``metal1_space`` (M1.b)
allows, as the derived rows above show. The router uses the remaining tracks
between the rails. Metal2 tracks run vertically from the cell's left side, and a track on a
cell side is never used inside a cell.

Rails
-----

.. include:: tables/template_rails.rst

VSS at the bottom edge and VDD at the top edge are Metal1 across the full cell width,
labelled, and given in the LEF as pins with ``SHAPE ABUTMENT``. Each rail is contacted to
its rail bar once every ``bars.contact_pitch``.

In-cell routing
---------------

.. include:: tables/template_routing.rst

The router (``basalt/route.py`` and ``basalt/repair.py``) wires every net of a cell on a
graph of track nodes. Metal1 nodes lie where the Metal1 tracks cross the columns of the
cell's gates and diffusions and the Metal2 tracks of the block. Metal2 nodes lie where the
same columns cross every Metal1 track position, the two next to the rails included. Wires
run between neighbouring nodes in both directions on both layers, and a Via1 joins the two
layers at any Metal1 node, with each of its pads turned either way.

Every wire, node and via is a resource with the shapes it draws. The graph is built once
per attempt, and it holds three lists that the drawing obeys exactly.

- Two nets may not hold resources whose shapes come closer than the kit's spacing, or that
  touch.
- One net may hold two resources that face each other across a gap under the spacing. The
  gap is then filled when the route is drawn. This is allowed only where everything within
  spacing of the fill is already kept away by the two resources themselves, so a fill never
  brings a net closer to another. Every other close pair of one net is barred, and so are
  two vias closer than V1.b.
- A resource near a drawn terminal belongs to that terminal's net, and a resource near two
  nets, a rail or the cell side belongs to none.
- The router leaves VDD and VSS alone, since their diffusions reach the rails on their own
  Metal1. A supply that a gate takes is routed like any other net instead, with every piece
  of Metal1 joined to its rail as one terminal, so the gate is wired to a diffusion of that
  supply. A gate on a rail is a valid netlist, as the kit's decap cells show. A gate on a
  supply that no diffusion of the cell carries is refused before drawing, with the device
  named.

Routing runs in two passes.

1. Negotiated congestion routes every net, its terminals joined one after the other by the
   cheapest path (A* over the nodes). A resource costs its length, more for one that shuts
   out many others, and more for every rival net near it, by a pressure that grows each
   round, and for the clashes it has held in earlier rounds. The nets that clash are routed
   again each round. The pass ends when no net clashes, after ``routing.rounds`` rounds, or
   when its fewest clashes have not fallen for ``routing.patience`` rounds, and it keeps the
   round with the fewest clashes.
2. Where clashes remain, the cell is swept from left to right in windows of columns. Each
   window starts ``routing.window_margin`` left of the first clash and is routed exactly by
   CP-SAT on the same resources and the same three lists, with one worker, a fixed seed, the
   conflict limit ``routing.window_conflicts`` and the negotiated routing as a hint. The
   routing outside the window is kept on both sides, and the window's nets must join every
   part of each net that touches it. The window is tried at each of ``routing.window_sizes``
   in turn. Where the largest fails, the window of the first size is solved with the part
   to its right left free, each net needing only to reach the window's right edge. A
   solution there is kept, and the part to the right is negotiated again with everything up
   to the window held.

The exact model joins the parts of each net by a flow from one part to all others, and it
counts a resource only where it carries that flow or hangs on it. A Metal1 or Metal2 piece
under the least area is refused after the solve, and the window is solved again with the
piece forbidden unless one of its wires grows. Every model is built from resources and nets
in sorted order, so a build does not depend on Python's hash order.

A window solve that ends undecided (UNKNOWN) stops the build with the window and its nets
named. A window proved INFEASIBLE with its right side free is full. The cell is then
widened by one site at the window's most crowded stack boundary, the one with the most nets
crossing it and the lowest index on a tie, and routed again. The widening keeps the solved
order and flips, and a shared diffusion at that boundary is split, so no distance between two
nodes shrinks, HR.1 included. A sweep that ends with a clash and no window proved full
places the stacks again with the room lowered by one at the columns under the last window,
and every site between two stacks so far, widenings included, stays as a least number of
sites between them while they are neighbours. Widenings and placements are bounded by
``routing.widenings`` and ``routing.replacements``. A placement or widening that takes the
cell past ``tap.widest_untapped_cell`` gives it tap columns of its own (section Tap policy)
where its description allows them, and stops the build with the cell named where it does
not. Widenings and placements work on the row without the columns, and each attempt draws
them again.

After routing, the routes and their fills are drawn, and the drawn Metal1, Metal2 and Via1
are held to the kit's spacing, notches included, and to the least area. A failure there
stops the generator with the place of the fault. Every cell's routing report,
``doc/runs/NAME.routing.txt``, gives each attempt's width, the negotiated rounds and clashes,
each window with its side, status, conflicts and nets, each widening and placement, and the
width that routed.

Pin access
----------

.. include:: tables/template_pins.rst

Every signal pin gets its own Metal2 landing, which the router places as part of the pin's
net. A landing is a Via1 on the pin's Metal1 under a Metal2 wire one M2.d long
(``metal2_min_area`` over ``metal2_width``), centred on a Metal1 track and standing on a
Metal2 track of the block inside the cell. Other nets' Metal2 keeps
``pins.landing_side_clearance`` from its long sides and the ordinary spacing from its ends,
so that the block router can drop a Via2 at any Metal3 track inside it. A pin whose route
finds no landing stops the build with the cell and pin named.

After routing, the generator holds each pin's landing to this rule as drawn. The landing
must stand on a Metal2 track of the block, over a Via1 on the pin's Metal1, and the pin's
Metal2 on that track must reach M2.d. The landing is then widened by 5 nm on each long side,
as a Via2_YY pad would be, and all Metal2 of the cell must keep M2.b to it, notches
included. A pin that fails stops the build with the cell, the pin and the place named.

In the LEF, a pin holds all Metal1 and Metal2 of its net, the landing included. All other
in-cell Metal2, that of the cell's inner nets, stands under OBS.

Wells and implants
------------------

.. include:: tables/template_nwell.rst

.. include:: tables/template_psd.rst

- NWell runs from its bottom edge, below the middle ntap bar, to past the top of the VDD
  bar, and past both cell sides (NW.e at a row end), so a row end or a gap stays clean.
- The pSD of the VSS bar and of the middle ptap bar encloses each bar and runs past both
  cell sides (``bars.psd_past_side``, pSD.c1 at a row end).
- The pSD of the pMOS region spans the cell width between the middle ntap bar and the VDD
  bar. It is drawn only in cells with transistors, because hb_tap's ntap column crosses that span
  and pSD there would break pSD.d1 on its n+ Activ. Fill cells have no pMOS to enclose and
  draw none either.
- A tap column's ptap1 part carries its own pSD.

Guard bars
----------

.. include:: tables/template_bars.rst

Every row cell draws four Activ bars across its full width. They are a ptap1 bar under VSS and an
ntap1 bar under VDD, contacted to their rails, and a middle ptap1 bar and a middle ntap1 bar
between the nMOS and pMOS regions. The middle bars are uncontacted in ordinary cells, and they
reach their rails only through tap columns. Abutted cells join the bars into four
continuous bars along the row.

Devices, gates and gate contacts
--------------------------------

.. include:: tables/template_nmos.rst

.. include:: tables/template_pmos.rst

.. include:: tables/template_gate.rst

- nMOS Activ lies within the nMOS region, so its gates keep pSD.j from the VSS bar's pSD, and
  pMOS Activ lies within the pMOS region, so the pMOS-region pSD encloses its gates by
  pSD.i. The region bounds the finger width.
- Gates are straight vertical rectangles of GatPoly, never bent and never crossing a guard
  bar. A column's nMOS gate runs from below nMOS Activ into the nMOS gate-contact band, and
  its pMOS gate from the pMOS gate-contact band to above pMOS Activ. A gate is widened to
  ``gate.pad`` only where it holds its contact, which keeps ``poly_contact_to_activ``
  (Cnt.e) from the Activ.
- Because no gate crosses the middle bars, the nMOS and pMOS gates of one input are joined
  by a vertical Metal1 strap from one gate contact to the other, over the middle bars. A
  column whose two gates carry different nets gets a separate Metal1 stub on each contact.

Tap policy
----------

.. include:: tables/template_tap.rst

.. include:: tables/template_fill.rst

- hb_tap holds a ptap1 column from the VSS bar to the middle ptap bar and an ntap1 column
  from the middle ntap bar to the VDD bar, each contacted to its rail. With the bars, the
  columns close the guard rings, a p+ ring around every nMOS region and an n+ ring around
  every pMOS region.
- hb_tap is placed at both ends of every row and inserted every ``tap.pitch``, so no ring is
  longer between vertical sides than HR.3 allows (Hardening rules, section HR.2 and HR.3).
- Gaps left by the placer are filled with the fill cells, so the bars are never broken.
- hb_fill4 holds one pair of tap columns in its middle, like hb_tap's, set by the cell's
  ``tie_column`` key. Once a bar reaches a contact, the kit's latch-up rules LU.d and LU.d1
  allow it at most 6 um of Activ beyond that contact unless it belongs to a transistor's
  diffusion. A run of uncontacted fill cells between two taps broke them in the first routed
  block (``signoff run``, check ``routed``), and the columns keep every fill run within reach.
- A cell wider than ``tap.widest_untapped_cell`` does not fit between two taps, so it
  carries tap columns of its own and its description sets ``tap_columns = true``. A column
  stands at the cell's left edge, one every ``tap.pitch`` from it and one at its right edge.
  Each takes ``tap.sites`` sites and holds hb_tap's two columns with only the contact next
  to each rail, so that the Metal1 tracks cross it. The router keeps Metal2 out of its sites,
  where the block's strap vias land. The nets that cross an inner column do so on Metal1,
  and ``tap.column_clearance`` empty sites on each side of it leave them room to come down
  from Metal2. A stack that would come closer than that starts past the column by whole
  sites, and a diffusion shared there is split, so no distance between two nodes shrinks.
  The right column starts on the next tap position wherever it would otherwise stand
  across one. A stack too wide to stand between two columns stops the build with the cell
  named. The placement report lists the columns under ``tap_columns_um``.
- A cell with tap columns is placed in a block with its left edge on a tap position, so
  every Metal4 strap over it lands on one of its columns, and hb_tap fills the tap
  positions that it leaves free (Blocks, section Taps).

Cells and placement
-------------------

.. include:: tables/template_cells.rst

.. include:: tables/template_placement.rst

The placer (``basalt/place.py``) chooses the order, the flips, the shared diffusions and the
empty sites of the stacks with CP-SAT, on one worker with a fixed seed and a conflict limit
for each solve. Its model has four parts.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Part
     - What it holds
   * - order and sharing
     - One position and one flip for each stack. Neighbours share a diffusion where their
       facing terminals carry the same nets and their fingers are equally wide, and a
       diffusion break stands between them otherwise. Identical stacks keep their source
       order, and of a row and its mirror image only one is searched.
   * - sites
     - Up to ``sites_per_boundary`` empty sites at a boundary that shares no diffusion. Each
       site counts in the width.
   * - node-pair spacing
     - HR.1 between the drain diffusions of every sensitive pair, in nm from the geometry
       that the drawing uses, with the sites in the distances.
   * - routing room
     - The room at every terminal column of the row, described below.

Routing room
~~~~~~~~~~~~

The room of each kind of stack is read from the stack drawn alone by the generator's own
drawing code (``basalt/room.py``). Every terminal column, gate or contacted diffusion,
gives three figures.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Figure
     - Reading
   * - Metal1 tracks
     - Tracks whose wire keeps M1.b from every drawn shape at that column. A strap gate and a
       contacted diffusion beside it leave none, split gates leave the two middle tracks.
   * - Metal2 rows
     - Rows left open by the stack's output joins within a Metal2 pitch. A join runs on
       Metal2 from the highest track of its lower strip to the lowest track of its upper
       strip, so beside an inverter's output only the rows at 0.42, 4.20 and 4.62 um stay
       open.
   * - reopened rows
     - Rows that open when the join of an end column moves into an empty site beside it.

A net that has terminals on both sides of a column, in other stacks or in the same stack,
crosses it, unless it has a terminal within a Metal2 pitch of the column in that stack and
so reaches the column on its own metal. The nets crossing a column may not outnumber its
tracks and open rows, with the reopened rows added where a site stands beside the end
column. Every gate net also needs a way to a Metal2 column. It takes one at its own column
or at another column of its stack that no other net's join stands within a pitch of, at an
end column whose side shares no diffusion, or through a side of the stack that its Metal1
leaves by, where that side is neither shared nor the cell's edge. The ways are traced on
the drawing.

An empty site offers 9 Metal1 tracks and one Metal2 column (``room.gap``). No net needs
more tracks than that at a site, so a site relieves the room only through the joins and
gate nets beside it.

The design's first count of the Metal2 columns, one column for every join, every via onto a
gate and every pin landing, found the listed order of hb_dff_c2mos_x1 6 columns short and
that of hb_dff_dice_x1 7 columns short in a 3 um window, though both route, the DICE flop
without a window. Gate nets leave their stacks on Metal1 along their own tracks, which that
count cannot see, so the placer holds the way of each gate net instead.

Solving
~~~~~~~

The first stage minimises the cell width, the second keeps that width and
minimises the largest overuse of room at any column, which is negative where every column
has room to spare (down to ``-2``). Each stage is solved in rounds. A round holds the
crossing count only at the columns that earlier rounds overfilled, and its width bounds the
next round from below, so the first round whose solution overfills no column has found the
least width. The rounds of a stage are bounded by ``room_rounds``. Each solve must end
OPTIMAL within its conflict limit, and any other status stops the build with the solver's
status in the message.

A cell description may set ``ordered = true``. Its stacks then keep the order in which the
description lists them, the solver chooses only the flips and the shared diffusions, and no
site is inserted. A stack of such a cell may give ``space_after``, a number of empty sites
placed after it the way a widening places them. The room of such a cell is reported but not
held.

The placement report, ``doc/runs/NAME.placement.txt``, gives the order, the shared
diffusions, the sites and all inserted space at each boundary, the crossing count and room
of every column, the largest overuse, the gate nets without a Metal2 column, and each
stage's status and conflicts.

Kit rules
---------

.. include:: tables/template_rules.rst
