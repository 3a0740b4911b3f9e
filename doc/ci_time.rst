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
same commit with an empty HOME: one with all 8 cores of this machine, and one
held to 2 cores with ``taskset``, where ``nproc`` and so the job count give 2.
The Python packages were already installed, so set-up took 2 s in both.

.. list-table::
   :header-rows: 1
   :widths: 30 14 14 42

   * - Part
     - 8 cores (s)
     - 2 cores (s)
     - Contents
   * - set-up
     - 2
     - 2
     - ``make setup``: pip install of ``requirements.txt``
   * - tables
     - 25
     - 43
     - 70 ngspice sweeps, 61 s to 83 s of ngspice CPU time
   * - sizes
     - 6
     - 6
     - loop solution and 23 short ngspice operating points
   * - schematics
     - 0
     - 0
     - xschem writes and netlists ``cgm_bias``
   * - layouts
     - 1
     - 1
     - ``cgm_bias`` and the six primitive samples
   * - tests
     - 6
     - 6
     - ``make test``: 246 pytest cases at the time of these runs
   * - signoff
     - 7
     - 10
     - drc, lvs and pex of seven cells, no bench yet
   * - total
     - 47
     - 68
     -

2. Against the estimate
=======================

The plan estimates about 90 CPU-minutes for a whole CI run once every bench
is built. Of its parts only the gm/ID tables, pytest and the drc, lvs and pex
of ``cgm_bias`` run so far. The table below sets those parts beside their
estimate.

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - Estimate of the plan
     - CPU-min
     - Measured so far
   * - gm/ID tables, pytest, prediction study
     - 10
     - about 1.6 CPU-min for tables, sizes and pytest, with no prediction
       study yet
   * - drc, lvs, pex of both configurations
     - 6
     - 10 s of wall time on 2 cores for ``cgm_bias`` and the samples, with no
       ``ldo`` layout yet
   * - every bench and fault
     - 74
     - none built yet
