.. ===========================================================================
..  sram_rail.rst          8T bitcell, 16x16 array and SRAM rail model
.. ===========================================================================

=================
SRAM rail model
=================

1. Bitcell
==========

``bitcell8t`` is a 6T core of two cross-coupled sg13_lv inverters with NMOS
write access devices on WWL, and a two-transistor read port whose driver is
gated by QB and whose access device, gated by RWL, pulls RBL down. The sizes
file is written by ``python3 -m nahwake.bitcell`` and the schematic by the
xschem writer (``make sram-cell``). Every device is below the tables'
narrowest finger of 0.5 um, so the cell is sized by rule, not on the tables.
The cell ratio PD/AX is 1.5, which keeps a half-selected cell on a write row
stable. The pull-up ratio PU/AX is 0.75 in width, and the PMOS carries about
a third of the NMOS current per um, so an access device overpowers its
pull-up on a write. Reads do not disturb the core.

The devices are listed below, all with L = 0.13 um and one finger.

.. list-table::
   :header-rows: 1
   :widths: 14 12 34 14 26

   * - Device
     - Kind
     - d g s b
     - W (um)
     - Role
   * - MPUL, MPUR
     - pmos
     - Q QB VDDC VDDC, QB Q VDDC VDDC
     - 0.15
     - pull-up
   * - MPDL, MPDR
     - nmos
     - Q QB VSS VSS, QB Q VSS VSS
     - 0.30
     - pull-down
   * - MAXL, MAXR
     - nmos
     - WBL WWL Q VSS, WBLB WWL QB VSS
     - 0.20
     - write access
   * - MRD
     - nmos
     - rmid QB VSS VSS
     - 0.30
     - read driver
   * - MRA
     - nmos
     - RBL RWL rmid VSS
     - 0.30
     - read access

The ports are VDDC (the cell supply, which is the regulator's VOUT), VSS,
WWL, WBL, WBLB, RWL and RBL.

2. Array
========

``sram8t_array`` holds 256 instances of ``bitcell8t`` (``XR<row>C<column>``),
one per bit, with no ``m=``. Its ports are VDDC, VSS, WWL0 to WWL15, RWL0 to
RWL15, WBL0 to WBL15, WBLB0 to WBLB15 and RBL0 to RBL15. ``make sram-array``
netlists it into ``build/sram/xschem``, and the netlist is never committed.

3. Rail model
=============

3.1 Bench conditions
--------------------

The array is idle in every bench. The word lines are at VSS and every bit
line (WBL, WBLB and RBL) is tied to VDDC, because the precharge devices are
powered from VOUT, so the bit lines' capacitance and leakage are counted in
the rail. For the ac and standby figures every cell holds Q low and QB high,
which turns the read driver on and leaks most. A symmetric latch has a
metastable operating point, so this state is set with ``.nodeset`` on both
storage nodes of every cell.

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - Figure
     - Bench
   * - ``crail_f``
     - ac at 1 MHz with VDDC at 0.9 V, imag(I(VDDC)) / (2 pi f)
   * - ``istandby_0p9_a``, ``istandby_0p675_a``
     - operating point at 0.9 V and 0.675 V, leakage only
   * - static current
     - dc sweep of VDDC from 0.9 V down to 0 V in 25 mV steps, which must meet
       both operating points within 2%
   * - ``iwake_peak_a``, ``iwake_peak_v``
     - transient, VDDC ramped from 0 V to 0.9 V in 1 us and held to 1.5 us,
       Gear integration, time step at most 1 ns; the greatest rail current
       and the rail voltage there

3.2 Figures
-----------

``make sram-rail`` runs the benches at every locked corner and writes the
figures below to ``build/sram/sram_rail_report.txt``.

.. list-table::
   :header-rows: 1
   :widths: 16 16 20 20 16 12

   * - Corner
     - Crail (pF)
     - Standby, 0.9 V (nA)
     - Standby, 0.675 V (nA)
     - Wake peak (uA)
     - at (V)
   * - tt_27
     - 0.674
     - 4.07
     - 3.07
     - 13.3
     - 0.447
   * - ss_0
     - 0.671
     - 0.15
     - 0.05
     - 75.0
     - 0.635
   * - ss_85
     - 0.668
     - 4.01
     - 3.27
     - 14.0
     - 0.491
   * - ff_0
     - 0.681
     - 12.2
     - 9.11
     - 5.84
     - 0.348
   * - ff_85
     - 0.678
     - 440
     - 373
     - 1.63
     - 0.200

The wake peak is the flip of the latches. Below it both storage nodes rise
together, and at the flip every cell resolves at once, because the schematic
cells hold no mismatch. At ss_0 the flip lasts one 1 ns time step, so its
peak depends on the step and only its charge is a figure of the array
(0.087 pC above the ramp current at ss_0, 0.050 pC at tt_27). At ff_85 the
flip is spread over the ramp and the peak of 1.6 uA is its displacement and
leakage current near 0.2 V.

The rail current over the ramp rate gives the effective capacitance during
the wake. At tt_27 it is about 0.26 pF at 0.1 V, rises to about 0.85 pF
just before the flip and is about 0.53 pF after it, against the ac figure of
0.674 pF.

3.3 Hand calculation at tt_27
-----------------------------

In the idle state QB and the bit lines follow VDDC, while Q, rmid and the
word lines stay at VSS, so only the capacitances that bridge the two groups
load the rail. An on device (MPDL, MPUR, MRD) adds its whole gate, the
intrinsic cgg and both overlaps. An off device adds the junctions and
overlaps of its terminals on the VDDC side and its intrinsic gate-drain part.
The values are the PSP operating-point capacitances of one idle cell at
tt_27, because the cell's devices lie below the tables' finger-width axis.
The sum over 256 cells is given below.

.. list-table::
   :header-rows: 1
   :widths: 14 44 20 22

   * - Device
     - Terms
     - One cell (fF)
     - 256 cells (fF)
   * - MPUL
     - cjd + cgdol + cgd
     - 0.119
     - 30.6
   * - MPDL
     - cgg + cgsol + cgdol
     - 0.594
     - 152.1
   * - MPUR
     - cgg + cgsol + cgdol
     - 0.228
     - 58.5
   * - MPDR
     - cjd + cgdol + cgd
     - 0.270
     - 69.2
   * - MAXL
     - cjd + cgdol + cgd
     - 0.185
     - 47.4
   * - MAXR
     - cjd + cjs + cgdol + cgsol + cgd + cgs
     - 0.371
     - 94.9
   * - MRD
     - cgg + cgsol + cgdol
     - 0.594
     - 152.1
   * - MRA
     - cjd + cgdol + cgd
     - 0.270
     - 69.2
   * - total
     -
     - 2.632
     - 674

The ac figure at tt_27 (0.674 pF) lies within 0.1% of the sum, against a
limit of 30% that ``tests/test_sram.py`` holds. The overlaps make up about
half of the total.

4. Model file
=============

The model is the subcircuit ``sram_rail`` (ports VDDC VSS), written per corner
to ``build/sram/sram_rail_<corner>.spice``. It loads testbenches only and is
never part of a signed-off cell, which its first lines state. It holds the
figures of 3.2 as comment lines, a capacitor CRAIL of the ac figure, and a
B-source BWAKE whose current is a table of the rail voltage in 25 mV steps.
Each point of the table is the mean wake current within half a step of it,
less CRAIL times the ramp rate, and never less than the static current, so
a rail at rest draws the standby current.

A signoff deck does not learn the corner it runs at, so the stb benches with
the array (``stb_array`` and ``stb_retention_array``) read one bench model,
``build/sram/sram_rail_bench.spice``, at every corner. ``make sram-rail``
writes it from the rail report with ``python3 -m nahwake.sram --bench``. Its
CRAIL is the largest rail capacitance over the corners and its current
BSTANDBY is the static current table of the corner with the least standby
current. The lighter load gives the lower gm of the pass device, which is
the worse case for the phase margin. The static table is used rather than
the wake table, because the wake table holds the flip current near 0.65 V
at ss_0, and its slope there would place a negative conductance on VOUT
near the retention level. The writer fails unless the conditions below hold,
and the figures of 3.2 meet them.

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Condition
     - Limit
     - Figures of 3.2
   * - standby current at every corner and both rail voltages
     - below 0.5 uA (5% of the divider's 10 uA)
     - 440 nA at ff_85
   * - spread of Crail over the corners
     - under 2%
     - 1.9% (ff_0 against ss_85)
   * - corner of the least standby current
     - one corner at both rail voltages
     - ss_0

With these figures the bench model carries 0.681 pF (ff_0) and the standby
table of ss_0.

The enable bench needs the wake current instead, so ``--bench`` also writes
``build/sram/sram_rail_wake_bench.spice`` from the five corner models. Its
CRAIL is again the largest rail capacitance, and its current BWAKE holds at
every voltage point the largest wake current of the five corners. The heavier
load is the slower wake, so this envelope is the worse case for the settle
rows. It carries the flip currents of every corner, 3.56 uA at 0.625 V from
ss_0 being the largest point.

5. Limits of the model
======================

The model is taken from schematic cells and holds no wiring, no NWell
junction of the pull-ups and no mismatch. Crail is about a third of the
2 pF that the plan assumed for the idle array, which leaves the stb cases
with the array (S2) lighter than planned. The table is kept from a 1 us
ramp, so a rail that lingers near the flip voltage draws the flip current as
long as it stays there. Well below the flip the effective capacitance is
less than Crail, and the table is held at the static current there rather
than going negative, so over the ramp the model draws 0.67 pC (tt_27) and
0.70 pC (ss_0) where the array draws 0.48 pC and 0.47 pC. The model is
therefore a heavier load than the array during a wake. At the end of the
wake ramp the array at tt_27 draws 3.82 nA, less than the standby figure,
because the cells come up with Q high. With every cell held in that state
the idle array gives 0.522 pF and 3.05 nA at 0.9 V, so the capacitance of
about 0.53 pF after the flip is that of the other state, and the node
between the read devices, which floats in that state, is still settling at
1.5 us.
