Crossing runs
=============

The corners that CI runs move process, supply, temperature and passives
together, slow with slow and fast with fast. The specification's ranges also
allow the crossings below, so each block's shortest testbench is run once at
each of them, outside CI, before the corners count as closed. The hbt key
follows the passives, though no HBT is used.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Transistors
     - vdd (V)
     - Temperature (C)
     - rsil and cap_cmim
   * - ss_hot_low
     - ss
     - 1.08
     - 85
     - typical
   * - ff_hot_low
     - ff
     - 1.08
     - 85
     - typical
   * - ff_cold_high
     - ff
     - 1.32
     - -20
     - typical
   * - tt_rc_bcs
     - tt
     - 1.2
     - 27
     - bcs
   * - tt_rc_wcs
     - tt
     - 1.2
     - 27
     - wcs
   * - slow_rc_bcs
     - ss
     - 1.08
     - -20
     - bcs
   * - fast_rc_wcs
     - ff
     - 1.32
     - 85
     - wcs

Results
-------

Every column is a figure that a row of the sign-off configuration judges, with
the row's limit, in signoff's words, under its name. A figure marked (miss) is
one that signoff sim reports missed by a row that gates, and one marked
(stretch) is missed only by a stretch row, which gates nothing. Where a
testbench prints a figure several times, the table shows the one that signoff
names as the worst. A dash stands for a run that gave no figure.

.. list-table::
   :header-rows: 2

   * - Crossing
     - powerup.settle_us (us)
     - bias_loop.pm_deg (deg)
     - dac.node_step_mv (mV)
     - dac.vcm_v (V)
     - dac.flatness_pct (%)
     - noise.in_pa (pA)
     - stability.pm1_deg (deg)
     - stability.pm2_deg (deg)
     - polarity.q_above (x vdd)
     - polarity.q_below (x vdd)
     - dac_charge.run_fc (fC)
     - dac_charge.input_fc (fC)
     - density.error_pct (%FS)
     - density.power_uw (uW)
   * - limit
     - at most 80
     - at least 60
     - at most 20
     - at least 0.62, at most 0.75
     - at most 0.3 at vdd=1.08
     - at most 60; at most 45 (stretch)
     - at least 60
     - at least 60
     - at least 0.9
     - at most 0.1
     - at most 1
     - at most 1
     - at most 2 at iin=1e-06
     - at most 100 at iin=1e-06
   * - ss_hot_low
     - 68.83
     - 78.1
     - 4.221
     - 0.7355
     - 0.0398
     - 43.28
     - 73.36
     - 97.98
     - 1
     - 2.352e-07
     - 0.1845
     - 0.7843
     - 0
     - 38.74
   * - ff_hot_low
     - 63.6
     - 76.87
     - 6.987
     - 0.6431
     - 0.1299
     - 43.45
     - 73.12
     - 98.85
     - 1
     - 1.166e-05
     - 0.2129
     - 0.4059
     - 0.3333
     - 40.18
   * - ff_cold_high
     - 49.19
     - 76.68
     - 5.784
     - 0.6384
     - 0.08412
     - 41.65
     - 71.82
     - 98.1
     - 1
     - 2.925e-07
     - 0.1801
     - 0.2928
     - 0.3333
     - 49.07
   * - tt_rc_bcs
     - 46.97
     - 71.29
     - 9
     - 0.69
     - 0.05699
     - 42.46
     - 68.21
     - 93.65
     - 1
     - 1.678e-07
     - 0.6261
     - 0.4279
     - 0
     - 43.76
   * - tt_rc_wcs
     - 61.6
     - 82.89
     - 9
     - 0.69
     - 0.05699
     - 42.71
     - 76.98
     - 102.5
     - 1
     - 1.678e-07
     - 0.6708
     - 0.4682
     - 0
     - 43.75
   * - slow_rc_bcs
     - 42.73
     - 71.11
     - 1.059
     - 0.7177
     - 0.02005
     - 41.62
     - 68.05
     - 92.62
     - 1
     - 1.662e-08
     - 0.1034
     - 0.9231
     - 0.3333
     - 38.14
   * - fast_rc_wcs
     - 71.78
     - 82.48
     - 11.8
     - 0.6512
     - 0.1299
     - 43.72
     - 77.78
     - 103.9
     - 1
     - 9.373e-06
     - 0.5626
     - 0.3021
     - 0.6667
     - 49.85

How the figures were made
-------------------------

The figures come from ``make crossings``, run on 2026-12-25 at commit 585e97d
with uncommitted changes. It ran one ``signoff sim`` for each testbench at each
crossing, so that a run that fails leaves the figures of the others in their
own ``values.csv``. BENCH and CORNER stand for the testbench and the crossing:

For the testbenches powerup, bias_loop, dac, noise, stability, polarity and
dac_charge:

::

   signoff sim crossings/verapulse.toml BENCH --corner CORNER --samples 0 -j 1 --out build/crossings/BENCH/CORNER

For the testbench density:

::

   signoff sim crossings/verapulse.toml BENCH --corner CORNER --at iin=1e-6 --samples 0 -j 1 --out build/crossings/BENCH/CORNER

The DAC core is simulated from its extracted layout (Magic, capacitance only)
in the testbenches powerup, bias_loop, dac, noise, stability, dac_charge and
density. Every other block is simulated from its schematic. No crossing is run
with mismatch samples, so the row density_mismatch is not judged here. The rows
density_typical and power bind only at the corners named in the specification,
so at the crossings these figures are for comparison.

Misses and runs with no figure
------------------------------

Every run gave its figures, and signoff sim reports no row missed.
