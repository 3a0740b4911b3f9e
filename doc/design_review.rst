.. ===========================================================================
..  design_review.rst      Findings of the plan review and their coverage
.. ===========================================================================

=============
Design review
=============

1. Findings
===========

Findings R1 to R18 come from the design review of the plan before design
work, and R19 to R23 from the review of its measured-margins change, made
after the first drawn block. Each of them changed the plan. The table below
gives, for every finding, the case that fails, its severity, the fix, and the
test or run that covers it. A finding whose part is not built yet names the
step of the order of work that adds its coverage and is marked open.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Coverage
   * - R1
     - A 10 uA to 1 mA step in 100 ns dips VOUT 110 mV to 157 mV, because the
       static tail moves the pass gate only about 28 mV in the first 20 ns.
     - high
     - ``gate_boost`` pulls the pass gate down while VOUT falls, sized with a
       time-domain model at every corner.
     - Covered on the extracted ldo: the load_step bench runs the rise and
       the release as two transients from their own operating points, at
       0.2 ns and 4 ns, steps that a run at half of each confirms within 1%
       (CI time, sections 5 and 6). In ``signoff run signoff/ldo.toml`` on the commit whose decks keep the boost nodes' nodesets in their netlist's spelling the
       project row undershoot gives 81.5 mV at worst over the samples
       (tt_27, 1.08 V, sample 9), undershoot_corners 88.8 mV (ss_85, 1.08
       V) and undershoot_crossing 84.9 mV (ss_85 with bcs passives, 1.08 V),
       against 90 mV. In ``signoff run signoff/ldo.toml`` on the commit that made gate_boost's detector 3 um by 0.75 um, at the former 2 ns step, the first two
       gave 86.7 mV and 83.0 mV. The switch MNO (1 um by 0.13 um) takes its
       gate from node m through a coupling MIM (R20), and a 15 kOhm
       degeneration damps the boost's ring (section 3.1). The wiring on node
       m (8.0 fF) and on the switch gate (5.0 fF) costs about 23 mV at
       ss_85: runs of the rise deck with those capacitances taken out of the
       extracted netlist dip 65.6 mV. The target of 80 mV at the worst
       sample and corner is not met (``brief:boost:undershoot_80``). ``make
       transient`` runs the tool's time-domain model at every corner with
       the boost's threshold, response and peak moved 25% each way and the
       detector's and the arm's offsets at three sigma (69.7 mV at worst,
       ss_85, 1.32 V, threshold +25%), and ``tests/test_transient.py`` holds
       its undershoot and overshoot within 15% of the load_step bench's two
       edges on the netlist at tt_27 and ss_0.
   * - R2
     - With the SRAM idle the pass device carries about 2 uA, the second pole
       falls below the unity-gain frequency and the margin is near 0 degrees.
     - high
     - The 90 kOhm divider is the minimum load, and phase_margin also runs at
       no external load.
     - Covered in part: the divider is 90 kOhm of rppd (R1 one 30 kOhm unit,
       R2 two). On the extracted ldo the stb bench runs phase_margin at 0, 10
       uA and 1 mA, the project row phase_margin_retention runs at no external
       load, and the stb_array and stb_retention_array benches run the project
       rows phase_margin_array and phase_margin_retention_array with the SRAM
       rail model on VOUT and no external load. The least of them is 51.9
       degrees (retention with the array, ff_85, 1.32 V) in ``signoff run
       signoff/ldo.toml`` on the commit that made gate_boost's detector 3 um
       by 0.75 um, against 53.9 degrees on the schematic in ``make
       schematic-rows`` on the same commit. The enable bench runs settle and
       settle_corners with the rail's wake model on VOUT and no external load:
       1.34 us at worst over the samples and 1.78 us at worst over the corners
       (ss_0, 1.08 V) on the extracted ldo, against 1.24 us and 1.61 us on the
       schematic.
   * - R3
     - Iq reaches 42 uA to 58 uA at ff_85, 1.32 V and 1 mA once the sense
       branch and corner scaling are counted.
     - high
     - The budget is kept per corner with the sense branch as its own line and
       a sense-to-tail gain of at least 3.
     - Covered in part: the tool prints the budget per corner and supply end,
       and ``tests/test_regulator.py`` holds the estimate at ff_85, 1.32 V and
       1 mA against an operating point of the netlist within 5% (36.0 uA
       estimated, 37.6 uA simulated, with gate_boost). The dc bench measures
       iq on the extracted ldo: 29.0 uA at worst over the samples and 37.2 uA
       at worst over the corners (ff_85, 1.32 V, 10 uA) in ``signoff run
       signoff/ldo.toml`` on the commit that made gate_boost's detector 3 um
       by 0.75 um, against 29.5 uA and 37.4 uA on the schematic in ``make
       schematic-rows`` on the same commit.
   * - R4
     - Halving Cc costs only 11 to 12 degrees at light load, so cc_half may
       not fail.
     - medium
     - Cc is kept at the low end of the band where Cc/2 falls below 45
       degrees, or the fault is listed as a miss.
     - Covered: the tool prints the phase margin with Cc and with Cc/2 at
       every case. The cc_half fault of ``signoff/ldo.toml`` draws each unit
       of ccomp at half its capacitance (7.055 um square in place of 10 um)
       and extracts ldo again, and phase_margin_corners then falls to 39.6
       degrees (ff_85, 1.32 V, no load) against 45, in ``signoff run
       signoff/ldo.toml`` on the commit that plants the fault.
   * - R5
     - The divider tap adds a pole near 20 MHz to 30 MHz at ff_85 and 10 uA,
       leaving 39 to 44 degrees.
     - high
     - A smaller divider, the tap node in the loop model, and a feed-forward
       capacitor where needed.
     - Covered in part: the loop model holds the tap node, and the
       phase_margin rows are measured on the extracted ldo (57.6 degrees at
       worst over the corners, ff_85, 1.32 V, no load, in ``signoff run
       signoff/ldo.toml`` on the commit that made gate_boost's detector 3 um
       by 0.75 um; 59.8 degrees on the schematic in ``make schematic-rows`` on
       the same commit). ``python3 -m nahwake.extracted`` reruns the loop
       model at tt_27, 1.08 V and 10 uA with the wiring that extraction finds
       (74.5 fF on the gate, 37.4 fF on the tap and 138.5 fF on VOUT, in place
       of the 20 fF allowance) and predicts 77.85 degrees, against 76.77
       degrees from the stb bench on the extracted ldo in that run;
       ``tests/test_extracted.py`` holds the two within 3 degrees. Open, step
       5: the predicted poles against the probe's fit over five variants.
   * - R6
     - At ss_0, 1.08 V and 1 mA the pass gate can reach only 0.4 V to 0.45 V,
       so 100 um to 120 um gives a margin near 1.
     - medium
     - The pass width is sized with the gate at that level, with a margin of
       1.5 to 2.
     - Covered in part: the pass device is sized with the gate at the
       amplifier's lowest usable output with a current margin of 1.5, and the
       vreg row at ss_0, 1.08 V and 1 mA is measured on the extracted ldo
       (vreg_corners from 0.900 V to 0.903 V in ``signoff run
       signoff/ldo.toml`` on the commit that made gate_boost's detector 3 um
       by 0.75 um). Open, step 6: the pass_quarter fault.
   * - R7
     - CI needs about 210 CPU-minutes with the full array in every enable run.
     - high
     - The enable bench uses an SRAM rail model, compared once with the full
       array.
     - Covered in part: ``make sram-rail`` writes the rail model of every
       corner from the schematic-level 16x16 array (SRAM rail model,
       section 3), and CI time, section 1, gives the cost of the rail model
       (4.3 CPU-minutes) and of one 3 us transient of the whole array
       (70.7 s of ngspice CPU time). ``tests/test_ldo_transient.py`` runs
       the enable bench at tt_27 and 1.08 V once with the rail's wake model
       and once with the whole transistor-level array, word lines at VSS and
       bit lines at VOUT, and holds the two settle times within 10%. They
       settle in 1.0737 us and 1.0730 us. The array run costs about
       50 CPU-seconds of ``make test``.
   * - R8
     - The input pair's source sits at 0.35 V to 0.45 V, past a VSB grid that
       ends at 0.3 V.
     - low
     - NMOS tables run VSB from 0 V to 0.6 V, and a lookup outside the grid
       raises.
     - Covered: the table tests look up just past each edge of every axis,
       the finger width included, and each must raise.
   * - R9
     - With M15's source at I RB the 4:1 loop settles about 16% below the
       lecture's current.
     - low
     - RB is set from the loop solved on the tables with the body effect, and
       the lecture's value is printed beside it.
     - Covered in part: ``make sizes`` solves RB on the tt_27 tables with the
       body effect (53.80 kOhm for 2 uA) and prints the lecture's values
       beside it. The seed RB of 1/gm13 (55.43 kOhm) gives 1.915 uA there,
       4.3% short rather than the finding's 16%, with M15's source at
       I RB = 0.108 V.
       ``tests/test_bias_sim.py`` holds the branch current within 3%, VGS13
       within 5 mV and gm13 within 5% against a transient of the generated
       netlist at tt_27. Open, step 2: the bias bench.
   * - R10
     - Leakage can lift a bias without its start-up branch out of the zero
       state within 0.1 us to 30 us.
     - low
     - Start-up is reached only within 5% of the settled current at a fixed
       time after EN or after the supply ramp.
     - Open, step 6: startup_ramp and startup_toggle with the no_startup
       fault.
   * - R11
     - After a load release the gate pull-down fires again and holds VOUT
       above the band.
     - high
     - The boost acts only while the divider tap is below VREF, and load_step
       applies the release edge.
     - Covered on the extracted ldo: load_step applies the 1 mA to 10 uA
       release in 100 ns and prints release_recover_us, the time until VOUT is
       back within 2% of its set point and stays there for 1 us. The project
       rows release_recover and release_recover_corners hold it at 2 us. In
       ``signoff run signoff/ldo.toml`` on the commit whose decks keep the boost nodes' nodesets in their netlist's spelling the worst figures are 0.87 us over the samples (tt_27, 1.32 V,
       sample 5) and 0.75 us over the corners (ss_85, 1.32 V), against 0.53
       us and 0.41 us in ``signoff run signoff/ldo.toml`` on the commit that made gate_boost's detector 3 um by 0.75 um. The boost still acts after the release,
       though only weakly. As VOUT falls back from its overshoot, det falls
       below its rest and lifts node m, the arm switch is on again once the
       tap is within about 30 mV of VREF, and MSA draws about 1.2 uA from the
       pass gate for about 0.7 us (ss_85, 1.32 V, in a run of the release
       deck on the extracted netlist). The pass device then carries about
       the load, and VOUT's return slows. With MSA's gate held at VSS the
       same run recovers in 0.29 us against 0.75 us. The tool's model runs
       the release at every corner with the arm comparator's lag.
   * - R12
     - A rest transconductance of the pull-down adds a capacitance beside Cc
       and masks cc_half.
     - medium
     - G tau stays below 0.1 Cc, the detector bias is budgeted, and an stb
       case runs with the boost output opened.
     - Covered in part: ``tests/test_ldo_transient.py`` runs the stb bench
       at no load and 1.08 V at every corner on the netlist and on a copy
       whose MSA drain is cut from the pass gate, and holds the unity-gain
       frequency and the fitted low pole within 10% of each other. The
       phase margin moves by at most 0.21 degrees (60.55 degrees with the
       boost and 60.34 degrees opened at ff_85), and the low pole by at most
       0.5%, in a run of that test on the commit that added the transient
       model's settle test. The cc_half fault is caught by
       phase_margin_corners (R4).
   * - R13
     - A start-up deadline of 1 us passes a bias that makes the settle row
       fail at ss_0.
     - medium
     - The deadline after EN is 0.5 us, and no_startup has a second entry for
       startup_ramp.
     - Covered in part: ``make transient`` prints the settle terms per corner
       (the bias start-up from a transient of the generated cgm_bias, the
       pre-slew, the slew and the linear settling; 1.38 us at worst, ss_0,
       1.08 V), beside the enable bench's settle_corners (1.78 us at worst on
       the extracted ldo, ss_0, 1.08 V, in ``signoff run signoff/ldo.toml`` on
       the commit that made gate_boost's detector 3 um by 0.75 um; 1.61 us on
       the schematic). Extraction slows the bias start-up: in a run of the
       ss_0, 1.08 V enable deck that also saved the bias nets, PBIAS came
       within 5% of its final value 0.67 us after EN on the extracted ldo and
       0.55 us on the schematic, with 78.8 fF of wiring on PBIAS and 32.5 fF
       on NBIAS, and the gate's fall and VOUT followed 0.15 us to 0.17 us
       later than on the schematic. Open, step 6: startup rows and both
       no_startup entries.
   * - R14
     - A telescopic amplifier cannot open the pass-gate window at ss_0 with
       1 mA and at ff_85 with no external load.
     - high
     - A folded cascode with a narrower pass device, and a window that the
       tool computes at every corner and supply and fails on when it is
       empty.
     - Covered in part: ``make sizes`` computes the window per corner and
       supply end at 1 mA with the current margin, at 10 uA and with no
       external load, against the range where Gma Roa stays above the gain
       floor, and prints the range with every device saturated beside it.
       ``tests/test_regulator.py`` holds a window just empty on each side.
       The project row vreg_no_load runs dc at ff_85 and 1.08 V with no
       load. The range with every device saturated is not met at ff_85 and
       ss_85 (``brief:window:saturated``).
   * - R15
     - A cascode bias built from NMOS VGS moves the wrong way over the
       corners.
     - high
     - Wide-swing biases from cgm_bias currents, each referred to its own
       rail, checked at every corner and supply.
     - Covered in part: each cascode bias is the cascode's replica on a
       narrower rail-side device in weak inversion, so the drain voltage
       under the cascode follows the saturation voltage over temperature.
       ``make sizes`` prints the saturation margin of every amplifier device
       at every corner and supply, and ``tests/test_regulator.py`` holds the
       sources, the mirror, the tail and the pair above zero. The diode-side
       NMOS cascode is below its saturation voltage at ff_85
       (``brief:sat:cascode_n_diode``). Open, step 7: the crossings.
   * - R16
     - psrr_10k fails on the plan's own figures at ss_0 with wcs passives.
     - high
     - psrr_10k budgeted at ss_0 with wcs passives and the real bias, with
       3 dB of predicted margin.
     - Covered in part: the loop model predicts PSRR at 10 kHz at every corner
       and load, and Rz lets a smaller Cc raise the unity-gain frequency. The
       psrr bench measures the row on the extracted ldo: 40.8 dB at worst over
       the samples (tt_27, 1.08 V, 1 mA, sample 31) and 40.3 dB over the
       corners (ss_85, 1.08 V, 1 mA) in ``signoff run signoff/ldo.toml`` on the commit whose decks keep the boost nodes' nodesets in their netlist's spelling, against 41.4 dB and 40.4 dB
       in ``signoff run signoff/ldo.toml`` on the commit that made gate_boost's detector 3 um by 0.75 um. In a CI run before the benches gave the boost's nodes
       their rest as nodesets, sample 27 at tt_27, 1.32 V and 1 mA read 37.5
       dB, because its operating point came from ngspice's transient
       fallback with the switch gate g2 unsettled (R17).
   * - R17
     - A static boost threshold switches on at DC in some samples.
     - high
     - A trigger through a coupling capacitor, armed by the tap below VREF.
     - Covered: the dc bench prints the drain current of MSA at the
       operating point beside vreg_v and iq_ua, held below 10 nA by the
       project rows boost_dc (ss_0, 1 mA, 40 samples), boost_dc_corners
       (every corner, 10 uA and 1 mA), boost_dc_typical (tt_27, 10 uA and 1
       mA, 40 samples) and boost_dc_hot (ff_85, the same). In ``signoff run signoff/ldo.toml`` on the commit whose decks keep the boost nodes' nodesets in their netlist's spelling they give
       1.29 nA, 4.60 nA, 3.28 nA and 8.59 nA at worst. boost_dc_hot gave
       19.6 nA with the former switch, whose gate sat on node m. The arm
       switch is on at DC, and the switch MNO's gate now rests at a replica's
       voltage (R20). The benches start g2, its replica node vr and node m at
       their rest as nodesets, and a probed run whose operating point needed
       ngspice's transient fallback fails: in a CI run without them, sample
       27 at tt_27, 1.32 V and 1 mA fell back, the 10 us fallback left g2 at
       0.27 V against 0.16 V settled, and the row read 18.2 nA where the
       settled point gives 1.04 nA. The same sample's 24.5 nA with the
       former 2 um by 0.5 um detector may have had the same cause, and was
       not rerun.
   * - R18
     - The tail is squeezed in retention at ss_0.
     - low
     - The tail is its own wide device in weak inversion, re-mirrored from
       the bias.
     - Covered in part: the tail is eight units of a weak-inversion NMOS
       re-mirrored from a cgm_bias mirror unit, and ``make sizes`` prints
       its margin in retention (16 mV at ss_0 and 1.32 V, the least). The
       project row phase_margin_retention runs stb in retention at every
       corner.
   * - R19
     - The sampled undershoot row can fail at a converged step: the worst
       samples at tt_27 and 1.08 V dipped 82.4 mV to 87.7 mV at 0.1 ns, and a
       target of 80 mV at the worst corner leaves out the 16 mV that mismatch
       adds.
     - high
     - The boost is chosen by the worst sample at a converged step, the
       transient model adds the arm's and the detector's offsets at three
       sigma, and the crossings run again at the converged step.
     - Covered in part: the load_step bench runs the rise at a 0.2 ns maximum
       step, which a run at 0.1 ns confirms within 1% (CI time, sections 5
       and 6), and undershoot runs over 40 samples. In ``signoff run signoff/ldo.toml`` on the commit whose decks keep the boost nodes' nodesets in their netlist's spelling the worst
       sample dips 81.5 mV (tt_27, 1.08 V, sample 9) and the worst corner 88.8 mV (ss_85, 1.08 V). The crossing of ss
       transistors with bcs passives at 85 C and 1.08 V is the project row
       undershoot_crossing (at most 90 mV), run by the load_step_crossing
       bench: 84.9 mV in the same run. ``make transient`` adds the detector's
       and the arm's offsets at 3 sigma to the boost's threshold (69.7 mV at
       worst, ss_85, 1.32 V, threshold +25%). The target of 80 mV is not met
       (``brief:boost:undershoot_80``), and the crossings outside CI are not
       rerun (``brief:study:crossings``).
   * - R20
     - Both cures for the boost's hot leakage slow the pull-down: an arm
       switch held off at DC trips about 9 mV below VREF and starts the
       pull-down at least 9 ns later, and a stacked pull-down lowers the peak.
     - high
     - The rest point is kept at tt and the cold corners and only the hot
       leakage is removed; boost_dc_hot stays listed rather than traded
       against the binding undershoot.
     - Covered: the switch MNO (1 um by 0.13 um) takes its gate g2 from node m
       through a 7 um by 7 um MIM, and g2 rests through the 0.15 um by 1 um
       NMOS MNP at the voltage of a diode replica 16 times MNO's width, fed
       from PBIAS by a 0.5 um by 8 um PMOS. MNO's rest current so follows the
       replica's over temperature, and node m's DC level no longer reaches the
       switch. In ``signoff run signoff/ldo.toml`` on the commit whose decks keep the boost nodes' nodesets in their netlist's spelling boost_dc_hot gives 8.59 nA at worst (ff_85, 1.32 V, 10 uA, sample 26) beside undershoot's
       81.5 mV (tt_27, 1.08 V, sample 9). The arm switch still rests on at DC.
   * - R21
     - A peak limit made of bias units spans a factor of 2 over the corners,
       and 15 uA at ss_0 gives 30 uA at ff_85.
     - high
     - A peak limit that does not follow the constant-gm unit, for example
       VREF across an rppd unit.
     - Open: the peak is set by MNO with a 15 kOhm rppd degeneration (four
       units of 0.5 um by 7.11 um), below the limit of the sink MCL (23.1 um
       by 1 um on the bias node vbb). It spans 8.6 uA (ss_0, 1.08 V) to 13.9 uA (ff_85, 1.32 V) over the corners and samples in ``signoff run signoff/ldo.toml`` on the commit whose decks keep the boost nodes' nodesets in their netlist's spelling,
       below the 15 uA to 20 uA of architecture 4.4 (``brief:boost:peak``).
       release_recover_corners gives 0.75 us at worst (ss_85, 1.32 V) in the same run.
   * - R22
     - The CI budget started from a 29.9-minute run with 57 CPU-minutes of
       benches, which 2 cores cannot give in that time.
     - medium
     - The budget starts from the 38.0-minute run with the four boost_dc
       rows, every new bench and fault is costed before it lands, and the
       boost_dc runs are merged.
     - Covered: CI time, section 6, starts from the 38.0-minute run and
       gives each change since, with the 2-core CI run of that commit (38.8 minutes).
   * - R23
     - The start-up row is judged only on a load model, which can hide a
       block that reaches its bias point late, and ss_85 is not checked.
     - medium
     - The model is held against the extracted ldo once at all five corners,
       the start-up is sized so that the model reaches the bias point by 0.45
       us, and a project row runs the toggles on the extracted ldo at ss_0
       and ss_85 with 1.08 V.
     - Open, step 6: the startup bench and the row on the extracted ldo
       (``brief:case:startup_extracted``).

2. Cases of the second plan review
==================================

Two cases were raised by a second reading of the plan and the specification,
and both hold for the plan as written. S1 concerns a part that is not built
yet, so it stands in ``signoff/pending`` under its own key. S2 is covered on
the extracted ldo by four stb benches.

.. list-table::
   :header-rows: 1
   :widths: 6 40 40 14

   * - Case
     - Failing case
     - Rule for the part
     - State
   * - S1
     - A regulator that does not regulate in retention still passes readback,
       because VOUT decays through the divider for only about 1 us of hold and
       the cells keep their data at 0.36 V.
     - The retention bench holds retention for at least 5 us and counts the
       bits only if VOUT settles and stays within 3% of 0.675 V.
     - not built yet (``brief:case:retention_hold``)
   * - S2
     - The stb bench runs only in active mode with CL alone on VOUT. In
       retention gm1 falls by about 25% and the array adds about 2 pF, which
       takes 50 degrees to about 41.
     - stb runs at VREF 0.6 V and 0.45 V, each with and without the array's
       rail capacitance, each held to 45 degrees, and the tool chooses Cc over
       all four.
     - Covered on the extracted ldo, see below.

The four stb cases of S2 run as the project rows below, on the extracted
netlist of ``ldo`` at both supply ends. Each row at every corner has a twin
with 40 samples at tt_27. The array cases load VOUT with the SRAM rail model
alone, whose rail capacitance is 0.681 pF at the largest (ff_0). The
schematic-level array gives about 0.67 pF at every corner, against the 2 pF
that the plan assumed, so the array lowers the worst margin by only about 1.3
degrees. The extracted figures come from ``signoff run signoff/ldo.toml`` on
the commit that made gate_boost's detector 3 um by 0.75 um, the schematic
figures from ``make schematic-rows`` on the same commit, with Cc at 11 units
and Cdet beside CL. Every worst figure at every corner lies at ff_85 and 1.32
V, and every worst sample at 1.32 V. Extraction lowers each margin by 2.0 to
2.4 degrees.

.. list-table::
   :header-rows: 1
   :widths: 18 34 10 14 12 12

   * - Bench
     - Row at every corner
     - VREF (V)
     - Load on VOUT
     - Worst corner, extracted (schematic) (deg)
     - Worst sample, extracted (schematic) (deg)
   * - stb
     - phase_margin_corners
     - 0.6
     - 0, 10 uA, 1 mA
     - 57.6 (59.8)
     - 60.3 (62.7)
   * - stb_retention
     - phase_margin_retention_corners
     - 0.45
     - none
     - 53.1 (55.2)
     - 55.3 (57.5)
   * - stb_array
     - phase_margin_array_corners
     - 0.6
     - array
     - 56.3 (58.4)
     - 59.0 (61.4)
   * - stb_retention_array
     - phase_margin_retention_array_corners
     - 0.45
     - array
     - 51.9 (53.9)
     - 54.0 (56.2)

The sizing tool chose Cc over all four cases at every corner and supply end
as 11 units of 0.152 pF (1.67 pF), with 50.4 degrees predicted at its worst
case (ss_85, 1.32 V, retention with the array). At ff_85 and 1.32 V it
predicts 57.6 and 51.1 degrees for the two array cases.

3. Transients of the load step and of enable
============================================

3.1 Ringing during the load edge
--------------------------------

At a converged step VOUT rang during the 100 ns edge of the load step,
near 75 MHz with the former boost. The ring is the boost's own loop: a fall
of VOUT pulls det down through Cdet, MPM lifts node m, the coupling MIM
lifts g2, MNO and MSA pull the pass gate down, and the pass device lifts
VOUT again. The runs below are rises of the load_step deck on the extracted
ldo at ss_85 and 1.08 V with a 0.2 ns maximum step, with VOUT's successive
swings about its trend read from the saved wave.

.. list-table::
   :header-rows: 1
   :widths: 36 16 48

   * - Variant
     - Frequency
     - Successive swings of VOUT (mV)
   * - MSA's gate held at VSS (boost open)
     - none
     - no ring, a monotonic fall of 177.7 mV by 144 ns
   * - no degeneration (R_s = 0)
     - 65 MHz
     - 77, 64, 57, 46, 39, 32
   * - R_s = 15 kOhm (the drawn block)
     - 57 MHz
     - 68, 46, 35, 23, 15.5, 10, 5

With the boost open the ring is gone, so it is not a loop of the pass gate
through Cc and Rz. The 15 kOhm degeneration of MNO (four rppd units) lowers
the gain of the boost's loop, and the swings then fall by about a third
each half period. A 7.5 kOhm degeneration gave swings between those of the
two rows.

3.2 Dip of VOUT after EN
------------------------

At ss_0 and 1.08 V, with the rail's wake model on VOUT, the enable bench
shows VOUT at -43.9 mV 1.03 us after EN on the schematic. The amplifier
pulls the pass gate down from 1.081 V to 0.715 V before the pass device
conducts, and Cc couples that fall onto VOUT. A hand calculation gives the
same dip: 0.366 V x 1.668 pF / (1.668 + 10.357 + 0.681 + 1.213) pF =
43.9 mV, with Cc, CL, the rail capacitance and Cdet. The array's junction
to the substrate is then forward biased by 44 mV. The kit's diode model
(dantenna, 1000 um2, dio_ss at 0 C) conducts 0.13 pA at that bias, and
1.5 nA only at 0.48 V, so the dip needs no mend.
