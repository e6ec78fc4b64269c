Blocks
======

The blocks are placed and routed arrangements of the library's row cells. They show that the
cells place, route and pass the kit's DRC and LVS in rows, and they are the circuits on which
the shift rate and power of the flops are measured after extraction.

Design
------

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Block
     - Content
   * - hb_sr8_c2mos
     - 8 hb_dff_c2mos_x1 in a chain, clocked through two hb_inv_x2
   * - hb_sr8_dice
     - 8 hb_dff_dice_x1 in a chain, clocked through two hb_inv_x2
   * - hb_showcase
     - hb_dff_c2mos_x1, hb_dff_dice_x1, hb_dff_c2mos_x1 and hb_dff_dice_x1 in a chain, clocked
       through two hb_inv_x2, so that every row cell of the library with devices stands in it.
       It is the routed block of the sign-off.

Every block has the same ports.

.. list-table::
   :header-rows: 1
   :widths: 15 15 70

   * - Port
     - Direction
     - Function
   * - D
     - input
     - data into the first flop
   * - CLK
     - input
     - clock, buffered by two inverters so that the flops see the port's polarity
   * - Q
     - output
     - Q of the last flop
   * - VDD, VSS
     - supply
     - Metal4 straps over the tap cells

Each block is a structural Verilog netlist in ``blocks/``, and its timing constraints are
``flow/BLOCK.sdc``. The constraints state the driver of D and the reader of Q as a flop of
the same clock, with the input delay taken from the typical Liberty's clock-to-Q and the
output delay from that flop's setup and hold.

Flow
----

``python3 -m flow.build_block BLOCK --out DIR`` runs the steps below and prints the time of
each. It stops at the first step that fails. The netlist and constraints are
``blocks/BLOCK.v`` and ``flow/BLOCK.sdc`` unless ``--netlist`` and ``--sdc`` name others, and
a missing one stops the flow before its first step.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Step
     - Work
   * - place and route
     - ``flow/block.tcl`` in OpenROAD: floorplan on hb_core rows, self-tapped cells (Taps
       below), hb_tap at both row ends and every 24 um at the same x in all rows, rails and
       straps, global and detailed placement, fill with hb_fill1, hb_fill2 and hb_fill4,
       global routing and 10 iterations of detailed routing on Metal2 to Metal4. Any
       detailed-route violation left fails the step.
   * - taps
     - ``flow/taps.py`` reads the DEF and checks the taps at both row ends, every gap between
       taps against the 23.04 um room, the same tap x in every row and every cell's width
       against the room, with the tap columns of a self-tapped cell counted as taps
   * - gds
     - ``flow/merge_gds.py`` writes the block GDS from the DEF and the cells' GDS
   * - schematic
     - Yosys ``write_spice`` writes the block's schematic from its Verilog. The flow then
       gives each instance its Verilog name, because Yosys numbers them
   * - timing
     - OpenSTA times the routed netlist with the SDC and parasitics estimated from the global
       routes, reports the paths from every input port that is neither a clock nor a supply,
       and fails on negative setup or hold slack

Rows, utilisation and placement density are set by the environment variables ``ROWS``,
``UTILISATION`` and ``PLACE_DENSITY`` of ``flow/block.tcl``. All three blocks use the defaults
of 3 rows and a utilisation of 0.50. ``LEFS`` names LEF files of cells outside ``lef/``, and
``REPORTS`` the folders of the cells' placement reports, ``build/gds`` by default. The taps
step reads the same two settings.

The taps are placed before global placement, so the placer measures the utilisation on the
core less the taps, which lies a few hundredths above ``UTILISATION``. The flow prints that
figure and sets the density to the larger of 0.70 and the figure plus 0.05, rounded up to a
hundredth. A ``PLACE_DENSITY`` below the figure stops the flow with both numbers, because the
global placer would otherwise raise the density by itself (GPL-0302). The three blocks have
about 0.53 and are placed at 0.70.

An hb_dff_dice_x1 is 22.56 um wide and fills one gap between taps, so no two share a gap.
Before placement the flow counts the cells wider than half the room and matches them with
the widest gaps, and it fails with the count of gaps that would be needed when they are too
few. hb_sr8_dice at the defaults has 5 gaps in each of its 3 rows for its 8 DICE flops. At a
utilisation of 0.90 it would have 6 gaps wide enough, and the flow stops there.

Taps
----

The flow places hb_tap at both ends of every row and every 24 um from the core's left edge,
at the same x in all rows. A VDD and a VSS strap on Metal4 stand over each of these tap
positions, on the left and right half of the tap, because the tap holds no Metal2 for their
via stacks to meet.

A cell wider than the 23.04 um between two taps carries tap columns of its own (Row
template, section Tap policy), and its placement report lists their x in a line
``tap_columns_um``. The flow treats such a cell as self-tapped and places it before hb_tap,
fixed, with its left edge on a tap position and in its row's orientation, never mirrored in
x. The self-tapped cells are taken widest first and then by name. Each goes to the leftmost
tap position, in the lowest row, where it ends inside the core, clears the other
self-tapped cells and has one of its columns at every tap position that it covers. hb_tap is
placed only at the tap positions left free. The straps stay at every tap position, so each
strap over a self-tapped cell lands on one of its columns, which hold no Metal2. The flow
stops with the cell's name when no position holds it or when its listed columns would miss
a strap. A self-tapped cell is left out of the check that the widest row cell fits a gap and
out of the gap matching of wide cells, and it counts with the taps as fixed area in the
placement density. A wide cell whose report lists no columns fails the fit check.

``flow/taps.py`` reads the same reports and counts each column of a self-tapped cell as a
tap in the gap check. It fails a cell whose listed columns are not at its left edge, every
24 um from it and at its right edge less the tap width, whose report gives another width
than its LEF, or which stands off the tap pitch, mirrored in x or under an hb_tap. A missing
report or one without the line fails as a wide cell with no columns of its own, and a report
that cannot be read stops the check.

The test block hb_wide_chain in ``tests/cases/flow`` holds the 28.32 um test cell of
``tests/cases/wide_chain_long``, with columns at 0, 24 and 27.36 um, between two
hb_dff_c2mos_x1. In ``tests/test_flow_wide.py`` the flow places the cell at the core's left
edge in the lowest row, over the tap positions at 0 and 24 um, and routes the block with no
violation. The rings bench then finds no violation on the merged GDS and an enclosed channel
for each of its 120 transistors.

Place and route
---------------

.. list-table:: Place and route at the defaults, each block in its own run of ``flow.build_block`` by ``make -j3 block`` on four cores
   :header-rows: 1

   * - Block
     - Size (um)
     - Detailed-route violations after 10 iterations
     - Place and route (s)
     - Setup and hold slack, typical (ns)
   * - hb_sr8_c2mos
     - 71.04 by 25.20
     - 0
     - 6
     - 0.534, 0.076
   * - hb_sr8_dice
     - 132.48 by 25.20
     - 0
     - 21
     - 0.602, 0.128
   * - hb_showcase
     - 57.12 by 25.20
     - 0
     - 23
     - 0.691, 0.133

Most of the routing time of the two blocks with DICE flops goes into the router's pin access
analysis of hb_dff_dice_x1. signoff's routed check passes on hb_showcase with every row cell
as now drawn, DRC clean in the kit's KLayout deck and 160 devices matched by LVS. On
hb_sr8_dice the same check finds no DRC violation and matches 408 devices.

Each block's schematic lists its instances under their Verilog names, so the extracted
netlist names a net ``n`` of the instance ``stage0`` as ``xstage0_n``. The benches set the
storage nodes of each flop by those names.

Benches
-------

``benches/shift_register.py`` runs on the extracted netlist of an 8-flop block. ``rate``
gives ``fmax_mhz`` by the shift-rate criterion of Benches, section Shift rate, and
``power`` gives ``power_uw`` as Benches, section Power, describes.

The rate bracket runs from 0.5 to 2.0 times 1 / (clock-to-Q + setup) of the block's flop in
the corner's Liberty, both read at 0.05 ns slews and clock-to-Q at one flop's D load. Three
rounds of three trials then narrow it to 1/64 of its width. Each trial runs 1 period before
the capture edge and 8 after it, and reads Q 0.05 periods before edges 8, 9 and 10. Q is
loaded with the Liberty input capacitance of the flop's D.

Before the search the bench learns the level of each storage node while the flop stores 0
from a write sequence on the flop's schematic, the same sequence that the single-event bench
uses.

The power bench runs 16 cycles at 200 MHz after the capture edge and reports the supply
current's average times VDD. It also gives ``power_hand_uw``, the switched capacitance times
VDD squared times 200 MHz. The switched capacitance counts every clock net of the block once
a cycle and every other inner net once in 16 cycles, as the single 1 takes each node up and
down once. A net's capacitance is its extracted wiring capacitance, the gate width on it
times the gate capacitance per width of hb_inv_x2 (its Liberty input capacitance over its
gate width), and the junction capacitance of the drain and source areas and perimeters on it
at zero bias. At the typical corner the bench fails when the two differ by more than a
factor of 1.4, which catches a factor of 2 in either.

Running
-------

The blocks are built into ``build/block/BLOCK`` by ``make block``, and signoff extracts them
with the cells. Under signoff the benches are ``[[bench]]`` entries of the sign-off
configuration. By hand they run as

.. code-block:: sh

   python3 benches/shift_register.py rate hb_sr8_dice --netlist build/extracted/hb_sr8_dice.spice --corner slow_1p08V_m40C
   python3 benches/shift_register.py power hb_sr8_c2mos --netlist build/extracted/hb_sr8_c2mos.spice --corner typ_1p20V_25C
   python3 benches/shift_register.py reference --corner typ_1p20V_25C

The last line searches the reference chain described below.

Results
-------

The rates of both blocks below come from the benches rate_c2mos and rate_dice in
``signoff run signoff/hb.toml`` on the build whose placer holds the routing room, in which
hb_dff_dice_x1 has its guard gate turned, and the power of both from the power command above
at each corner on the same build. The kit's figures
come from the reference command above. Each rate is the highest passing clock of its search, and the next trial
above it failed about 3% higher.

.. list-table:: Highest shift rate (MHz) and supply power at 200 MHz (uW)
   :header-rows: 1

   * - Corner
     - hb_sr8_c2mos
     - hb_sr8_dice
     - sg13g2_dfrbp_1, ideal wiring
     - hb_sr8_c2mos power
     - hb_sr8_dice power
     - sg13g2_dfrbp_1 power
   * - typ_1p20V_25C
     - 2329
     - 1700
     - 2906
     - 83.9
     - 130.9
     - 47.6
   * - slow_1p08V_125C
     - 1466
     - 1049
     - 1758
     - 67.3
     - 105.4
     - 38.4
   * - slow_1p08V_m40C
     - 1449
     - 1044
     - 1648
     - 67.8
     - 106.1
     - 38.4

The specification asks for at least 1000 MHz of hb_sr8_c2mos and 800 MHz of hb_sr8_dice at
these three corners. The hand figure of the power bench is 84.0 uW for hb_sr8_c2mos and
135.9 uW for hb_sr8_dice at the typical corner, within 0.1% and 4% above the simulated power.
hb_sr8_c2mos draws about a quarter more power than before its flop was resized for speed,
since the larger clock inverters of every flop switch on each cycle.

The sg13g2_dfrbp_1 chain is a reference with ideal wiring. It is the kit's flop from its
extracted cell netlist, eight in a chain with ideal wires, clocked straight from the source
with no clock buffer and loaded by a ninth flop. It starts at 0 by its reset, released
before the capture edge, and is searched with the same criterion between 500 and 4000 MHz.
Its power includes the ninth flop and leaves out the charge of the clock input, which the
source supplies. The blocks' figures include their clock buffer, their routed wires and
their extracted parasitics.
