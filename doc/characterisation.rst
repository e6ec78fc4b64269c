Characterisation
================

``python -m basalt.characterise`` writes the Liberty of the library at the four corners of
``signoff/hb.limits.toml``, as ``build/lib/hb_sg13g2_CORNER.lib``. It simulates the netlists
that ``signoff extract`` writes from the drawn cells, the very netlists that the ``arcs``
check of signoff simulates again, with the same device models. ``make views`` copies the
files into ``lib/``, and the ``rebuilt`` check compares the committed files with the ones
just built, within 1 % on every figure. The same inputs give byte-identical files.

The kit's flop sg13g2_dfrbp_1 is characterised in the same runs, for the datasheets that
compare hb_dff_c2mos_x1 with it. Its file, ``build/reference/sg13g2_dfrbp_1_CORNER.lib``, is
neither committed nor part of the library.

Command
-------

``make`` runs ``make extract`` and then ``make characterise``, and CI runs both with every
build. ``make extract`` needs the GDS of ``make cells``.

.. list-table::
   :header-rows: 1
   :widths: 35 65

   * - Command
     - What it does
   * - ``signoff extract signoff/hb.toml``
     - writes ``build/extracted/CELL.spice`` for every cell with a layout, flat, in the
       schematic's port order
   * - ``signoff extract signoff/hb.toml sg13g2_dfrbp_1``
     - writes the kit flop's netlist the same way
   * - ``python3 -m basalt.characterise``
     - runs every cell at every corner, writes the Liberty, and prints the count of ngspice
       runs and the time taken

.. list-table:: Options of python -m basalt.characterise
   :header-rows: 1
   :widths: 25 75

   * - Option
     - Meaning
   * - ``--cells NAME ...``
     - cells to run, default the ``[library]`` cells of ``signoff/hb.toml`` and sg13g2_dfrbp_1
   * - ``--corners NAME ...``
     - corners of ``signoff/hb.limits.toml`` to run, default all
   * - ``--netlists DIR``
     - folder of the extracted netlists, default ``build/extracted``
   * - ``--out DIR``
     - folder of ``lib/``, ``reference/`` and the run folders, default ``build``
   * - ``--jobs N``
     - workers, default and upper bound the core count
   * - ``--most-steps N``
     - steps of each setup and hold search after both ends of its bracket, default 16

Pins, directions and functions come from ``cells/NAME.toml`` and the flop's ``ff`` group
from its ``[ff]`` table. The area is the size in ``lef/NAME.lef``. A netlist that is missing,
that lacks its ``.subckt`` or ``.ends``, that holds a line other than a device, capacitor or
resistor, or whose ports differ from the schematic's fails the run. The kit flop's reset
``RESET_B`` is held high and its ``Q_N`` is left open and out of its Liberty.

Runs
----

Each run is one ``ngspice -b`` in a folder of its own under
``build/characterise/CORNER/CELL/``, with the kit's ``.spiceinit`` and ``set num_threads=1``
added, a ``corner.inc`` with the ``.lib`` line of ``cornerMOSlv.lib`` at section
``mos_PROCESS`` and the ``.temp`` line, the deck and its ``ngspice.log``. A pool no larger
than the core count runs the folders, one run a worker. A run holds several transients,
one after the other: the deck changes the input waveforms and the loads by ``alter`` between
them. Each figure is printed as a ``name = value`` line, and a run that misses one fails.
The hang guard of ``basalt/ngspice.py`` applies, and reaching it fails the run.

.. list-table:: Runs of a flop at one corner
   :header-rows: 1
   :widths: 30 12 58

   * - Run
     - Count
     - Content
   * - ``leakage_states``
     - 1
     - one transient per state, which leaves the inputs and the stored value in that state
       and prints every inner net
   * - ``leakage``
     - 1
     - one operating point of every state, each begun from the nets of the transient by
       ``.nodeset``
   * - ``sequence_sN``
     - 7
     - one per input slew, with one transient per load
   * - ``setup_EDGE_HISTORY_stepNN``, ``hold_EDGE_HISTORY_stepNN``
     - 8 a step
     - one step of the nine searches of that kind, data edge and history

hb_inv_x2 takes 9 runs a corner, and each flop 113. The whole library with the kit flop at
the four corners took 1392 runs and 1433 s on 8 cores in the run that wrote the committed
Liberty. The last line of ``python -m basalt.characterise`` in ``make`` and in the CI log
gives these figures.

Every step of a transient lasts 1.5 ns, plus twice the input's ramp, plus 40 ns per pF of
load. Every output must end each step within 2 % of the rail that the cell's function gives,
or the run fails. A flop's transients begin from a stored state that the operating point
reaches by ``.nodeset`` from the ``leakage_states`` run, and the first step's check confirms
it.

A setup or hold race is clocked before its measured edge, as a flop in a running design has
been. The series nodes inside the clocked stages keep the charge that the last clock edges
left on them for far longer than a clock period, and that charge differs between a flop that
has just toggled and one that has held its level. Every race therefore runs after two
histories, each with its own reference with D far away, and the table takes the larger of the
two limits. A toggled flop begins from the opposite state. Its first rising edge writes the
level that the measured edge takes, and its second writes the opposite level. A held flop
begins from the operating point of its stored level with D at that level, and one rising edge
writes the level again. D moves in the middle of each high phase, as it does one
clock-to-output after the edge in a shift register. The clock falls 2 ns before the measured
edge, or earlier where the farthest data edge of the bracket would overlap its ramp. A check
at the start of the trial confirms the state of the operating point, and one before the race
the stored level.

The races run with a relative tolerance of 1e-4 and a longest step of 5 ps, because their
limit lies on a steep bend of clock-to-output. All other runs take 1e-3 and 200 ps.

Index and thresholds
--------------------

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Index
     - Values
   * - input and clock slew
     - 0.01, 0.025, 0.05, 0.1, 0.2, 0.5 and 1 ns
   * - load, drive 1
     - 0.001, 0.003, 0.007, 0.015, 0.03, 0.06 and 0.12 pF, times the drive in the cell's
       name: hb_inv_x2 runs to 0.24 pF
   * - related and constrained slew of setup and hold
     - 0.01, 0.1 and 0.5 ns

Delays are taken at 50 % of the supply and slews from 20 % to 80 %, with
``slew_derate_from_library`` 1. An input is driven by a straight ramp from rail to rail that
lasts the slew over 0.6, as signoff's rig drives it. ``max_transition`` and
``max_capacitance`` are the last slew and the last load.

Figures
-------

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - Figure
     - Definition
   * - delay and slew
     - from the middle of the input ramp to the output's first 50 % crossing, and between its
       20 % and 80 % crossings. An arc with no ``when`` takes, at each grid point, the slowest
       of the side states of its other inputs, and the slew of that state.
   * - setup, hold
     - the data edge nearest the rising clock at which the output still takes the right level
       and its clock-to-output delay grows by at most 10 % over its value with the data edge
       far away, at the lightest load. The delay is taken to the output's last 50 % crossing.
       Setup is the time from the data edge to the clock edge, hold the time from the clock
       edge to the data edge.
   * - pin capacitance
     - charge that the input's source delivers over an edge, over the swing, at 0.05 ns and the
       lightest load; ``rise_capacitance`` from the rising edges, ``fall_capacitance`` from the
       falling ones and ``capacitance`` their mean
   * - leakage
     - power from every source above ground at the operating point of a state, with
       gmin = 1e-15, so that the gate current of an input held high counts. The flop gives one
       figure per stored state, the mean over its input levels; ``cell_leakage_power`` is the
       mean of all states.
   * - internal energy
     - energy from VDD over a step, less the standing current at its end and, for a rising
       output, less the charge that its load took times VDD. A falling output's energy is the
       supply's alone, so rise plus fall is the cycle's energy less the load's C V\ :sup:`2`.
       The load's charge is measured rather than taken as C VDD, so that the integration error
       of the large load current cancels.

Each output has ``internal_power`` tables by slew and load for its arc, which hold the whole
energy of an edge that switches the output. The flop gives the clock's energy, measured with
D and Q low, as tables by slew under two ``when`` conditions. When D equals Q, both
edges carry it. When D differs from Q, the rising edge moves Q and carries no energy of its
own, so that a tool does not count the clock's share of that edge twice. The data pin's
energy with the clock low and high is given under ``when`` conditions, as tables by slew.

The search of a setup or hold limit is a bisection between a failing and a passing end,
0.3 ns plus both ramps either side of the clock. It runs both ends first: a failing end that
passes or a passing end that fails stops the run. It then halves the bracket until it is
1 ps wide, and the passing end is the limit. The widest bracket, 3.9 ns, takes 12 steps, and a
search that reaches its limit of 16 steps fails the run. signoff's ``arcs`` check simulates the
cell at one grid point of each table, at the limit and 30 % short of it: the cell must work
at the first and be disturbed at the second.

Cells without logic
-------------------

hb_tap, hb_fill1, hb_fill2 and hb_fill4 stand in the Liberty with their area, their
``pg_pin`` groups VDD and VSS, ``dont_touch`` and ``dont_use``, and the fill cells with
``is_filler_cell``. Their netlists hold only capacitors, and nothing of them is simulated.

Comparisons
-----------

Figures that signoff compares only within a factor of 1.35 are compared with a second
simulation of hb_inv_x2 at the typical corner. The values below are printed by
``python3 -m pytest -s tests/test_characterise.py``, and the tolerance is the one the test
asserts.

.. list-table::
   :header-rows: 1
   :widths: 20 14 14 38 14

   * - Figure
     - Liberty
     - Second value
     - Second simulation
     - Tolerance
   * - capacitance of A
     - 6.94 fF
     - 6.959 fF
     - small-signal input capacitance at 121 biases across the swing, integrated over it
     - 3 %
   * - leakage, when A
     - 178.2 pW
     - 178.2 pW
     - one operating point with A high, power of VDD and of A; the state !A gives 90.24 pW
     - 1 %
   * - rise_power, 0.01 ns, 2 fF
     - 7.937 fJ
     - 7.983 fJ
     - one transient at a 1 ps step, energy from VDD as Y rises less C V\ :sup:`2`
     - 5 %
   * - fall_power, 0.01 ns, 2 fF
     - -1.601 fJ
     - -1.668 fJ
     - the same transient as Y falls; the input's coupling gives charge back to VDD
     - 0.15 fJ
   * - rise plus fall, 0.24 pF
     - 7.925 fJ
     - 7.88 fJ
     - a cycle's energy from VDD, 353.48 fJ, less C V\ :sup:`2`, 345.6 fJ
     - 5 %

Setup and hold, which signoff simulates only at the limit and 30 % short of it, are simulated
again by ``tests/test_clocked_constraints.py`` from a deck of its own. It takes every setup and
hold table of both flops at the four corners at 0.1 ns on both pins after both histories. Its
toggled flop is clocked twice before the measured edge, and its held flop begins from the
operating point of the stored level and is clocked four times with that level. With the data
edge one band past the limit the flop must pass after each history, and one band short of it
it must fail after at least one. The band is 5 % or 2 ps, whichever is larger. The test also
simulates the data edge at the table's value itself, where the flop should pass. After the
held history six setup tables push out by up to 10.17 % there, because the test's held flop
is clocked four times and the characteriser's once. They stand in ``signoff/pending`` as
listed misses, beside five toggled setup tables that pushed out by up to 10.04 % against the
Liberty before the held history was added and pass now.
``tests/test_flop_energy.py`` simulates hb_dff_c2mos_x1 at
typ_1p20V_25C with 0.1 ns edges and 7 fF on Q, and compares the energy from VDD of three
clock edges with what a tool charges from the Liberty. The values below are printed by
``python3 -m pytest -s`` on the two files, with the committed Liberty.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Figure
     - Liberty
     - Second value
     - Tolerance
   * - hold, D falling, hb_dff_dice_x1, slow_1p08V_m40C, held
     - 131.1 ps
     - push-out 13.91 % one band short, 9.92 % at the limit, 6.92 % one band past
     - 10 % push-out
   * - setup, D falling, hb_dff_dice_x1, slow_1p08V_m40C, held
     - 44.53 ps
     - push-out 10.75 % one band short, 10.10 % at the limit, 9.53 % one band past
     - 10 % push-out
   * - CLK rising, Q rising, Q arc plus CLK
     - 35.36 fJ
     - 35.39 fJ
     - 5 %
   * - CLK rising, D and Q low
     - 13.65 fJ
     - 13.68 fJ
     - 5 %
   * - CLK falling, D and Q low
     - 20.76 fJ
     - 21.02 fJ
     - 5 %

``tests/test_characterise.py`` also tests that the ngspice of a running characteriser run has
one thread, read from ``/proc/PID/status``, that the slowest side state is chosen whichever
state comes first, that a missing or a garbled netlist and a run that misses a measurement
fail, and that a search that reaches its step limit fails, alone and in a whole run. It
checks at both ends of the bracket and at the widest slews that every race is clocked twice,
with D at the right level at each rising edge and its moves clear of the clock's edges.
