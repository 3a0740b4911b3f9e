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
commit whose ldo.toml note gives the two solvers' times in the order it
names them, with an empty HOME, each run alone on this machine: one on all
8 cores, one held with ``taskset`` to 2 cores, so that ``nproc`` and so the
job count give 2. The Python packages were already installed.

.. list-table::
   :header-rows: 1
   :widths: 20 12 12 56

   * - Part
     - 8 cores (s)
     - 2 cores (s)
     - Contents
   * - set-up
     - 2
     - 6
     - ``make setup``: pip install of ``requirements.txt``
   * - tables
     - 23
     - 52
     - 70 ngspice sweeps of 40 devices each (5 finger widths, 8 lengths)
   * - sram-rail
     - 57
     - 129
     - ten transients and ac runs of the 16x16 array, and the two bench models
   * - sizes
     - 25
     - 20
     - bias and regulator sizing: the window, the loop cases and short operating points
   * - schematics
     - 0
     - 0
     - xschem writes and netlists the cells
   * - transient
     - 34
     - 88
     - the transient model at every corner with the boost's six variations, and the bias start-up runs
   * - layouts
     - 3
     - 4
     - ``ldo``, its seven subcells, ``cgm_bias`` and the primitive samples
   * - benches
     - 3
     - 4
     - the testbench schematics and their netlists
   * - tests
     - 123
     - 108
     - ``make test``: about 750 pytest cases, of which the enable bench with the full array takes about 50 s
   * - signoff
     - 474
     - 1380
     - drc, lvs and pex of ``ldo``, its subcells, ``cgm_bias`` and the primitive samples, and every testbench on the extracted ldo over the corners and 40 samples
   * - total
     - 744
     - 1791
     -

The 2-core run took 29.9 minutes and the 8-core run 12.4 minutes, within
the 60-minute limit. The table build is held to one ngspice
run per device, corner and VSB, 70 in all, because every finger width and
length sits on the nodes of one sweep. Its ngspice CPU time, which
``python3 -m nahwake.tables`` prints as ``ngspice_cpu_s``, was 82.0 s in
the 2-core run and 88.7 s in the 8-core run, against a budget of 2
minutes. A run of ``python3 -m nahwake.tables --jobs 8`` alone on the
machine after the 2-core run took 87.5 s. An earlier 8-core CI run, on the
commit that gave the review table the extracted rows, gave 128.4 s; none of
the three runs here repeated it, and its cause was not found.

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
is built. The 2-core run above kept both cores for 29.9 minutes, so
it used at most 60 CPU-minutes. The table below sets the parts built
so far beside their estimate; the figures of the 2-core run are its wall
time on both cores.

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - Estimate of the plan
     - CPU-min
     - Measured so far
   * - dc, psrr, stb, load_step, enable (with the rail model)
     - 16
     - 43.6 CPU-min of bench runs on the extracted ldo in the 2-core run
       (section 4), with the retention, array, mode_change and dc_boost
       cases (dc_boost is since merged into dc, section 5)
   * - enable with the full array at tt_27, once
     - 2
     - about 1 CPU-min, in ``make test``
   * - SRAM rail model and the transient model (no line of the plan)
     - 0
     - at most 7 CPU-min
   * - gm/ID tables, pytest, prediction study
     - 10
     - at most 6 CPU-min for tables, sizes and pytest, and 3.9 for the
       prediction study (section 8)
   * - startup, readback, faults, layouts of ldo
     - 62
     - about 1 CPU-min for the layouts and the drc, lvs and pex of every
       cell; no startup, readback or fault bench yet

The bench runs on the extracted ldo cost about 2.7 times the plan's 16
CPU-minutes, because every run carries about 2300 parasitic resistors and
capacitors and the four stb benches alone make 540 runs. The 2-core run
still ends within 60 minutes, with about 30 minutes left for the startup
and readback benches and the faults.

3. Transient benches
====================

The bench runs of one ``signoff run`` on 4 cores, on the commit that listed
the transient benches' rows in ``signoff/pending``, took about 22
CPU-minutes, counted from the time stamps of each run folder. The transient
benches made up 8.5 CPU-minutes of them: load_step 5.0 (90 runs), enable 3.0
(90 runs) and mode_change 0.5 (10 runs), post scripts included. Every
transient step is at most 2 ns. These figures are from the ldo schematic,
before the layout; section 4 gives them on the extracted ldo.

4. Extracted benches
====================

Since ``ldo`` is laid out, ``signoff run`` measures every bench on its
extracted netlist: 185 devices, 1069 resistors and 1247 capacitors. The
table gives the CPU-minutes of the bench runs in the two CI runs of
section 1, counted from the time stamps of each run folder (from its deck
to its post script's log), post scripts included. Each ngspice run uses one
thread.

.. list-table::
   :header-rows: 1
   :widths: 30 14 18 18

   * - Bench
     - Runs
     - 2 cores (CPU-min)
     - 8 cores (CPU-min)
   * - dc
     - 181
     - 2.1
     - 2.8
   * - dc_boost
     - 90
     - 1.9
     - 2.2
   * - stb
     - 270
     - 8.6
     - 11.4
   * - stb_retention
     - 90
     - 2.9
     - 3.9
   * - stb_array
     - 90
     - 3.3
     - 3.8
   * - stb_retention_array
     - 90
     - 2.7
     - 3.7
   * - psrr
     - 180
     - 2.6
     - 3.8
   * - load_step
     - 90
     - 12.2
     - 17.8
   * - enable
     - 90
     - 6.1
     - 9.1
   * - mode_change
     - 10
     - 1.2
     - 1.4
   * - bias
     - 5
     - 0.0
     - 0.1
   * - total
     - 1186
     - 43.6
     - 60.0

The bench runs took 22.9 minutes of wall time on 2 cores and 7.9
minutes on 8. On 8 cores each run takes about 38% longer than on 2, the
same runs with the same figures to the last digit, so the runs share more
than the cores; the table build grows by only 8%
(section 1). The load_step bench is the dearest: its 90 runs on the
extracted netlist cost more than twice the 5.0 CPU-minutes they took on
the schematic (section 3). ``make schematic-rows``, which runs every bench
on the ldo schematic beside them and is not part of CI, took 4.4 minutes
on 8 cores on the commit that made gate_boost's detector 3 um by 0.75 um.

Since the runs of section 1, the dc_boost bench also runs boost_dc_typical
(tt_27, 10 uA and 1 mA, 40 samples), boost_dc_hot (the same at ff_85) and
boost_dc_corners at 10 uA: 420 runs in place of 90. A 2-core CI run
(``taskset``, alone on the machine) with them, on the commit that says the
slow run's cause below was not found, took 2280 s (38.0 minutes), of which
the signoff part took 1816 s; its bench runs took 56.6 CPU-minutes, dc_boost
8.2 of them, stb 11.1 and load_step 13.6.

The time of the same runs varies between CI runs on this machine, and the
cause was not found. An 8-core CI run on the commit that added
boost_dc_typical took 1159 s, and its signoff part 889 s, about twice the
474 s of section 1 for 170 more runs: every bench took about twice its CPU
time of section 1 (stb 24.5 CPU-minutes, load_step 29.3), with nothing else
of this project running beside it but a 2-minute run of the dc_boost bench
at ff_85 on 2 cores and a few single ngspice runs. A 2-core run at that
pace, with the 420 dc_boost runs, would pass the 60-minute limit; at the
pace of the runs above it ends 22 minutes within it.

5. Converged steps and the merged dc bench
==========================================

The load step runs its rise (10 uA to 1 mA) and its release as two
transients, each from its own operating point: the rise over 1 us at a
0.2 ns maximum step and the release over 4 us at 4 ns. Enable and
mode_change run at 8 ns. The dc bench prints boost_dc_na beside vreg_v and
iq_ua, so boost_dc_typical and boost_dc_corners share the runs of vreg, iq,
vreg_corners and iq_corners, and the dc_boost bench is gone.

The table gives each step with the figures at that step and at half of it
on the extracted ldo at ss_85, 1.08 V, without mismatch. Each comes from a
single run of the bench's deck on the header and extracted netlist that
signoff writes, with the maximum step of each tran line set. The load
step's figures at its step equal those of the run after the change below.

.. list-table::
   :header-rows: 1
   :widths: 22 14 34 30

   * - Run
     - Step (ns)
     - Figure
     - At the step / at half
   * - load_step rise
     - 0.2
     - undershoot_mv
     - 90.93 / 91.34
   * - load_step rise
     - 0.2
     - boost_peak_ua
     - 16.17 / 16.19
   * - load_step release
     - 4
     - overshoot_mv
     - 168.72 / 168.33
   * - load_step release
     - 4
     - release_recover_us
     - 0.4134 / 0.4130
   * - enable
     - 8
     - settle_us
     - 1.3375 / 1.3388
   * - mode_change
     - 8
     - retention_error_pct
     - 0.16712 / 0.16708

The same pairs at the other nine corner and supply points moved each figure
by at most 0.82% (undershoot_mv at ss_0, 1.32 V: 77.19 mV at 0.2 ns, 77.83
mV at 0.1 ns and at 0.05 ns). Samples 3, 12 and 28 of the 40 at ss_85 and
1.08 V, of which sample 3 dips most, moved by at most 0.31% at 0.1 ns. A
0.5 ns rise fails the rule (89.57 mV against 90.82 mV at 0.25 ns), and so
does an 8 ns release (release_recover_us 0.3086 us against 0.3048 us at
ff_85, 1.08 V). Enable and mode_change moved by at most 0.14% between 8 ns
and 4 ns at every point. ``tests/test_ldo_steps.py`` repeats the check on
the ldo schematic.

The next table gives the CPU-minutes of the dc, dc_boost and load_step runs
on 4 cores before and after the change, counted from the time stamps of
each run folder as in section 4. The run before was
``signoff sim signoff/ldo.toml dc dc_boost load_step -j 4`` on the commit
that says where node m sits at DC, and the run after was
``signoff sim signoff/ldo.toml dc load_step -j 4`` on the commit that
converges the transient steps. Other work kept the machine's load average
at 15 to 20 during both, so the times are higher than on a quiet machine.

.. list-table::
   :header-rows: 1
   :widths: 24 16 20 16 20

   * - Bench
     - Runs before
     - CPU-min before
     - Runs after
     - CPU-min after
   * - dc
     - 181
     - 3.0
     - 421
     - 10.9
   * - dc_boost
     - 420
     - 10.6
     - 0
     - 0
   * - load_step
     - 90
     - 15.0
     - 90
     - 20.8
   * - total
     - 691
     - 28.6
     - 511
     - 31.7

The merge saves 180 runs and 2.7 CPU-minutes. A dc run now takes 1.6 s
against 1.0 s for the former deck, because the command reads the netlist
and starts Python before ngspice. The converged load step costs 13.8 s a
run against 10.0 s at the former 2 ns step over 9 us.

The enable and mode_change benches were timed the same way, one after the
other, with ``signoff sim signoff/ldo.toml enable mode_change -j 4`` on the
two commits. The 90 enable runs took 8.6 CPU-minutes at 2 ns and 4.2 at
8 ns, and the 10 mode_change runs 1.3 and 0.6. Their rows moved by less
than 0.1% (settle 1.3376 us at 2 ns and 1.3376 us at 8 ns in its worst
sample, settle_corners 1.7844 us and 1.7840 us, mode_change 0.68905% in
both).

6. Budget from the 38.0-minute run
==================================

The budget starts from the 2-core run of section 4 with the four boost_dc
rows: 38.0 minutes in all, of which 56.6 CPU-minutes of bench runs. Since
then the dc_boost runs are merged into dc, the load step runs its two edges
at converged steps, enable and mode_change run at 8 ns, the load step's
crossing (ss_85 with bcs passives, 1.08 V) is one more run of its own bench,
and ``make transient`` adds the detector's and the arm's offsets at three
sigma to the boost's variations.

With the replica-rested switch of gate_boost, the load step at ss_85 and
1.08 V on the extracted ldo dips 88.77 mV at the bench's 0.2 ns step and
88.81 mV at 0.1 ns, with a boost peak of 11.50 uA and 11.52 uA. Both come
from runs of a rise deck written apart from the project's benches, on the
extracted netlist of the commit whose decks keep the boost nodes' nodesets
in their netlist's spelling, with the kit's ss sections at 85 C and Gear
integration. The load_step bench gives 88.76 mV in the CI run below.

A 2-core CI run (``taskset -c 0,1``, an empty HOME, a fresh clone) on the
commit whose decks keep the boost nodes' nodesets in their netlist's
spelling took 2330 s (38.8 minutes) and ended in SIGNOFF OPEN with only the
two startup rows open. The parts are listed below beside the 38.0-minute
run where it gave them.

.. list-table::
   :header-rows: 1
   :widths: 24 18 18 40

   * - Part
     - 38.0-minute run (s)
     - This run (s)
     - Change
   * - tables to benches
     - not kept
     - 560
     - ``make transient`` took 332 s, with the offsets at three sigma
   * - tests
     - not kept
     - 118
     - 808 cases
   * - signoff
     - 1816
     - 1652
     - the merge and the converged load step
   * - total
     - 2280
     - 2330
     -

The bench runs of the same run are given below in CPU-minutes, counted from
the time stamps of each run folder as in section 4. The runs column is this
run's.

.. list-table::
   :header-rows: 1
   :widths: 30 14 18 18

   * - Bench
     - Runs
     - 38.0-minute run (CPU-min)
     - This run (CPU-min)
   * - dc
     - 421
     - not kept
     - 8.6
   * - dc_boost
     - 0
     - 8.2
     - 0 (merged into dc)
   * - stb, four benches
     - 540
     - 11.1 (stb alone)
     - 18.5
   * - psrr
     - 180
     - not kept
     - 2.5
   * - load_step
     - 90
     - 13.6
     - 18.6
   * - load_step_crossing
     - 1
     - 0
     - 0.2
   * - enable
     - 90
     - not kept
     - 3.8
   * - mode_change
     - 10
     - not kept
     - 0.5
   * - bias
     - 5
     - not kept
     - 0.0
   * - total
     - 1337
     - 56.6
     - 52.7

The run leaves 21.2 minutes of the 60-minute limit, about 42 CPU-minutes
on 2 cores. The parts still to come were costed in the plan at 14 to 23
CPU-minutes for the readback on the schematic cell (28 to 46 with the
extracted cell), 13 for the start-up toggles, about 12 for the no_startup
fault's rerun and about 1 for the toggles on the extracted ldo. The
readback on the schematic cell, the toggles and the fault fit with the
lower readback figure. The extracted cell does not, unless ``make
transient`` or the load step gets cheaper first. The prediction study,
measured since at 3.9 CPU-minutes (section 8), takes about a tenth of the
room that is left.

7. Own rule checks
==================

``make rules`` checks LU.b and the wide-metal spaces on the 16 cells'
GDS in about 0.3 s, and the two layout faults, each a patch, a rebuild of
two GDS and a rerun of the check in a copy of the project, took 3 s
together in ``signoff run signoff/ldo.toml --only faults`` on the commit
that adds them to CI. Neither moves the budget of section 6. The cc_half
fault rebuilds ccomp and ldo, extracts ldo again and reruns the 30 stb runs
of phase_margin_corners. The three faults took 36 s together in a whole
``signoff run signoff/ldo.toml -j 6`` on 6 cores, on the commit that plants
cc_half, where the faults check takes the clean figures from the run's own
spec check. Run alone with ``--only faults``, the check first runs the whole
spec on a clean copy, so it is not a cheap way to try one fault.

8. Prediction study
===================

``make accuracy`` sizes, netlists and simulates the six variants of
``designs/accuracy.toml`` (84 ngspice runs of the bias, dc and stb
testbenches on their schematics). A run with ``JOBS=4``, held with
``taskset`` to 4 cores, took 87 s of wall time and 3.9 CPU-minutes: 3.4
for sizing and netlisting, which repeat ``make sizes`` once per variant,
and 0.5 for the ngspice runs. One variant alone (``make accuracy-one``)
took 37 s of wall time and 0.7 CPU-minutes. The whole study stays under 5
CPU-minutes, so CI runs it in full after the benches, at about 2 minutes
of wall time on 2 cores.
