Device study
============

"A New Design Technique for Low Power Subthreshold Logic Circuits with Enhanced Robustness
Against Process Variations" (section II) advises a gate length well above the minimum. In the
paper's process the threshold falls as L grows, so at a 0.2 V supply a longer device of the
same W/L carries more current. This study tests that advice for the kit's sg13_lv_nmos and
sg13_lv_pmos at the library's 1.2 V supply and at the four corners of
``signoff/hb.limits.toml``, before any size of the library is fixed.

The threshold of both devices does fall with L in this kit, and at 0.2 V the advice holds
for the nMOS and weakly for the pMOS. At 1.2 V it does not. The intrinsic delay is best at
the minimum length at every corner, and so is the on current per width with one small
exception, so the flops use L = 0.13 um.

Gate length of the flops
------------------------

The clocked inverters I1 and I2, the clocked feedback inverters and the clock inverters all
use L = 0.13 um, the kit's minimum.

- The on current per width falls with L for both devices at every corner but one. Between
  0.13 um and 1.0 um at the typical corner it falls from 398 to 138 uA/um for the nMOS and
  from 211 to 30 uA/um for the pMOS. The exception is the nMOS at slow_1p08V_m40C, whose
  current rises 4 % to a peak at L = 0.18 um while its gate capacitance per width rises 31 %.
- The intrinsic delay is lowest at L = 0.13 um for both devices at every corner. At the
  typical corner it is 6.0 ps for the nMOS and 9.3 ps for the pMOS at 0.13 um, and more than
  100 ps for both at 1.0 um.
- At a fixed W/L of 7, the paper's comparison, a longer nMOS does carry up to 4.5 times more
  on current, but its gate capacitance grows about 50 times. The pMOS on current stays within
  0.88 and 1.27 times its value at 0.13 um.
- The nMOS off current is lowest at the minimum length, because its threshold is highest
  there. The pMOS off current is highest there, at most 390 pA/um at slow_1p08V_125C, which
  is under 4 nA for 10 um of pMOS width.

The clocked feedback inverters are off while their node is written (static C2MOS, section III
of the paper), so no drive ratio asks for a weak long device there. A longer L would only add
gate capacitance to the clock lines and to the nodes that drive the feedback inverters.

Sizing figures
~~~~~~~~~~~~~~

The flop sizing uses the on current and gate capacitance per width at the chosen length. The
gate capacitance per width is Cgg/W, the per-area figure times L. The pMOS carries a little
over half the nMOS current per width at every corner, so a pMOS needs 1.8 to 1.9 times the
nMOS width for equal drive.

.. include:: tables/device_study_sizing.rst

Bench
-----

``make study`` runs the whole study, and ``make`` and CI run it with every build. The
``rebuilt`` check of signoff compares each committed table with the one just built.
``make study-plot`` draws the two plots, which need matplotlib.

.. list-table::
   :header-rows: 1
   :widths: 35 65

   * - Command
     - What it does
   * - ``python3 benches/device_study.py --out build/device_study --tables build/doc/tables``
     - runs every corner, device, sweep and length, writes ``build/device_study/results.csv``
       and the tables ``device_study_*.rst``, which ``make docs`` copies into ``doc/tables``
   * - ``python3 benches/plot_device_study.py``
     - reads ``build/device_study/results.csv`` and writes ``doc/device_study_threshold.png``
       and ``doc/device_study_drive.png``
   * - ``python3 -m pytest -s tests/test_device_study.py``
     - runs the comparisons and the failure cases below, and prints each compared pair

The driver takes its corners (name, process, VDD, temperature) from
``signoff/hb.limits.toml`` and its finger widths from ``tech/template.toml``. Each run has its
own folder, such as ``build/device_study/typ_1p20V_25C/nmos_length_l0p13``, which holds a
copy of the deck, a ``corner.inc`` and a ``.spiceinit``. ``corner.inc`` holds the ``.lib`` line of
``$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib`` at section
``mos_PROCESS``, the ``.temp`` line, and the ``.param`` and ``.csparam`` lines of vdd, length,
width and polarity. ``.spiceinit`` is the kit's own with ``set num_threads=1`` added, because
ngspice otherwise starts two threads a run. Each run is one ``ngspice -b`` with
``PDK=ihp-sg13g2``, and its output is kept as ``ngspice.log`` in the folder.

A pool of workers no larger than the core count runs the folders, one run a worker. The full
study makes 240 runs, 4 corners by 2 devices by 2 sweeps by 15 lengths. It takes about a
minute of processor time, or 12 s on 8 cores. Each run has a hang guard of 600 s, and a run
that reaches it fails. The same inputs give byte-identical results and tables.

.. list-table:: Options of benches/device_study.py
   :header-rows: 1
   :widths: 25 75

   * - Option
     - Meaning
   * - ``--out DIR``
     - run folders and ``results.csv``, default ``build/device_study``
   * - ``--corners NAME ...``
     - corners of ``signoff/hb.limits.toml`` to run, default all
   * - ``--models DIR``
     - folder of ``cornerMOSlv.lib``, default ``$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models``
   * - ``--jobs N``
     - workers, default and upper bound the core count
   * - ``--tables DIR``
     - also write the rst tables there
   * - ``--lengths UM ...``
     - lengths to run, default the 15 of the study
   * - ``--decks DIR``
     - folder of ``nmos.cir`` and ``pmos.cir``, default ``benches/device_study``
   * - ``--limits FILE``
     - corner table, default ``signoff/hb.limits.toml``

Decks
~~~~~

``benches/device_study/nmos.cir`` and ``pmos.cir`` differ only in the device. The device is
``xm d g 0 b`` with source and body at 0. The pMOS is biased with negative gate and drain.
Every bias below is given as a magnitude, and the deck applies it with the sign of the
device. The control section prints
each figure as one ``name = value`` line, and the driver reads nothing else.

Figures
~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 22 14 64

   * - Figure
     - Unit
     - Definition
   * - ``vth_cc_v``
     - V
     - gate voltage at which the drain current is 100 nA times W/L, with the drain at 0.05 V.
       The gate is swept in 2 mV steps and the crossing is interpolated.
   * - ``vth_gm_v``
     - V
     - gate voltage at the peak of gm, less ID/gm there, less half the drain voltage, from the
       same sweep. A peak within 10 mV of the end of the sweep gives no value.
   * - ``ion_ua_per_um``
     - uA/um
     - drain current over W with gate and drain at VDD
   * - ``ioff_pa_per_um``
     - pA/um
     - drain current over W with the gate at 0 and the drain at VDD
   * - ``ilow_na_per_um``
     - nA/um
     - drain current over W with gate and drain at 0.2 V, the paper's supply
   * - ``cgg_ff_per_um2``
     - fF/um2
     - gate capacitance over W L with the gate at VDD and the drain at 0, from the imaginary
       part of the gate current of a 100 kHz AC analysis
   * - ``delay_ps``
     - ps
     - intrinsic delay Cgg VDD / Ion, computed by the driver from the figures above

Thresholds are signed, so the pMOS values are negative. Currents and capacitances are
magnitudes.

Sweeps
~~~~~~

Both sweeps run the 15 lengths 0.13, 0.14, 0.16, 0.18, 0.20, 0.25, 0.30, 0.35, 0.40, 0.50,
0.60, 0.70, 0.80, 0.90 and 1.00 um, all on the generator's 0.01 um grid.

- The length sweep keeps W at the template's widest finger, 0.92 um for the nMOS and 1.20 um
  for the pMOS.
- The ratio sweep keeps W/L at 7, the paper's comparison. Seven is the largest whole ratio at
  which the shortest device, 0.91 um wide, still fits the narrower nMOS finger. At L = 1.0 um
  the device is 7 um wide, inside the model's valid range up to 10 um, and every width lies
  on the 0.01 um grid.

Results
-------

Threshold
~~~~~~~~~

.. figure:: device_study_threshold.png

   Magnitude of both thresholds against L in the length sweep, made by
   ``python3 benches/plot_device_study.py`` from the results of ``make study``.

Both thresholds fall as L grows, steeply below 0.3 um and slowly above 0.6 um, as in Fig. 1
of the paper. This is the reverse short-channel effect of the pocket implants that the model
cards describe (``npck``, ``lpck``). It is larger for the nMOS, whose constant-current
threshold halves between 0.13 and 1.0 um at the typical corner. For the pMOS it falls by
about a fifth.

.. include:: tables/device_study_length_nmos_vth_cc.rst

.. include:: tables/device_study_length_pmos_vth_cc.rst

.. include:: tables/device_study_length_nmos_vth_gm.rst

.. include:: tables/device_study_length_pmos_vth_gm.rst

On current and delay
~~~~~~~~~~~~~~~~~~~~

.. figure:: device_study_drive.png

   On current per width in the length sweep (left), current at W/L = 7 over its value at
   L = 0.13 um at the typical corner (middle), and intrinsic delay (right), made by
   ``python3 benches/plot_device_study.py`` from the results of ``make study``.

.. include:: tables/device_study_length_nmos_ion.rst

.. include:: tables/device_study_length_pmos_ion.rst

.. include:: tables/device_study_length_nmos_delay.rst

.. include:: tables/device_study_length_pmos_delay.rst

Off current
~~~~~~~~~~~

The nMOS off current grows with L as its threshold falls, by a factor of about 5 to 20
depending on the corner. The pMOS off current falls with L.

.. include:: tables/device_study_length_nmos_ioff.rst

.. include:: tables/device_study_length_pmos_ioff.rst

Gate capacitance
~~~~~~~~~~~~~~~~

The gate capacitance per area falls slowly with L for the nMOS, as the fixed overlap and
fringe capacitance weighs less in a longer gate. The pMOS value changes little.

.. include:: tables/device_study_length_nmos_cgg.rst

.. include:: tables/device_study_length_pmos_cgg.rst

Fixed W/L
~~~~~~~~~

These tables give the whole device current at W/L = 7, at the library's supply and at the
paper's 0.2 V. At 0.2 V a longer nMOS carries far more current, by a factor of about 600 at
the typical corner, which is the paper's finding. The pMOS gains a factor of 1.2 to 9 at
L = 1.0 um. With the gate at VDD the device is far above threshold, the threshold no longer
sets the current, and the gain is at most 4.5 for the nMOS and 1.3 for the pMOS.

.. include:: tables/device_study_ratio_nmos_ion.rst

.. include:: tables/device_study_ratio_pmos_ion.rst

.. include:: tables/device_study_ratio_nmos_ilow.rst

.. include:: tables/device_study_ratio_pmos_ilow.rst

Comparisons
-----------

One figure of each kind is compared with a second value at the typical corner, L = 0.13 um
and the widest finger, for the nMOS and, to catch a swapped sign, for the pMOS. The values
below are printed by ``python3 -m pytest -s tests/test_device_study.py``, and the tolerance
is the one the test asserts.

.. list-table::
   :header-rows: 1
   :widths: 14 8 12 12 40 14

   * - Figure
     - Device
     - Study
     - Second
     - Second value
     - Tolerance
   * - ``vth_cc_v``
     - nMOS
     - 0.4542
     - 0.4588
     - the model's own threshold, PSP ``vth`` of the device at the same bias
     - 10 %
   * - ``vth_cc_v``
     - pMOS
     - -0.4499
     - -0.4357
     - the same, with the sign of the device
     - 10 %
   * - ``vth_gm_v``
     - nMOS
     - 0.5490
     - 0.4588
     - the model's own threshold
     - 25 %
   * - ``vth_gm_v``
     - pMOS
     - -0.4686
     - -0.4357
     - the model's own threshold
     - 25 %
   * - both thresholds
     - both
     - as above
     - equal
     - the test's own extraction in Python from a second run's ID-VG curve
     - 2 mV and 5 mV
   * - ``ion_ua_per_um``
     - nMOS
     - 398.5
     - 382.5
     - two devices of half width in parallel
     - 10 %
   * - ``ion_ua_per_um``
     - pMOS
     - 211.1
     - 212.4
     - the same
     - 10 %
   * - ``ion_ua_per_um``
     - both
     - as above
     - 398.5, 211.1
     - one device with gate and drain joined, current read at its supply
     - 1 %
   * - ``ioff_pa_per_um``
     - nMOS
     - 23.32
     - 23.09
     - discharge of a precharged 100 fF capacitor on the drain, C dV/dt over the first 0.5 %
       of VDD
     - 10 %
   * - ``ioff_pa_per_um``
     - pMOS
     - 40.56
     - 40.11
     - the same
     - 10 %
   * - ``cgg_ff_per_um2``
     - nMOS
     - 15.41
     - 15.43
     - charge into the gate over a 20 mV step around VDD in a transient
     - 5 %
   * - ``cgg_ff_per_um2``
     - pMOS
     - 12.65
     - 12.65
     - the same
     - 5 %
   * - ``cgg_ff_per_um2``
     - nMOS
     - 15.41
     - 15.41
     - oxide capacitance by hand, 3.9 times the vacuum permittivity over ``toxo`` = 2.2404 nm
     - 20 %

The maximum-gm threshold of the short nMOS lies 90 mV above the model's own value, because
its gm peak is broad and lies at a gate voltage of 0.89 V. The test therefore holds it to
25 % of the model's value and to 5 mV of its own extraction. PSP gives the pMOS threshold as a
magnitude, and the test compares it with the sign of the device.

The oxide thickness ``toxo`` and the permittivity ``epsroxo`` = 3.9 come from the model card
sg13g2_lv_nmos_psp in ``sg13g2_moslv_parm.lib`` under
``$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models``, with the factor 1 that section ``mos_tt``
of ``cornerMOSlv.lib`` applies. The close match at 0.13 um is partly chance. At L = 1.0 um,
where overlap and fringe weigh least, the study gives 13.09 fF/um2, 15 % below the oxide value,
and the overlap and fringe capacitance of the short gate adds about as much back. For the pMOS
the same estimate is 17.5 fF/um2 from ``toxo`` = 1.9704 nm. The study's value lies 28 % below
it, and the test does not compare it.

No hand estimate of the on current is made, because a short-channel estimate needs the
fitted saturation parameters of the model card. The two circuits above are its comparison.

Failures
--------

The driver stops with a message on standard error and a non-zero exit in each of these cases,
and does not write ``results.csv``. Each case but the last has a test in
``tests/test_device_study.py``.

.. list-table::
   :header-rows: 1
   :widths: 35 40 25

   * - Case
     - Message
     - Test
   * - ``cornerMOSlv.lib`` or ``psp103.osdi`` missing, checked before any run
     - ``the model file PATH is missing``
     - ``test_missing_model_file``
   * - the kit's ``.spiceinit`` missing
     - ``the kit's PATH is missing``
     - none
   * - a model file that ngspice cannot find while it runs
     - ``RUN: ngspice could not read a model file: LINE``
     - ``test_model_file_missing_behind_the_corner_library``
   * - a corner name not in the corner table, such as nokit
     - ``corner nokit is not in the specification's corner table signoff/hb.limits.toml (...)``
     - ``test_corner_not_in_the_table``
   * - a process with no ``mos_PROCESS`` section in ``cornerMOSlv.lib``
     - ``corner NAME: process nokit has no section mos_nokit in ...``
     - ``test_process_the_kit_lacks``
   * - a length off the 0.01 um grid or outside 0.13 to 1.0 um
     - ``length L um is not a multiple of 0.01 um from 0.13 to 1.0 um``
     - ``test_length_off_the_grid``
   * - a run that prints no value for a figure
     - ``RUN: ngspice gave no value for FIGURE``
     - ``test_run_without_a_value``
   * - a failed measurement
     - ``RUN: ngspice reports '...failed!'; ngspice gave no value for FIGURE``
     - ``test_run_without_a_value``
   * - a ``name = value`` line whose value is not a finite number
     - ``RUN: cannot read the value of FIGURE in 'LINE'``
     - ``test_garbled_line``
   * - a run that reaches the hang guard, or an ngspice exit other than 0
     - ``RUN: ngspice hung for 600 s``, ``RUN: ngspice exited with CODE (see ngspice.log there)``
     - none

RUN names the run folder, whose ``ngspice.log`` holds the whole output.

C2MOS flip-flop
---------------

hb_dff_c2mos_x1 is the static C2MOS flip-flop of the paper's Fig. 2 (section III), re-sized
for 1.2 V from this study. A master clocked inverter I1 writes node X while CLK is low, and a
clocked feedback inverter, driven from X through the forward inverter to XF, holds X while
CLK is high. The slave clocked inverter I2 writes OUT from X while CLK is high, and a second
clocked feedback inverter, driven through the forward inverter to OF, holds OUT while CLK is
low. Two inverters make the clock phases CLKB and CLKI inside the cell, and the output
inverter drives Q from OF. The flop takes D on the rising edge of CLK.

Each clocked inverter has its clock devices next to its output. I2 takes X itself rather
than XF, so that both latches invert. While CLKB and CLKI are both low after a rising edge,
only pull-ups conduct, and a rising X turns the slave's pull-up off, so a new D cannot race
through both latches. The same holds for the pull-downs after a falling edge. This is the
flop's tolerance of clock overlap that the paper names.

.. list-table:: Devices of hb_dff_c2mos_x1, all at L = 0.13 um
   :header-rows: 1
   :widths: 40 20 20 20

   * - Stage
     - nMOS W (um)
     - pMOS W (um)
     - Devices
   * - clock inverters, CLK to CLKB and CLKB to CLKI
     - 0.92
     - 1.20
     - 4
   * - I1 and I2, clock and data device in series
     - 0.80
     - 1.20
     - 8
   * - forward inverters, X to XF and OUT to OF
     - 0.64
     - 1.15
     - 4
   * - clocked feedback inverters, in series
     - 0.30
     - 0.55
     - 8
   * - output inverter, OF to Q
     - 0.64
     - 1.15
     - 2

The sizes follow from the study and from the extracted chain below.

- Every length is 0.13 um, as decided above.
- The clocked feedback inverters only hold a node, so their nMOS has the least width that
  takes one diffusion contact, and their pMOS is about 1.8 times as wide, the ratio of equal
  drive in the sizing table.
- CLKB drives six gates and CLKI four, besides their wiring, and the two clock inverters
  are the first two of the five stages from CLK to Q. They take the template's widest fingers, 0.92 um
  nMOS and 1.20 um pMOS.
- I1 and I2 drive through two devices in series. Their pMOS takes the widest finger and
  their nMOS 0.80 um, so that the series pair still drives about as much as the forward
  inverters.
- The forward inverter OF drives the output inverter and the slave's feedback, and has the
  output inverter's size, so that it sees a fanout of about one. XF is sized like OF, so that
  the two latches stay alike.

The storage nodes are X, XF, OUT and OF. The schematic is ``cells/hb_dff_c2mos_x1.spice``
and its stacks are listed in ``cells/hb_dff_c2mos_x1.toml``.

Layout
~~~~~~

``python -m basalt.generate hb_dff_c2mos_x1`` places the nine stacks in the order of the
cell description, routes the cell on Metal1 and Metal2 and labels the four storage nodes on
Metal1. The output inverter stands at the left, then the slave's forward and feedback
inverters, the two clock inverters in the middle between I2 and I1, and the master's
feedback and forward inverters at the right, so that CLKB and CLKI reach both write stages
over short wires. Its placement report, committed as
``doc/runs/hb_dff_c2mos_x1.placement.txt``, gives the order, the shared diffusions, the cut
at every stack boundary and the solver's conflicts. The cell is 11.04 um by 5.04 um,
55.64 um2, which is 1.06 times the 52.62 um2 of the kit's sg13g2_dfrbp_1 as its LEF gives
it. The kit cell also has a reset and a QN output, which hb_dff_c2mos_x1 does not.

Chain of eight
~~~~~~~~~~~~~~

Eight flops in a chain, the paper's Fig. 3, are simulated on the schematic with plain
ngspice at each corner by ``benches/c2mos_chain.py`` and the deck
``benches/c2mos_chain.sp``. Every flop starts storing 0, set by ``.ic`` on its four storage
nodes, and a single 1 is clocked in. The capture edge counts as edge 1, and a clock passes
when Q7 is below VDD/2 after edge 7, above it after edge 8 and below it after edge 9, each
sampled 5 % of a period before the next edge. The clock and the data edges ramp in 20 ps.

The search checks 1000 MHz, then both ends of a bracket from 1000 to 8000 MHz, and then
three rounds of seven clocks run in parallel. The table gives the fastest clock that passed
and the slowest that failed. ``make chain`` made it, in about two minutes on 8 cores. CI runs
the 1000 MHz check at every corner in ``tests/test_c2mos_chain.py``.

.. include:: runs/c2mos_chain.rst

The schematic chain passes at 1000 MHz at every corner, with more than twice that clock
to spare at both slow corners. The wiring of the drawn cell and of a routed block will take
part of that margin, which the rate benches on extracted blocks measure.

The schematic chain omits the drawn diffusion and all wiring. Its devices carry no diffusion
areas, so the kit's device model gives each drain and source a diffusion of its own, 0.34 um
long, in place of the drawn one, which is often shared and smaller. The 18.1 fF of wiring
capacitors in the extracted hb_dff_c2mos_x1 are missing altogether, so the schematic chain is
faster than the drawn cell. The chain of extracted cells below gives the drawn figures.

Chain of extracted cells
~~~~~~~~~~~~~~~~~~~~~~~~

``benches/cell_chain.py`` chains eight of each of the library's flops, hb_dff_c2mos_x1 and
hb_dff_dice_x1, and in the same run eight of the kit's sg13g2_dfrbp_1, each from the netlist
that ``signoff extract`` writes. A ninth flop of the same cell loads the last Q, and the clock
reaches all nine through two extracted hb_inv_x2, as in the shift register blocks. The wires
between the cells are ideal. The library's flops start storing 0 by ``.ic`` on their storage
nodes, at the levels that a write on their schematic gives, and sg13g2_dfrbp_1 by RESET_B,
held low for the first 10 ps.

All chains use the criterion and the search of the rate benches on extracted blocks. The
bracket runs from 0.5 to 2 times the inverse of clock to Q plus setup in the Liberty of that
corner, the library's for its own flops and the kit's for sg13g2_dfrbp_1. The kit has no
Liberty at slow_1p08V_m40C, so its bracket there comes from slow_1p08V_125C. Both ends are
checked, and three rounds of three clocks narrow the bracket to 1/64 of its width, about 2 %
of the estimate. Each ngspice run has one thread.

The ratio is the rate of each chain over that of sg13g2_dfrbp_1 at the same corner. The
hold table takes, for each of the library's flops, the least of the 16 clock-to-Q delays of
the eight flops at 1000 MHz, from the clock at the
flops to Q, each at VDD/2, and compares it with the hold time of the fast Liberty at 50 ps
ramps. The margin is what remains when the flop drives the next one on the same clock.

The hand table checks the falling clock to Q of hb_dff_c2mos_x1, the path through five stages: the two clock
inverters, the slave stage, the forward inverter to OF and the output inverter. The load of
each node is read from the extracted netlist: its wiring capacitors as if grounded, the gates
it drives at the gate capacitance per width of hb_inv_x2's Liberty, and the junctions of its
diffusions at zero bias. The next flop's D adds to Q. The drive is the effective current
(I_H + I_L) / 2 of a 1 um device of the kit's models at that corner, with I_H at full gate and
half drain voltage and I_L the other way round, times the width of the driving device, and
halved for the series pair of the slave stage. Each stage takes its load times VDD/2 over its
drive. The bench fails when the simulated delay of the fourth flop lies outside 1/1.5 to 1.5
times the sum, which catches a factor of 2 either way.

``python3 benches/cell_chain.py --jobs 4 --folder build/cell_chain --table
doc/runs/cell_chain.rst`` made the tables in 110 s with four workers on an idle machine,
with 11 rate transients a chain and corner. D changes one slew, 20 ps, after each falling
clock edge. Where both ramps began at the same instant, ngspice stopped on the DICE chain
with too small a timestep.

.. include:: runs/cell_chain.rst

hb_dff_c2mos_x1 reaches 0.92 to 0.97 of the kit flop's rate, short of the 1.0 that the
library aims at, and ``signoff/pending`` names the ratio of each corner. Its falling clock to
Q at the typical corner is the sum of five stages of 39 to 64 ps each by hand, and the
simulation lies 6 % above it. Hold is safe at the fast corner, with about 150 ps to spare for
hb_dff_c2mos_x1 and about 160 ps for hb_dff_dice_x1.

Speed of the C2MOS flop
~~~~~~~~~~~~~~~~~~~~~~~

Before it was resized, hb_dff_c2mos_x1 reached 0.81 to 0.85 of the kit flop's rate in the
table that this bench committed with the old cell, with 2306 MHz at the typical corner, and
its falling clock to Q was 328 ps. By hand
the two clock inverters and the forward inverter to OF took 86, 66 and 86 ps, more than the
slave stage. The present sizes double the clock inverters to the template's widest fingers,
give I1 and I2 0.80 um and 1.20 um, and make both forward inverters as large as the output
inverter, so that OF drives a fanout of about one. The falling clock to Q fell to 282 ps and
the rate rose to 2619 MHz. The cell grew from 9.6 um to 11.04 um wide, and its clock input
from 3.2 fF to 4.4 fF at the typical corner.

Three changes of the structure were tried first and none was kept. Each was generated and
extracted in a scratch build, and ``python3 benches/cell_chain.py --corners typ_1p20V_25C``
ran on it, in the bench's version before D was moved by one slew. The first row comes from
the committed table of that version.

.. list-table:: Structure changes of hb_dff_c2mos_x1 at typ_1p20V_25C, not kept
   :header-rows: 1

   * - Change
     - Passes (MHz)
   * - the cell as it was then
     - 2306
   * - Q through one inverter from OUT, I2 taking XF and clocked from CLK and CLKB
     - 2244
   * - the same, with CLKB's inverter and the write pMOS larger
     - 2120
   * - I2 clocked from CLK and CLKB, with CLKB's inverter, I2's pMOS and OF larger
     - 2059

Each was slower than the cell it started from. Clocking I2 from CLK does not speed up a
rising OUT, whose pull-up still waits for CLKB to fall, and it puts two more gates on the
clock input. Taking Q from OUT saves a stage after the clock, but I2 must then take XF to keep
Q's sense, which puts the forward inverter between D and the slave.

The gap that remains lies in the slave stage. The paper's structure writes OUT through a
clocked inverter, a clock device and a data device in series, and so needs twice the width of
a single device for the same drive. sg13g2_dfrbp_1 writes its slave through a transmission
gate from an inverter, with one device in series, as its netlist in the kit shows. The drawn
cell now carries 18.1 fF of wiring capacitors against 16.6 fF in the kit flop, since the
wider devices lengthen its wires.

The DICE flop
~~~~~~~~~~~~~

The same changes were tried on hb_dff_dice_x1 in scratch builds, and only the clock inverters
fit. With the write inverters at 0.80 um and 1.20 um as well, or also the guard gate at
0.64 um and 1.15 um, the cell did not route within the template's widest untapped cell of
23 um. The router asked for a widening to 23.04 um or ran past 40 minutes, also with one
track less inserted space in the master latch. With the guard gate alone it ran for an hour
and was stopped. The clock inverters alone, at the template's
widest fingers, routed at 22.08 um with one track less space after the stage of A1.
``python3 benches/cell_chain.py --corners typ_1p20V_25C slow_1p08V_125C --flops
hb_dff_dice_x1 --extracted FOLDER``, on that cell's extracted netlist, gave the DICE chain
1792 MHz at the typical corner and 1131 MHz at slow_1p08V_125C, against 1792 and 1104 MHz
for the flop as it was then, one step of the search at the slow corner.
That gain was not worth the larger clock load, so hb_dff_dice_x1 keeps its sizes. The placer
of the routing room has since turned the guard gate of the flop, with its listed order and
sizes kept, and the table above gives it 1832 and 1155 MHz. The rest of
the change waits for cells wider than 23 um, and ``signoff/pending`` names it.

Trim study
----------

hb_dff_dice_trim_x1 is hb_dff_dice_x1 with auxiliary drivers that the trim pin CB switches on
at slow_1p08V_m40C. This study decides where those drivers go. A driver raises the rate only
where it shortens the loop that sets the rate with trim on, and every driver loads its input
and output nets in both trim states. The study asks which places and widths give the most
rate with trim on for the least loss with trim off.

The targets, in their order, are these.

#. The specification's floors: a trim gain of at least 1.10 at slow_1p08V_m40C, and at least
   800 MHz with trim off at typ_1p20V_25C and slow_1p08V_125C and with trim on at
   slow_1p08V_m40C.
#. A rate with trim on at slow_1p08V_m40C above that of hb_dff_dice_x1 in the same run.
#. A loss with trim off at typ_1p20V_25C of at most 5 % against hb_dff_dice_x1.

The trim gain is the highest passing clock with trim on divided by the lowest failing clock
with trim off, both at slow_1p08V_m40C, as the rate_trim bench gives it.

Bench
~~~~~

``benches/trim_study.py`` writes the schematic of each variant from
``cells/hb_dff_dice_x1.spice``. It keeps every device of that file, adds the port CB after
CLK, and adds the auxiliary drivers and the CC inverter before ``.ends``. A missing or
unreadable parent schematic, or one that lacks a device that a driver copies, stops the bench.
Each auxiliary driver copies the series devices of the stage that it stands beside, with the
same gates, and adds a trim device in each stack, a pMOS gated by CB and an nMOS gated by CC.
It drives only while CB is low. CC comes from CB through an inverter of the size of the
latch stage of A1, 0.30 um and 0.55 um. The widths of a driver are a multiple of those of its
stage, 0.5 or 1.0, on the 5 nm grid and at most the template's widest finger.

Eight flops of one variant stand in a chain with a ninth as the load of the last, as in the
chain of extracted cells. The clock reaches all nine through two inverters of hb_inv_x2's
schematic, as in the shift-register blocks, so a driver that loads CLK pays for it. Every
flop starts storing 0, set by ``.ic`` on A0 to A3, B0 to B3 and the guard gate node G, and
the criterion is that of the rate benches. D moves one slew, 20 ps, after each falling clock
edge.

Every search is a k-section of basalt's rate module with seven rounds of one trial, after both
ends of the bracket are checked. With trim off the bracket runs from the specification's
800 MHz to 3200 MHz at typ_1p20V_25C and to 2000 MHz at both slow corners, so a step is
19 MHz and 9 MHz. With trim on the search runs from the highest passing clock with trim off
to 1.5 times it, in steps of about 0.4 %, so that the step does not eat the gain. A variant
whose slow end fails keeps its row with its rate given as below that end. Each search takes
nine transients, one run folder and one ngspice thread each.

The places are these. The drivers stand beside all four write inverters, both clock phase
inverters, the guard gate or the output inverter.

.. list-table:: Places of the auxiliary drivers, each stack from the driven net to the rail
   :header-rows: 1

   * - Place
     - Driven nets
     - nMOS stack
     - pMOS stack
   * - write inverters, trim device at the rail
     - A0, A2, B0, B2
     - clock, data, CC
     - clock, data, CB
   * - write inverters, trim device at the node
     - A0, A2, B0, B2
     - CC, clock, data
     - CB, clock, data
   * - write inverters, parallel data device behind the clock device
     - the nets between the clock and data devices of each write inverter
     - CC, data
     - CB, data
   * - clock phase inverters
     - CLKB, CLKI
     - CC, CLK or CLKB
     - CB, CLK or CLKB
   * - guard gate
     - G
     - CC, B0, B2
     - CB, B0, B2
   * - output inverter
     - Q
     - CC, G
     - CB, G

Results
~~~~~~~

Each place ran alone at 0.5 and 1.0, and then three combinations of the places that lost
least with trim off. ``python3 benches/trim_study.py --jobs 3 --reuse --out build/trim_study
--table doc/runs/trim_study.rst`` made the table on three cores beside a CI run. With
``--reuse`` the bench reads a transient from its run folder when the deck, the corner lines
and the netlist are unchanged, so the study was run in parts. The first run simulated the
single places, 336 transients in 41 minutes, and was stopped to add the combinations. The
next was stopped after 20 seconds, with no transient finished, to change the rule that picks
the variant. The third simulated 234 transients in 37 minutes, the fourth the two loop
transients of the variant that the changed rule picked, and the last, with the present row
titles, read all 570 in 2 seconds. A run from an empty folder needs about 3.7 core-hours.

.. include:: runs/trim_study.rst

These are schematic figures. Schematic chains run about 1.75 times faster than chains of
drawn DICE cells, so the rates here are ratios to work from, and rate_trim on the routed
hb_sr8_trim gives the figures that the specification holds. In this bench, whose clock passes
through two hb_inv_x2, hb_dff_dice_x1 runs 1.35 times faster than in the chain of extracted
cells at typ_1p20V_25C and 1.37 times at both slow corners.

No variant meets the first target. Every variant keeps 800 MHz at every corner, but the
highest trim gain is 1.086, with the drivers beside the write inverters at the rail at 1.0.
No variant meets the second target either. With trim on, every variant is slower than
hb_dff_dice_x1, at 0.87 to 0.98 of its rate. Two variants meet the third target, the guard
gate at 0.5 with a loss of 3.8 % and the parallel data devices at 0.5 with 3.0 %, and their
gains are 1.013 and 0.994.

The drivers of the output inverter and the parallel data devices gave no gain at all. With
trim on their searches passed at the slow end, the trim-off rate, and failed one step above
it, so trim on raised their rate by less than 0.4 %.

Chosen variant
~~~~~~~~~~~~~~

The study keeps the variants that meet each target in turn, and where none meets a target it
takes the one nearest to it. No variant meets the gain, so the nearest gain chose the drivers
beside the write inverters with the trim device at the rail at 1.0, the paper's place. Each
is a stack of three devices of 0.64 um nMOS and 1.15 um pMOS. Its figures at
slow_1p08V_m40C are 1388 MHz with trim on against 1578 MHz for hb_dff_dice_x1, a ratio of
0.879, and a trim gain of 1.086. With trim off it loses 19.7 % at typ_1p20V_25C, with
1981 MHz against 2469 MHz.

.. list-table:: Targets and the chosen variant
   :header-rows: 1

   * - Target
     - Met by any variant
     - Met by the chosen variant
   * - floors of 800 MHz
     - yes, by all
     - yes
   * - trim gain of at least 1.10
     - no, 1.086 at most
     - no, 1.086
   * - trim on faster than hb_dff_dice_x1
     - no, 0.983 of its rate at most
     - no, 0.879
   * - loss at typ_1p20V_25C of at most 5 %
     - guard gate at 0.5 and parallel data devices at 0.5
     - no, 19.7 %

The stage table shows why. Trim on gives the writes back their speed and no more. The slave
write takes 88 ps against 85 ps in hb_dff_dice_x1, and the guard gate 112 ps against 116 ps.
The four drivers' clock devices load CLKB and CLKI in either trim state, and the two clock
inverters take 275 ps against 212 ps. Q drives the data gates of four more drivers in the
next flop, and the output inverter takes 103 ps against 82 ps. The next master's write takes
158 ps against 128 ps. The loop of the falling Q, from the clock at the flop to both written
nodes of the next master, sums to 734 ps against 624 ps, and it lies within 5 % of the period
at each chain's rate. With trim off the same loop takes 827 ps, so the gain comes from the
loss with trim off, as in the schematic probe that led to this study. That probe gave this
place a gain of 1.15 at 0.5, where this bench gives 1.048, and it gave hb_dff_dice_x1
1956 MHz at slow_1p08V_m40C, where this bench gives 1578 MHz with its clock through
hb_inv_x2. The cause of the difference was not traced.

``cells/hb_dff_dice_trim_x1.spice`` holds the chosen variant, device for device, with pins D,
CLK, CB and Q. Its description lists the auxiliary stacks beside the write stacks of their
nodes and the CC inverter after the clock inverters. The clock device of each auxiliary driver
stands next to its node and is off while the latch holds, in either trim state, so no diffusion
behind it joins the node, and the hold devices are those of hb_dff_dice_x1. The drains of the
drivers on A0, A2, B0 and B2 are part of those nodes for HR.1.

Not run
~~~~~~~

A third width, the trim device at the rail for the clock phase inverters, the guard gate and
the output inverter, drivers beside the master or the slave write inverters alone, and
combinations with the drivers beside the write inverters at the rail were not run. An ideal
clock source was not run in this bench.

``tests/test_trim_study.py`` checks the netlists that the bench writes, its errors, the gain
and the bracket, and that the cell holds the chosen variant. It also runs one transient of
hb_dff_dice_x1 at slow_1p08V_m40C at the rate of the table and requires the loop of the
falling Q to lie within 10 % of the period and the loop of the rising Q to be more than 8 %
shorter. A loop measured on the wrong edge or a rate off by a factor of 2 fails it.
