.. ===========================================================================
..  ci_time.rst            Measured wall time of each part of CI
.. ===========================================================================

=======
CI time
=======

1. Measured parts
=================

``.ci/run`` prints the wall time of each part as it ends. The table below
gives those times from two runs of ``bash .ci/run`` on fresh clones of the
commit that took the figures of the 2 um boost detector into
``signoff/pending``, with an empty HOME, held with ``taskset`` to 6 cores
and to the other 2 cores of this machine and run at the same time, so that
``nproc`` and so the job count give 6 and 2. The Python packages were
already installed.

.. list-table::
   :header-rows: 1
   :widths: 20 12 12 56

   * - Part
     - 6 cores (s)
     - 2 cores (s)
     - Contents
   * - set-up
     - 1
     - 1
     - ``make setup``: pip install of ``requirements.txt``
   * - tables
     - 30
     - 57
     - 70 ngspice sweeps of 40 devices each (5 finger widths, 8 lengths)
   * - sram-rail
     - 55
     - 115
     - ten transients and ac runs of the 16x16 array, and the two bench models
   * - sizes
     - 30
     - 33
     - bias and regulator sizing: the window, the loop cases and short operating points
   * - schematics
     - 1
     - 0
     - xschem writes and netlists the nine cells
   * - transient
     - 60
     - 155
     - the transient model at every corner with the boost's six variations, and the bias start-up runs
   * - layouts
     - 1
     - 1
     - ``cgm_bias`` and the six primitive samples
   * - benches
     - 3
     - 4
     - the testbench schematics and their netlists
   * - tests
     - 105
     - 119
     - ``make test``: 575 pytest cases, of which the enable bench with the full array takes about 50 s
   * - signoff
     - 281
     - 683
     - drc, lvs and pex of seven cells, and twelve testbenches on the ldo schematic over the corners and 40 samples
   * - total
     - 567
     - 1168
     -

The 2-core run took 19.5 minutes, within the 60-minute limit. The table
build is held to one ngspice run per device, corner and VSB, 70 in all,
because every finger width and length sits on the nodes of one sweep. Its
ngspice CPU time, which ``python3 -m nahwake.tables`` prints as
``ngspice_cpu_s``, was 90.5 s in the 2-core run and 89.8 s in the 6-core
run, against a budget of 2 minutes. Before the finger widths were added the
70 sweeps held 7 devices each and took 61 s to 83 s.

One transistor-level transient of the whole 16x16 ``sram8t_array`` over
3 us took 70.7 s of ngspice CPU time (72.2 s of wall time) on one core, at
tt_27 with the rail at 0.9 V, Gear integration, a 1 ns time step and four
write pulses on WWL0 to WWL3. The plan assumed about 76 s. The run is made
with ``taskset -c 5 make sram-cost``, which prints ``cost_cpu_s``. The rail
model itself (``make sram-rail``, ten array runs and one cell point) took
4.3 CPU-minutes, or 1 min 57 s on 3 cores.

2. Against the estimate
=======================

The plan estimates about 90 CPU-minutes for a whole CI run once every bench
is built. The 2-core run above took about 39 CPU-minutes. The table below
sets the parts built so far beside their estimate.

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - Estimate of the plan
     - CPU-min
     - Measured so far
   * - dc, psrr, stb, load_step, enable (with the rail model)
     - 16
     - about 23 CPU-min of the signoff part on 2 cores, with the drc, lvs
       and pex of the cells and the retention, array, mode_change and
       dc_boost cases
   * - enable with the full array at tt_27, once
     - 2
     - about 1 CPU-min, in ``make test``
   * - SRAM rail model and the transient model (no line of the plan)
     - 0
     - about 9 CPU-min
   * - gm/ID tables, pytest, prediction study
     - 10
     - about 5 CPU-min for tables, sizes and pytest, with no prediction
       study yet
   * - startup, readback, faults, layouts of ldo
     - 62
     - none built yet

3. Transient benches
====================

The bench runs of one ``signoff run`` on 4 cores, on the commit that listed
the transient benches' rows in ``signoff/pending``, took about 22
CPU-minutes, counted from the time stamps of each run folder. The transient
benches made up 8.5 CPU-minutes of them: load_step 5.0 (90 runs), enable 3.0
(90 runs) and mode_change 0.5 (10 runs), post scripts included. Every
transient step is at most 2 ns.
