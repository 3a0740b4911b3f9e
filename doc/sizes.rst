.. ===========================================================================
..  sizes.rst              Sizes files and the schematics written from them
.. ===========================================================================

===========
Sizes files
===========

1. Cells
========

Every cell is described by one sizes file, ``build/sizes/<cell>.json``, which
the sizing writes and ``python3 -m nahwake.xschem`` turns into a schematic, a
symbol and a netlist. A file holds the keys below.

.. list-table::
   :header-rows: 1
   :widths: 18 82

   * - Key
     - Contents
   * - ``cell``
     - cell name, an identifier that is not the name of a kit device
   * - ``ports``
     - port names in order, which is the order of the symbol's pins, the
       ``.subckt`` line and every instance line of the cell
   * - ``ports_dir``
     - optional direction of each port (``in``, ``out`` or ``inout``), which
       is ``inout`` where it is not given
   * - ``devices``
     - the devices, each an object with ``name``, ``kind``, ``pins`` and an
       optional ``role``

Devices with the same ``role`` are placed in one column of the schematic.

2. Device kinds
===============

A device's name must begin with the letter of its kind, and its ``pins``
object must name exactly the pins of the kind. Widths and lengths are in um.
The kinds are listed below.

.. list-table::
   :header-rows: 1
   :widths: 14 8 22 22 34

   * - Kind
     - Name
     - Pins
     - Sizes
     - Netlist line
   * - ``nmos``, ``pmos``
     - M
     - ``d g s b``
     - ``w`` (total), ``l``, ``ng``
     - ``XM1 d g s b sg13_lv_nmos w= l= ng= m=1``
   * - ``rppd``
     - R
     - ``1 2 bn``
     - ``w``, ``l``
     - ``XR1 1 2 bn rppd w= l= m=1 b=0``
   * - ``cap_cmim``
     - C
     - ``plus minus``
     - ``w``, ``l``
     - ``XC1 plus minus cap_cmim w= l= m=1``
   * - ``cell``
     - X
     - the child's ports
     - none
     - ``XAMP`` and the nets in the child's port order, then the child

The ``plus`` pin of ``cap_cmim`` is the top plate (pin c0 of the kit symbol)
and ``minus`` the bottom plate (c1). A ``cell`` device also carries ``cell``,
the name of the child, and its pins must name every port of the child and
nothing else. No instance of a project cell carries ``m=``, so a repeated
cell is listed as several instances.

An instance of ``error_amp`` in ``ldo`` reads as below.

.. code-block:: json

   {"name": "XAMP", "kind": "cell", "cell": "error_amp", "role": "core",
    "pins": {"VDD": "VDD", "VSS": "VSS", "INP": "VREF", "INN": "tap", "NBIAS": "nbias", "OUT": "gate"}}

3. Matched groups
=================

The two-row layout (``nahwake.layout.rows``) places the units of matched
devices side by side in a row. A unit of a matched group carries the keys
below as well, and every unit and dummy of a group has the same kind,
``w``, ``l`` and ``ng``.

.. list-table::
   :header-rows: 1
   :widths: 18 82

   * - Key
     - Contents
   * - ``group``
     - name of the matched group (``M2``)
   * - ``side``
     - the device that the unit is a part of (``M2A``)
   * - ``pattern``
     - ``centroid`` or ``interdigitated``

The centroid pattern nests the sides around each other with the side of most
units outermost, so two sides of two units read A B B A. The interdigitated
pattern takes the sides in turn (A B A B) and needs as many units on each
side. A dummy of a group has the role ``dummy`` and the ``group`` key but no
``side`` or ``pattern``, and half of the group's dummies are placed at each
end. The groups of a row are placed in the order in which they first appear
in the file, and the other devices follow them.

Devices of role ``core`` or ``mirror`` without a ``group`` form one centroid
group, placed first, whose sides are the names less a trailing capital
(``M15A`` is a unit of ``M15``), with the dummies that have no ``group`` at
its ends. ``cgm_bias`` is placed this way.

The netlist holds every unit and dummy as a device of its own. LVS merges
the parallel units and drops the dummies, whose terminals are all on VSS or
VDD.

4. Writer
=========

The writer takes every sizes file of a hierarchy at once, in any order, and
the folders for schematics, netlists and xschem's HOME.

.. code-block:: sh

   python3 -m nahwake.xschem build/sizes/ldo.json build/sizes/error_amp.json ... build/xschem build/xschem build/home

It writes each child's schematic and symbol before the cells above it, then
netlists every cell. The netlist of a cell holds its own subcircuit first and
the subcircuit of every cell below it once, so ``build/xschem/ldo.spice`` can
be read alone. A child that has no sizes file among those given is an error.

Schematics name the symbols of project cells without a folder
(``error_amp.sym``), and the netlister puts the schematic's folder ahead of
the kit's library path, so the committed copies in ``xschem/`` equal the
built ones. Note that the folder must come first, because xschem's own
library holds symbols with common names (``res.sym``).

Every netlist is compared with the sizes files. It must end in a complete
line, hold no symbol that xschem reported missing, define each subcircuit
once with the ports of its sizes file, and hold exactly the device lines
that the sizes give. xschem exits 0 or 10 on a missing symbol and leaves an
empty subcircuit for a missing schematic, so these checks are the only guard.

In the Makefile, ``CELLS`` names every cell that has a schematic and
``LAYOUT_CELLS`` the cells drawn on their own. Do not pass a glob of
``build/sizes/*.json``, because that folder also holds the report of the bias
sizing.
