.. ===========================================================================
..  tables.rst             gm/ID tables of the core devices
.. ===========================================================================

============
gm/ID tables
============

1. Contents
===========

Every device that the tool sizes is looked up in tables of sg13_lv_nmos and
sg13_lv_pmos, one table for each device and locked corner. A table holds the
operating-point values of the PSP model instance (id, gm, gds, gmb, the
intrinsic, overlap and junction capacitances, vth and vdss) on the axes
below. Currents, conductances and capacitances are stored per um of width,
and vth and vdss as the finger's own voltages.

.. list-table::
   :header-rows: 1
   :widths: 20 50 30

   * - Axis
     - Points
     - Interpolation
   * - finger width W/ng
     - 0.5, 1, 2, 5 and 10 um
     - cubic spline in log W/ng
   * - length
     - 0.13, 0.15, 0.2, 0.3, 0.5, 1, 2 and 4 um
     - cubic spline in log L
   * - VSB
     - 0 V to 0.6 V in 0.1 V steps
     - linear
   * - VDS
     - 0 V to 0.2 V in 20 mV steps, to 0.4 V in 50 mV steps, to 1.32 V in
       0.1 V steps
     - linear, in log for id, gm, gds and gmb
   * - VGS
     - 0 V to 0.08 V in 40 mV steps, to 0.9 V in 20 mV steps, to 1.32 V in
       50 mV steps
     - linear, in log for id, gm, gds and gmb

A device is given as a finger width and a number of fingers, and its current
is the number of fingers times the current of one finger. A lookup outside any
axis raises. The widest finger is 10 um, because past it the PMOS model's
current per um collapses (0.49 to 0.79 of the 5 um value at 20 um, and 0.006
to 0.031 at 50 um), while the NMOS current per um keeps rising.

2. Finger width and length
==========================

The current per um at a fixed gm/ID changes with the finger width, and the
threshold voltage moves with it, so a lookup at the device's own finger width
gives its VGS. For the 1.12 um M13 of ``cgm_bias`` the prediction of ``make
sizes`` is 0.4213 V, and a transient of the generated netlist at tt_27
(``tests/test_bias_sim.py``) gives 0.4214 V. The 5 um table of the earlier
build put VGS13 19 mV low.

Below 0.5 um the current per um is no longer monotonic in the finger width,
so the axis starts at 0.5 um. The start-up pull-up (0.15 um) and the enable
switches of ``cgm_bias`` are not sized on the tables: the pull-up is sized by
direct operating points, and the switches are fixed.

The length 0.15 um is on the axis because short-channel roll-off is steep
between 0.13 um and 0.2 um.

3. Accuracy
===========

``make tables-accuracy`` compares lookups with direct ngspice operating
points of devices with three fingers at finger widths, lengths, VDS and VSB
that all lie between axis points (376 points at tt_27, ss_0 and ff_85, gm/ID
of 7, 14 and 22). The table below gives its worst errors from a run on the
tables of the commit that added vdss.

.. list-table::
   :header-rows: 1
   :widths: 22 12 12 18 18

   * - Device
     - gm/ID
     - Points
     - Worst id (%)
     - Worst gm (%)
   * - sg13_lv_nmos
     - 22
     - 63
     - -1.77
     - -1.78
   * - sg13_lv_nmos
     - 14
     - 63
     - -1.14
     - -1.07
   * - sg13_lv_nmos
     - 7
     - 63
     - -0.77
     - -0.68
   * - sg13_lv_pmos
     - 22
     - 61
     - -0.98
     - -1.10
   * - sg13_lv_pmos
     - 14
     - 63
     - -0.69
     - -0.77
   * - sg13_lv_pmos
     - 7
     - 63
     - -0.59
     - -0.60

The worst points lie at L = 0.17 um, between 0.15 um and 0.2 um. The tests
hold eight such points (both devices, ss_0 and ff_85, gm/ID of 22 and 7) to
3% on id and gm.
