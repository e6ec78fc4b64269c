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

The router of ``basalt/route.py`` wires every net of a cell on the Metal1 tracks, the
Metal2 tracks and the columns of the cell's own gates and diffusions, in both directions on
both layers, with Via1 between them. It works by negotiated congestion. Each net is routed
in turn by the cheapest path over the track nodes, every resource that two nets would share
or bring closer than the kit's spacing becomes dearer round by round, and routing ends when
no two nets conflict. A cell whose nets still conflict after ``routing.rounds`` rounds fails
with the names of those nets, and a terminal that no free track reaches fails with its net.
Each via may turn its Metal1 pad and its Metal2 pad, so that stacked vias on neighbouring
tracks or columns keep their spacing.

After routing, the gaps and notches between pieces of one net are filled, and the drawn
Metal1, Metal2 and Via1 are held to the kit's spacing and least area. A failure there stops
the generator with the place of the fault.

Pin access
----------

Every signal pin can be reached by the block router in one of two ways.

- A pin whose net has no in-cell Metal2 covers a crossing of a Metal2 track inside the cell
  with a Metal1 track, with room there for a Via1 enclosed by Metal1 and for the via's
  Metal2 pad clear of all in-cell Metal2. The router draws the via's Metal1 pad, which is
  part of the pin, and keeps the via and its Metal2 pad free. The enclosures are the kit
  rules ``via1``, ``metal1_via1_enclosure``, ``metal1_via1_endcap``,
  ``metal2_via1_enclosure`` and ``metal2_via1_endcap`` (table `Kit rules`_).
- A pin whose net runs on in-cell Metal2 is given that Metal2 in the LEF as part of the
  pin, beside its Metal1, and the block router lands on it. This is the case for
  hb_inv_x2's output Y, whose nMOS and pMOS drains lie between the two gate straps of input
  A and are joined on Metal2.

All other in-cell Metal2, that of the cell's inner nets, stands under OBS.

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
- A cell wider than ``tap.widest_untapped_cell`` does not fit between two taps.
  Such a cell carries tap columns of its own at both its edges, and inside it no two tap
  columns are further apart than HR.3's bound. Wide cells are placed first, and hb_tap is
  then inserted in the row spans that remain. No such cell is built yet.

Cells and placement
-------------------

.. include:: tables/template_cells.rst

.. include:: tables/template_placement.rst

The placer (``basalt/place.py``) runs CP-SAT in two stages with these settings. Each must
end OPTIMAL within its conflict limit, and any other status stops the build with the
solver's status in the message.

Kit rules
---------

.. include:: tables/template_rules.rst
