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
commit that reverted gate_boost from the ldo schematic, with an empty HOME:
one with all 8 cores of this machine, and one held to 2 cores with
``taskset``, where ``nproc`` and so the job count give 2. The Python
packages were already installed.

.. list-table::
   :header-rows: 1
   :widths: 20 12 12 56

   * - Part
     - 8 cores (s)
     - 2 cores (s)
     - Contents
   * - set-up
     - 1
     - 2
     - ``make setup``: pip install of ``requirements.txt``
   * - tables
     - 26
     - 62
     - 70 ngspice sweeps of 40 devices each (5 finger widths, 8 lengths)
   * - sram-rail
     - 49
     - 131
     - ten transients and ac runs of the 16x16 array, and the bench model
   * - sizes
     - 31
     - 33
     - bias and regulator sizing: the window, the loop cases and short operating points
   * - schematics
     - 0
     - 0
     - xschem writes and netlists the eight cells
   * - layouts
     - 1
     - 1
     - ``cgm_bias`` and the six primitive samples
   * - benches
     - 2
     - 2
     - the bias, dc, stb, psrr and array testbenches
   * - tests
     - 31
     - 38
     - ``make test``: 520 pytest cases
   * - signoff
     - 159
     - 383
     - drc, lvs and pex of seven cells, and seven testbenches on the ldo schematic over the corners and 40 samples
   * - total
     - 300
     - 652
     -

The table build is held to one ngspice run per device, corner and VSB, 70 in
all, because every finger width and length sits on the nodes of one sweep.
Its ngspice CPU time, which ``python3 -m nahwake.tables`` prints as
``ngspice_cpu_s``, was 96.1 s in the 2-core run and 89.9 s in the 8-core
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
is built. The 2-core run above took 10.9 minutes of wall time, about 22
CPU-minutes. The table below sets the parts built so far beside their
estimate.

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - Estimate of the plan
     - CPU-min
     - Measured so far
   * - dc, psrr, stb (with the retention and array cases)
     - 6
     - about 13 CPU-min of the signoff part on 2 cores, with the drc, lvs
       and pex of the cells
   * - SRAM rail model (no line of the plan)
     - 0
     - 4.3 CPU-min
   * - gm/ID tables, pytest, prediction study
     - 10
     - about 3.5 CPU-min for tables, sizes and pytest, with no prediction
       study yet
   * - load_step, enable, startup, readback, faults, layouts of ldo
     - 72
     - none built yet

3. Transient benches
====================

The table below gives the parts of one run of ``bash .ci/run`` with the
load_step, enable, mode_change and dc_boost benches, on a fresh clone of the
commit that listed their rows in ``signoff/pending``, with an empty HOME, held
to 4 cores with ``taskset``, where ``nproc`` and so the job count give 4.
The 2-core column is an estimate from the 4-core run, in which the parallel
parts take twice their CPU time over 4 cores and pytest, which runs on one
core, is unchanged.

.. list-table::
   :header-rows: 1
   :widths: 30 14 18 38

   * - Part
     - 4 cores (s)
     - 2 cores, estimate (s)
     - Contents
   * - set-up
     - 1
     - 1
     - ``make setup``
   * - tables
     - 36
     - 60
     - 70 ngspice sweeps
   * - sram-rail
     - 75
     - 140
     - ten array runs and one cell point, and both bench models
   * - sizes
     - 33
     - 35
     - loop solution and operating points
   * - schematics, layouts, benches
     - 4
     - 4
     - xschem and klayout.db writers
   * - tests
     - 92
     - 92
     - ``make test``: 556 pytest cases, of which the enable bench with the
       full array takes about 50 s
   * - signoff
     - 334
     - 670
     - drc, lvs and pex of seven cells and 1181 bench runs
   * - total
     - 575
     - about 1000
     -

The bench runs of that ``signoff run`` took about 22 CPU-minutes, counted
from the time stamps of each run folder, with 4 runs at a time. The
transient benches make up 8.5 CPU-minutes of them: load_step 5.0 (90 runs),
enable 3.0 (90 runs) and mode_change 0.5 (10 runs), post scripts included.
Every transient step is at most 2 ns. A CI run on 2 cores is therefore
expected to take about 17 minutes, well within the 60-minute limit.
