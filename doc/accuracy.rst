.. ===========================================================================
..  accuracy.rst           Prediction study, written by python3 -m benches.accuracy
.. ===========================================================================

================
Prediction study
================

1. Variants
===========

Each variant below is ``designs/ldo.toml`` with the keys listed changed, and is
sized by the tool from that file alone, with no correction of the model per
variant. Its schematics are written and netlisted, and its bias, dc and stb
testbenches run at tt_27 and ff_85, both at the lowest supply, with no load, the
least load and the greatest load of its design file.

The variants and the sizes that the tool chose for them are listed below.

==========  ===============================================  ========  ========  ===================  ================
Variant     Changes                                          Cc units  CL units  Pass device          Bias branch (uA)
==========  ===============================================  ========  ========  ===================  ================
main        none                                             11        11        16 x 5 um, L 0.2 um  2
light_load  load.iload_min = 2e-05, load.iload_max = 0.0005  11        11        9 x 5 um, L 0.2 um   2
large_cl    loop.cl_units = 16                               14        16        16 x 5 um, L 0.2 um  2
large_cc    loop.cc_units_min = 16                           16        11        16 x 5 um, L 0.2 um  2
high_bias   bias.branch_ua = 3                               14        11        16 x 5 um, L 0.2 um  3
wide_fold   amplifier.source_units = 12                      10        11        16 x 5 um, L 0.2 um  2
==========  ===============================================  ========  ========  ===================  ================

2. Figures
==========

gm13 is read on a replica of M13 in the bias testbench and predicted from the
tables at the drawn RB. The lecture's 1/RB is printed beside it and is not
judged. L(0), the unity-gain frequency and the phase margin come from the stb
testbench's Tian probe and from the tool's loop model. Both pole pairs come
from the same least-squares fit of two poles and one zero, from 1 kHz to
100 MHz, applied to the simulated loop gain and to the model's own loop gain
at the same frequencies, so that a fit that trades a pole for the zero is not
counted as a miss of the model. A figure misses when the larger of its two
linear ratios exceeds 1.2, which for L(0) is 1.58 dB. Every miss is
listed in ``signoff/pending``.

3. Worst ratios
===============

The worst ratio of each figure over the variants is given below.

=========================  ==========  ====================  =========  =========  =====  ========
Figure                     Variant     Case                  Predicted  Simulated  Ratio  Misses
=========================  ==========  ====================  =========  =========  =====  ========
gm13 (uS)                  main        ff_85 1.08 V          19.30      19.26      1.00   0 of 12
L(0) (dB)                  high_bias   ff_85 1.08 V 10 uA    61.8       56.7       1.79   12 of 36
low pole (Hz)              high_bias   ff_85 1.08 V 10 uA    2.9e+03    5.32e+03   1.84   12 of 36
second pole (Hz)           large_cc    tt_27 1.08 V no load  8.58e+06   1.06e+07   1.24   5 of 36
unity-gain frequency (Hz)  wide_fold   ff_85 1.08 V 1 mA     2.44e+06   2.55e+06   1.04   0 of 36
phase margin (deg)         light_load  tt_27 1.08 V no load  62.2       65.6       1.05   0 of 36
=========================  ==========  ====================  =========  =========  =====  ========

4. Results by variant
=====================

4.1 main
--------

The figures of main are listed below.

====================  =========================  =========  =========  =====  ====
Case                  Figure                     Predicted  Simulated  Ratio  Note
====================  =========================  =========  =========  =====  ====
tt_27 1.08 V          gm13 (uS)                  17.83      17.86      1.00
tt_27 1.08 V          1/RB, lecture (uS)         17.67      17.86      1.01
ff_85 1.08 V          gm13 (uS)                  19.30      19.26      1.00
ff_85 1.08 V          1/RB, lecture (uS)         19.40      19.26      1.01
tt_27 1.08 V no load  L(0) (dB)                  77.7       78.2       1.06
tt_27 1.08 V no load  low pole (Hz)              311        282        1.10
tt_27 1.08 V no load  second pole (Hz)           5.84e+06   6.99e+06   1.20
tt_27 1.08 V no load  unity-gain frequency (Hz)  2.16e+06   2.13e+06   1.01
tt_27 1.08 V no load  phase margin (deg)         63.4       66.7       1.05
tt_27 1.08 V 10 uA    L(0) (dB)                  80.1       80.6       1.07
tt_27 1.08 V 10 uA    low pole (Hz)              241        218        1.10
tt_27 1.08 V 10 uA    second pole (Hz)           1.6e+07    1.91e+07   1.20
tt_27 1.08 V 10 uA    unity-gain frequency (Hz)  2.41e+06   2.37e+06   1.02
tt_27 1.08 V 10 uA    phase margin (deg)         77.0       79.4       1.03
tt_27 1.08 V 1 mA     L(0) (dB)                  61.1       61.9       1.10
tt_27 1.08 V 1 mA     low pole (Hz)              1.57e+03   1.4e+03    1.12
tt_27 1.08 V 1 mA     second pole (Hz)           1.01e+07   1.03e+07   1.02
tt_27 1.08 V 1 mA     unity-gain frequency (Hz)  1.82e+06   1.79e+06   1.02
tt_27 1.08 V 1 mA     phase margin (deg)         96.4       96.5       1.00
ff_85 1.08 V no load  L(0) (dB)                  53.3       49.7       1.50   miss
ff_85 1.08 V no load  low pole (Hz)              6.41e+03   9.71e+03   1.51   miss
ff_85 1.08 V no load  second pole (Hz)           5.27e+06   5.37e+06   1.02
ff_85 1.08 V no load  unity-gain frequency (Hz)  2.55e+06   2.55e+06   1.00
ff_85 1.08 V no load  phase margin (deg)         58.8       60.7       1.03
ff_85 1.08 V 10 uA    L(0) (dB)                  62.2       57.2       1.78   miss
ff_85 1.08 V 10 uA    low pole (Hz)              2.35e+03   4.26e+03   1.81   miss
ff_85 1.08 V 10 uA    second pole (Hz)           1.33e+07   1.37e+07   1.03
ff_85 1.08 V 10 uA    unity-gain frequency (Hz)  2.93e+06   2.95e+06   1.01
ff_85 1.08 V 10 uA    phase margin (deg)         71.8       73.2       1.02
ff_85 1.08 V 1 mA     L(0) (dB)                  59.1       60.4       1.16
ff_85 1.08 V 1 mA     low pole (Hz)              2.44e+03   2.15e+03   1.13
ff_85 1.08 V 1 mA     second pole (Hz)           1.08e+07   9.71e+06   1.11
ff_85 1.08 V 1 mA     unity-gain frequency (Hz)  2.25e+06   2.28e+06   1.02
ff_85 1.08 V 1 mA     phase margin (deg)         95.9       95.7       1.00
====================  =========================  =========  =========  =====  ====

4.2 light_load
--------------

The figures of light_load are listed below.

====================  =========================  =========  =========  =====  ====
Case                  Figure                     Predicted  Simulated  Ratio  Note
====================  =========================  =========  =========  =====  ====
tt_27 1.08 V          gm13 (uS)                  17.83      17.86      1.00
tt_27 1.08 V          1/RB, lecture (uS)         17.67      17.86      1.01
ff_85 1.08 V          gm13 (uS)                  19.30      19.26      1.00
ff_85 1.08 V          1/RB, lecture (uS)         19.40      19.26      1.01
tt_27 1.08 V no load  L(0) (dB)                  77.1       77.7       1.08
tt_27 1.08 V no load  low pole (Hz)              334        297        1.13
tt_27 1.08 V no load  second pole (Hz)           5.46e+06   6.57e+06   1.20   miss
tt_27 1.08 V no load  unity-gain frequency (Hz)  2.14e+06   2.11e+06   1.01
tt_27 1.08 V no load  phase margin (deg)         62.2       65.6       1.05
tt_27 1.08 V 20 uA    L(0) (dB)                  79.1       79.8       1.08
tt_27 1.08 V 20 uA    low pole (Hz)              275        247        1.11
tt_27 1.08 V 20 uA    second pole (Hz)           2.42e+07   2.88e+07   1.19
tt_27 1.08 V 20 uA    unity-gain frequency (Hz)  2.47e+06   2.42e+06   1.02
tt_27 1.08 V 20 uA    phase margin (deg)         81.5       83.5       1.03
tt_27 1.08 V 500 uA   L(0) (dB)                  62.4       63.3       1.11
tt_27 1.08 V 500 uA   low pole (Hz)              1.44e+03   1.27e+03   1.13
tt_27 1.08 V 500 uA   second pole (Hz)           6.76e+06   7.27e+06   1.07
tt_27 1.08 V 500 uA   unity-gain frequency (Hz)  1.94e+06   1.9e+06    1.02
tt_27 1.08 V 500 uA   phase margin (deg)         96.0       96.1       1.00
ff_85 1.08 V no load  L(0) (dB)                  58.5       53.7       1.74   miss
ff_85 1.08 V no load  low pole (Hz)              3.58e+03   6.25e+03   1.74   miss
ff_85 1.08 V no load  second pole (Hz)           4.87e+06   5.26e+06   1.08
ff_85 1.08 V no load  unity-gain frequency (Hz)  2.55e+06   2.56e+06   1.00
ff_85 1.08 V no load  phase margin (deg)         57.3       59.5       1.04
ff_85 1.08 V 20 uA    L(0) (dB)                  70.8       67.4       1.49   miss
ff_85 1.08 V 20 uA    low pole (Hz)              892        1.36e+03   1.52   miss
ff_85 1.08 V 20 uA    second pole (Hz)           2.03e+07   2.21e+07   1.09
ff_85 1.08 V 20 uA    unity-gain frequency (Hz)  3.06e+06   3.08e+06   1.01
ff_85 1.08 V 20 uA    phase margin (deg)         76.9       78.3       1.02
ff_85 1.08 V 500 uA   L(0) (dB)                  60.3       61.8       1.18
ff_85 1.08 V 500 uA   low pole (Hz)              2.27e+03   1.95e+03   1.16
ff_85 1.08 V 500 uA   second pole (Hz)           7.04e+06   6.58e+06   1.07
ff_85 1.08 V 500 uA   unity-gain frequency (Hz)  2.41e+06   2.44e+06   1.01
ff_85 1.08 V 500 uA   phase margin (deg)         95.4       95.2       1.00
====================  =========================  =========  =========  =====  ====

4.3 large_cl
------------

The figures of large_cl are listed below.

====================  =========================  =========  =========  =====  ====
Case                  Figure                     Predicted  Simulated  Ratio  Note
====================  =========================  =========  =========  =====  ====
tt_27 1.08 V          gm13 (uS)                  17.83      17.86      1.00
tt_27 1.08 V          1/RB, lecture (uS)         17.67      17.86      1.01
ff_85 1.08 V          gm13 (uS)                  19.30      19.26      1.00
ff_85 1.08 V          1/RB, lecture (uS)         19.40      19.26      1.01
tt_27 1.08 V no load  L(0) (dB)                  77.7       78.2       1.06
tt_27 1.08 V no load  low pole (Hz)              242        219        1.10
tt_27 1.08 V no load  second pole (Hz)           4.55e+06   5.24e+06   1.15
tt_27 1.08 V no load  unity-gain frequency (Hz)  1.67e+06   1.65e+06   1.01
tt_27 1.08 V no load  phase margin (deg)         62.2       64.7       1.04
tt_27 1.08 V 10 uA    L(0) (dB)                  80.1       80.6       1.07
tt_27 1.08 V 10 uA    low pole (Hz)              186        168        1.10
tt_27 1.08 V 10 uA    second pole (Hz)           1.41e+07   1.64e+07   1.16
tt_27 1.08 V 10 uA    unity-gain frequency (Hz)  1.88e+06   1.85e+06   1.02
tt_27 1.08 V 10 uA    phase margin (deg)         76.2       78.1       1.02
tt_27 1.08 V 1 mA     L(0) (dB)                  61.1       61.9       1.10
tt_27 1.08 V 1 mA     low pole (Hz)              1.24e+03   1.11e+03   1.12
tt_27 1.08 V 1 mA     second pole (Hz)           8.92e+06   9.25e+06   1.04
tt_27 1.08 V 1 mA     unity-gain frequency (Hz)  1.45e+06   1.42e+06   1.02
tt_27 1.08 V 1 mA     phase margin (deg)         97.1       97.1       1.00
ff_85 1.08 V no load  L(0) (dB)                  53.3       49.7       1.50   miss
ff_85 1.08 V no load  low pole (Hz)              5e+03      7.55e+03   1.51   miss
ff_85 1.08 V no load  second pole (Hz)           4.08e+06   4.18e+06   1.03
ff_85 1.08 V no load  unity-gain frequency (Hz)  1.97e+06   1.96e+06   1.00
ff_85 1.08 V no load  phase margin (deg)         57.8       59.0       1.02
ff_85 1.08 V 10 uA    L(0) (dB)                  62.2       57.2       1.78   miss
ff_85 1.08 V 10 uA    low pole (Hz)              1.82e+03   3.29e+03   1.81   miss
ff_85 1.08 V 10 uA    second pole (Hz)           1.11e+07   1.14e+07   1.03
ff_85 1.08 V 10 uA    unity-gain frequency (Hz)  2.28e+06   2.3e+06    1.01
ff_85 1.08 V 10 uA    phase margin (deg)         71.0       71.8       1.01
ff_85 1.08 V 1 mA     L(0) (dB)                  59.1       60.4       1.16
ff_85 1.08 V 1 mA     low pole (Hz)              1.94e+03   1.71e+03   1.13
ff_85 1.08 V 1 mA     second pole (Hz)           9.8e+06    9.03e+06   1.08
ff_85 1.08 V 1 mA     unity-gain frequency (Hz)  1.79e+06   1.82e+06   1.02
ff_85 1.08 V 1 mA     phase margin (deg)         96.7       96.5       1.00
====================  =========================  =========  =========  =====  ====

4.4 large_cc
------------

The figures of large_cc are listed below.

====================  =========================  =========  =========  =====  ====
Case                  Figure                     Predicted  Simulated  Ratio  Note
====================  =========================  =========  =========  =====  ====
tt_27 1.08 V          gm13 (uS)                  17.83      17.86      1.00
tt_27 1.08 V          1/RB, lecture (uS)         17.67      17.86      1.01
ff_85 1.08 V          gm13 (uS)                  19.30      19.26      1.00
ff_85 1.08 V          1/RB, lecture (uS)         19.40      19.26      1.01
tt_27 1.08 V no load  L(0) (dB)                  77.7       78.2       1.06
tt_27 1.08 V no load  low pole (Hz)              210        191        1.10
tt_27 1.08 V no load  second pole (Hz)           8.58e+06   1.06e+07   1.24   miss
tt_27 1.08 V no load  unity-gain frequency (Hz)  1.6e+06    1.56e+06   1.02
tt_27 1.08 V no load  phase margin (deg)         72.3       74.6       1.03
tt_27 1.08 V 10 uA    L(0) (dB)                  80.1       80.6       1.07
tt_27 1.08 V 10 uA    low pole (Hz)              170        155        1.10
tt_27 1.08 V 10 uA    second pole (Hz)           2.45e+07   2.84e+07   1.16
tt_27 1.08 V 10 uA    unity-gain frequency (Hz)  1.73e+06   1.68e+06   1.03
tt_27 1.08 V 10 uA    phase margin (deg)         84.3       85.8       1.02
tt_27 1.08 V 1 mA     L(0) (dB)                  61.1       61.9       1.10
tt_27 1.08 V 1 mA     low pole (Hz)              1.1e+03    979        1.12
tt_27 1.08 V 1 mA     second pole (Hz)           1.23e+07   1.25e+07   1.02
tt_27 1.08 V 1 mA     unity-gain frequency (Hz)  1.28e+06   1.25e+06   1.02
tt_27 1.08 V 1 mA     phase margin (deg)         97.9       97.8       1.00
ff_85 1.08 V no load  L(0) (dB)                  53.3       49.7       1.50   miss
ff_85 1.08 V no load  low pole (Hz)              4.37e+03   6.64e+03   1.52   miss
ff_85 1.08 V no load  second pole (Hz)           6.98e+06   7.3e+06    1.05
ff_85 1.08 V no load  unity-gain frequency (Hz)  1.92e+06   1.92e+06   1.00
ff_85 1.08 V no load  phase margin (deg)         67.8       68.9       1.02
ff_85 1.08 V 10 uA    L(0) (dB)                  62.2       57.2       1.78   miss
ff_85 1.08 V 10 uA    low pole (Hz)              1.64e+03   2.99e+03   1.82   miss
ff_85 1.08 V 10 uA    second pole (Hz)           2.09e+07   2.08e+07   1.01
ff_85 1.08 V 10 uA    unity-gain frequency (Hz)  2.13e+06   2.14e+06   1.00
ff_85 1.08 V 10 uA    phase margin (deg)         80.0       80.8       1.01
ff_85 1.08 V 1 mA     L(0) (dB)                  59.1       60.4       1.16
ff_85 1.08 V 1 mA     low pole (Hz)              1.71e+03   1.51e+03   1.13
ff_85 1.08 V 1 mA     second pole (Hz)           1.35e+07   1.25e+07   1.09
ff_85 1.08 V 1 mA     unity-gain frequency (Hz)  1.58e+06   1.61e+06   1.02
ff_85 1.08 V 1 mA     phase margin (deg)         97.6       97.4       1.00
====================  =========================  =========  =========  =====  ====

4.5 high_bias
-------------

The figures of high_bias are listed below.

====================  =========================  =========  =========  =====  ====
Case                  Figure                     Predicted  Simulated  Ratio  Note
====================  =========================  =========  =========  =====  ====
tt_27 1.08 V          gm13 (uS)                  26.82      26.85      1.00
tt_27 1.08 V          1/RB, lecture (uS)         26.49      26.85      1.01
ff_85 1.08 V          gm13 (uS)                  28.98      28.95      1.00
ff_85 1.08 V          1/RB, lecture (uS)         29.09      28.95      1.00
tt_27 1.08 V no load  L(0) (dB)                  77.7       78.2       1.07
tt_27 1.08 V no load  low pole (Hz)              365        333        1.10
tt_27 1.08 V no load  second pole (Hz)           7.1e+06    8.71e+06   1.23   miss
tt_27 1.08 V no load  unity-gain frequency (Hz)  2.48e+06   2.46e+06   1.01
tt_27 1.08 V no load  phase margin (deg)         62.7       65.7       1.05
tt_27 1.08 V 10 uA    L(0) (dB)                  80.1       80.7       1.08
tt_27 1.08 V 10 uA    low pole (Hz)              289        265        1.09
tt_27 1.08 V 10 uA    second pole (Hz)           1.98e+07   2.37e+07   1.20
tt_27 1.08 V 10 uA    unity-gain frequency (Hz)  2.86e+06   2.82e+06   1.02
tt_27 1.08 V 10 uA    phase margin (deg)         78.2       80.4       1.03
tt_27 1.08 V 1 mA     L(0) (dB)                  61.1       62.1       1.12
tt_27 1.08 V 1 mA     low pole (Hz)              1.86e+03   1.64e+03   1.14
tt_27 1.08 V 1 mA     second pole (Hz)           1.08e+07   1.15e+07   1.07
tt_27 1.08 V 1 mA     unity-gain frequency (Hz)  2.22e+06   2.18e+06   1.02
tt_27 1.08 V 1 mA     phase margin (deg)         100.9      100.8      1.00
ff_85 1.08 V no load  L(0) (dB)                  52.9       49.4       1.50   miss
ff_85 1.08 V no load  low pole (Hz)              7.7e+03    1.17e+04   1.52   miss
ff_85 1.08 V no load  second pole (Hz)           6.16e+06   6.12e+06   1.01
ff_85 1.08 V no load  unity-gain frequency (Hz)  2.9e+06    2.89e+06   1.00
ff_85 1.08 V no load  phase margin (deg)         57.8       59.2       1.02
ff_85 1.08 V 10 uA    L(0) (dB)                  61.8       56.7       1.79   miss
ff_85 1.08 V 10 uA    low pole (Hz)              2.9e+03    5.32e+03   1.84   miss
ff_85 1.08 V 10 uA    second pole (Hz)           1.68e+07   1.66e+07   1.01
ff_85 1.08 V 10 uA    unity-gain frequency (Hz)  3.44e+06   3.46e+06   1.01
ff_85 1.08 V 10 uA    phase margin (deg)         72.3       73.5       1.02
ff_85 1.08 V 1 mA     L(0) (dB)                  59.1       60.7       1.19
ff_85 1.08 V 1 mA     low pole (Hz)              2.89e+03   2.48e+03   1.17
ff_85 1.08 V 1 mA     second pole (Hz)           1.17e+07   1.12e+07   1.05
ff_85 1.08 V 1 mA     unity-gain frequency (Hz)  2.74e+06   2.8e+06    1.02
ff_85 1.08 V 1 mA     phase margin (deg)         100.3      100.2      1.00
====================  =========================  =========  =========  =====  ====

4.6 wide_fold
-------------

The figures of wide_fold are listed below.

====================  =========================  =========  =========  =====  ====
Case                  Figure                     Predicted  Simulated  Ratio  Note
====================  =========================  =========  =========  =====  ====
tt_27 1.08 V          gm13 (uS)                  17.83      17.86      1.00
tt_27 1.08 V          1/RB, lecture (uS)         17.67      17.86      1.01
ff_85 1.08 V          gm13 (uS)                  19.30      19.26      1.00
ff_85 1.08 V          1/RB, lecture (uS)         19.40      19.26      1.01
tt_27 1.08 V no load  L(0) (dB)                  73.0       73.6       1.08
tt_27 1.08 V no load  low pole (Hz)              589        539        1.09
tt_27 1.08 V no load  second pole (Hz)           5.4e+06    6.48e+06   1.20   miss
tt_27 1.08 V no load  unity-gain frequency (Hz)  2.31e+06   2.33e+06   1.01
tt_27 1.08 V no load  phase margin (deg)         60.9       64.1       1.05
tt_27 1.08 V 10 uA    L(0) (dB)                  75.2       75.9       1.08
tt_27 1.08 V 10 uA    low pole (Hz)              461        425        1.09
tt_27 1.08 V 10 uA    second pole (Hz)           1.44e+07   1.75e+07   1.21   miss
tt_27 1.08 V 10 uA    unity-gain frequency (Hz)  2.61e+06   2.63e+06   1.01
tt_27 1.08 V 10 uA    phase margin (deg)         74.8       77.2       1.03
tt_27 1.08 V 1 mA     L(0) (dB)                  55.5       56.3       1.09
tt_27 1.08 V 1 mA     low pole (Hz)              3.25e+03   2.98e+03   1.09
tt_27 1.08 V 1 mA     second pole (Hz)           9.79e+06   1.01e+07   1.03
tt_27 1.08 V 1 mA     unity-gain frequency (Hz)  1.98e+06   1.99e+06   1.00
tt_27 1.08 V 1 mA     phase margin (deg)         96.1       96.3       1.00
ff_85 1.08 V no load  L(0) (dB)                  50.7       48.1       1.36   miss
ff_85 1.08 V no load  low pole (Hz)              9.32e+03   1.3e+04    1.40   miss
ff_85 1.08 V no load  second pole (Hz)           4.97e+06   4.85e+06   1.03
ff_85 1.08 V no load  unity-gain frequency (Hz)  2.7e+06    2.74e+06   1.01
ff_85 1.08 V no load  phase margin (deg)         56.7       57.8       1.02
ff_85 1.08 V 10 uA    L(0) (dB)                  59.5       55.6       1.55   miss
ff_85 1.08 V 10 uA    low pole (Hz)              3.53e+03   5.72e+03   1.62   miss
ff_85 1.08 V 10 uA    second pole (Hz)           1.2e+07    1.22e+07   1.02
ff_85 1.08 V 10 uA    unity-gain frequency (Hz)  3.16e+06   3.25e+06   1.03
ff_85 1.08 V 10 uA    phase margin (deg)         69.4       70.4       1.01
ff_85 1.08 V 1 mA     L(0) (dB)                  53.5       54.9       1.19
ff_85 1.08 V 1 mA     low pole (Hz)              5.08e+03   4.49e+03   1.13
ff_85 1.08 V 1 mA     second pole (Hz)           1.02e+07   9.69e+06   1.06
ff_85 1.08 V 1 mA     unity-gain frequency (Hz)  2.44e+06   2.55e+06   1.04
ff_85 1.08 V 1 mA     phase margin (deg)         95.5       95.6       1.00
====================  =========================  =========  =========  =====  ====

5. Loop model
=============

The first run of the study, with the loop model as the first drawn design
was sized, missed L(0) in 28, the low pole in 33 and the second pole in 28
of the 36 cases. Four changes of the model, none of which moves a size of the
main design (Cc stays at 11 units), brought these to 12, 12 and 5. The
worst ratio of each figure over the variants, before and after, is listed
below.

=========================  ======  =====
Figure                     Before  After
=========================  ======  =====
gm13                       1.00    1.00
L(0)                       1.76    1.79
low pole                   1.89    1.84
second pole                3.90    1.24
unity-gain frequency       1.16    1.04
phase margin               1.05    1.05
=========================  ======  =====

The changes are the following.

* The load is a current sink, as ILOAD of the testbenches and the SRAM's
  standby current are, so R'L is the divider in parallel with 1/gds1. Taken
  as VOUT over the load current, it put L(0) 3.4 dB low at tt_27 and 10 uA
  (77.3 dB against 80.6 dB) and the low pole high by the same ratio.
* The input pair and the NMOS mirror are evaluated on their drawn units
  (fingers of 2.05 um and 0.915 um, not 4.1 um and 1.83 um), and the pair at
  its own drain voltage. Gma at tt_27 fell from 49.2 uS to 42.8 uS, against
  44.3 uS in the operating point of the schematic.
* The fold node's pole and the mirror diode's pole (81 MHz and 64 MHz at
  tt_27) shape Gma. Without them the fit put the second pole at 1 mA at
  34.6 MHz against 10.3 MHz simulated, because the simulated loop gain
  loses 20 degrees more phase near 20 MHz; with them it is 10.1 MHz.
* The fold node and the mirror's drain are solved where each cascode
  carries the current of the device under it, so that near a rail the
  cascode leaves saturation and the device under it follows.

The remaining misses of L(0) and the low pole are the cases at ff_85 with
no load or the least load, where the pass gate sits near 0.84 V at 1.08 V
and the output PMOS cascode is out of saturation (VSD of 53 mV in the
operating point). There VBPC is 30 mV lower than the model's, because the
VBPC sink, a copy of the tail unit, carries 0.90 uA with its drain at
0.55 V against the 0.73 uA of its diode at 0.22 V. Taking every copy of the
bias unit at its own drain voltage predicts these cases within 6%. Cdet is
taken whole on VOUT, although the detector diode behind it (1/gm near
90 kOhm) takes it off VOUT above a few MHz, and this sets the second pole
low at tt_27 with no load and 10 uA (ratios 1.20 and 1.19 in the main
design). With both changes and the main design's 11 units of Cc held, every
figure of the main design falls within 20% (worst ratio 1.20, L(0) at ff_85
with 1 mA). Neither is in the tool, because each changes the drawn design:
with the bias copies the tool chooses 10 units of Cc for the main design
(worst phase margin 50.2 degrees, at ff_85, 1.32 V, retention with the
array), and with Cdet behind the diode's conductance it chooses 9 units.

6. Cost
=======

The last run of ``make accuracy`` took 74 s of wall time on 4 workers, of which
203 CPU-seconds went to sizing and netlisting and 24 CPU-seconds to
84 ngspice runs.
