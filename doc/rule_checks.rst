.. ===========================================================================
..  rule_checks.rst        LU.b and wide-metal checks on the layouts
.. ===========================================================================

===================
Layout rule checks
===================

1. Checks
=========

Two checks written with klayout.db measure a cell of a GDS, with everything
below it, against the latch-up tie distance LU.b and the wide-metal spaces
of the kit's SG13G2 layout rules (sections 5.16, 5.17, 5.25 and 7.2). They
read the drawn layers flat and do not run the kit's DRC deck, but they
derive N+ Activ, substrate ties and wide lines as that deck does.

The commands are given below, each run from the root of the repository.

.. list-table::
   :header-rows: 1
   :widths: 50 50

   * - Command
     - Measures
   * - ``python3 -m nahwake.rules.lu_b GDS CELL``
     - the largest distance from any point of N+ Activ outside NWell to the
       nearest substrate tie
   * - ``python3 -m nahwake.rules.wide_metal GDS CELL``
     - per layer, the space beside a wide line over a qualifying parallel
       run with the least margin to its rule, and every violation

Both take ``--lyp FILE`` to name the layer properties file that the layer
map is checked against. Without it the file is ``$NAHWAKE_LYP`` if that is
set, else the kit's ``sg13g2.lyp`` under ``$PDK_ROOT``.

2. Rules
========

The limits are listed below. A width or a run must be strictly above its
figure, and a space equal to its rule passes.

.. list-table::
   :header-rows: 1
   :widths: 16 22 18 16 28

   * - Rule
     - Layers
     - Line wider than (um)
     - Run above (um)
     - Least space (um)
   * - M1.e
     - Metal1
     - 0.30
     - 1.0
     - 0.22
   * - Mn.e
     - Metal2 to Metal5
     - 0.39
     - 1.0
     - 0.24
   * - M1.f, Mn.f
     - Metal1 to Metal5
     - 10.0
     - 10.0
     - 0.60
   * - TM2.bR
     - TopMetal2 outside IND
     - 5.0
     - 50.0
     - 5.0

LU.b allows at most 20 um from any part of N+ Activ outside NWell to a
substrate tie.

3. Derived layers
=================

N+ Activ is Activ outside pSD and nSD:block, and a substrate tie is Activ
inside pSD. Both count only outside NWell and PWell:block. The distance is
Euclidean, from every point of the N+ area, not only from its vertices.

A wide line is the part of a layer that remains after the layer is shrunk
by half the width and grown back, so a line of exactly the width is not
wide. The run is the projected length of a neighbour's edge onto the
facing edge of the wide part. Each facing pair of edges is measured once,
even where both lines are wide. A pair that meets both the e rule and the
f rule of a layer is held to both, and a violation of both is listed twice.

Every layer is checked by name and pair in the layer properties file before
the layout is read. The names and pairs are listed below.

.. list-table::
   :header-rows: 1
   :widths: 30 20 50

   * - Name
     - Pair
     - Check
   * - Activ.drawing
     - 1/0
     - LU.b
   * - pSD.drawing
     - 14/0
     - LU.b
   * - nSD.block
     - 7/21
     - LU.b
   * - NWell.drawing
     - 31/0
     - LU.b
   * - PWell.block
     - 46/21
     - LU.b
   * - Metal1.drawing to Metal5.drawing
     - 8/0, 10/0, 30/0, 50/0, 67/0
     - wide metal
   * - TopMetal2.drawing
     - 134/0
     - wide metal
   * - IND.drawing
     - 27/0
     - wide metal

4. Output
=========

Each check prints ``key = value`` lines on standard output. A figure is a
number in um with three decimals, and a place is ``x y`` in um. The word
``none`` stands where there is nothing to measure, so that it cannot be
read as a distance of zero, and a sentence follows it on the same line or
the next. The lines are listed below.

.. list-table::
   :header-rows: 1
   :widths: 34 66

   * - Line
     - Value
   * - ``lu_b_um``
     - the largest distance, ``none`` when the cell has no N+ area outside
       NWell, or ``inf`` when it has N+ area but no substrate tie
   * - ``lu_b_at``
     - the place of that distance, or ``none``
   * - ``lu_b: ...``
     - a sentence for ``none``, ``inf``, a violation or an undecided result
   * - ``wide_metal_space_um.LAYER``
     - ``SPACE rule NAME RULE margin MARGIN at X Y``, or ``none (REASON)``
       when the layer has no shape, no wide line or no neighbour within
       2.4 um (20 um on TopMetal2) over a qualifying run
   * - ``wide_metal_violation``
     - ``NAME SPACE below RULE at X Y``, one line for each violation
   * - ``wide_metal_violations``
     - the number of violations

Where two places give the same figure, the lower x and then the lower y is
reported, so the place does not depend on the order in which shapes were
drawn.

The exit status is given below. Any status other than 0 is a failure.

.. list-table::
   :header-rows: 1
   :widths: 12 88

   * - Status
     - Meaning
   * - 0
     - every rule is met, including a cell with nothing to measure
   * - 1
     - a violation, or an LU.b result that cannot be told from 20 um
   * - 2
     - the check could not run: a missing, unreadable or empty layout, a
       missing cell, no ``PDK_ROOT``, or a layer map that does not match
       the layer properties file. The reason goes to standard error and
       nothing goes to standard output.

5. Accuracy and limits
======================

LU.b is found by a bisection on the distance. The ties are grown by a
polygon that holds a circle of that radius, and any N+ left outside gives
points whose exact distance to the tie edges is taken. The reported figure
is such an exact distance, so it is never above the true one, and it lies
within about 3 nm of it. A result within that band of 20 um is reported as
undecided and fails.

Spaces beside wide lines are taken without shielding, because shielding in
klayout.db can drop the pair between two lines that are wide over their
whole width. A pair can then be measured through a line that lies between
its two edges. Such a pair is never nearer than the line between, so the
reported space is unchanged, but it can add a violation where the line
between is itself too close over a run too short for the rule.

The kit's DRC deck flags an N+ area under LU.b only where no part of it
touches the tie grown by 20 um in octagon steps, so it passes an area
whose far corner alone is beyond 20 um, which this check fails. On two
0.5 um Metal2 lines 0.2 um apart, run flat, the deck reports M2.b but not
M2.e, and this check reports M2.e.

The 1 nm gap that the kit's deck cuts around DigiSub is not removed from
the substrate, and a tie needs no contact, as in the deck. TopMetal1 has no
wide-line rule in the kit and is not checked.

6. Every drawn cell
===================

``make rules`` runs both checks on the GDS of every cell that
``signoff/ldo.toml`` lists, with ``python3 -m nahwake.rules.cells
signoff/ldo.toml``, and CI runs it after the layouts. It prints a line for
each cell and layer, then ``lu_b_um`` (the worst over the cells with N+
area outside NWell), ``wide_metal_violations`` (the count over every cell)
and ``wide_metal_margin_um`` (the least margin). It exits with 1 and the
line ``rules: LU.b fails`` or ``rules: wide-metal spacing fails`` when a
rule is broken, and with 2 when a layout is missing or no cell has N+ area.
A signoff command bench cannot carry these rows, because signoff takes no
figure from a command that does not read the extracted netlist.

The figures below come from ``make rules`` on the commit that adds it to
CI. Spaces are in um, with the margin to the rule in parentheses, and a
dash stands for a layer with no wide line, or no neighbour within 2.4 um
of one over a qualifying run. No cell has TopMetal2.

.. list-table::
   :header-rows: 1
   :widths: 18 16 13 13 13 13 14

   * - Cell
     - LU.b (um)
     - Metal1
     - Metal2
     - Metal3
     - Metal4
     - Metal5
   * - ldo
     - 8.905
     - 0.780 (0.560)
     - 0.300 (0.060)
     - 0.500 (0.260)
     - 0.410 (0.170)
     - 0.600 (0.360)
   * - cgm_bias
     - 3.930
     - 0.780 (0.560)
     - \-
     - \-
     - \-
     - \-
   * - error_amp
     - 8.905
     - \-
     - \-
     - \-
     - \-
     - \-
   * - gate_boost
     - 8.155
     - \-
     - \-
     - \-
     - \-
     - \-
   * - pass_device
     - no N+
     - \-
     - 0.300 (0.060)
     - \-
     - \-
     - \-
   * - divider
     - no N+
     - 0.780 (0.560)
     - \-
     - \-
     - \-
     - \-
   * - ccomp
     - no N+
     - 0.820 (0.600)
     - \-
     - \-
     - \-
     - \-
   * - cload
     - no N+
     - \-
     - \-
     - \-
     - \-
     - \-
   * - prim_nmos_max
     - 19.328
     - \-
     - \-
     - \-
     - \-
     - \-
   * - prim_nmos_min
     - 1.872
     - \-
     - \-
     - \-
     - \-
     - \-

The other primitive samples (prim_pmos, prim_rppd and prim_cmim, each at
its smallest and largest size) have no N+ area outside NWell and no wide
line with a neighbour. The worst LU.b distance is the largest NMOS sample's,
0.67 um inside the limit, because its only tie lies at one end of the
device. The least wide-metal margin is 0.06 um, between the Metal2 straps
of pass_device, in the cell and in ldo. The whole run takes about 0.3 s.

Two faults of ``signoff/ldo.toml`` plant a layout bug in a copy of the
project, rebuild the cell's GDS and ldo's, and must make ``python3 -m
nahwake.rules.cells signoff/ldo.toml`` fail. ``lu_b_tie_away`` moves
cgm_bias's substrate-tie strip 25 um down (28.930 um in cgm_bias), and
``wide_metal_straps`` draws pass_device's Metal2 straps 0.2 um apart (two
M2.e violations in pass_device and two in ldo). Both were caught in
``signoff run signoff/ldo.toml --only faults`` on the same commit, which
took 3 s.
