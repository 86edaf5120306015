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
     - model.sndr_db (dB)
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
     - at least 76; at least 82 (stretch)
     - at most 2 at iin=1e-06
     - at most 100 at iin=1e-06
   * - ss_hot_low
     - 68.83
     - 78.1
     - 10.6
     - 0.7355
     - 0.02442
     - 43.25
     - 73.37
     - 97.99
     - 1
     - 2.352e-07
     - 0.7402
     - 0.7703
     - 80.55 (stretch)
     - 0.3333
     - 38.73
   * - ff_hot_low
     - 63.16
     - 76.87
     - 8.687
     - 0.6431
     - 0.1114
     - 43.42
     - 73.14
     - 98.85
     - 1
     - 1.166e-05
     - 0.2507
     - 0.3778
     - 83.49
     - 0.3333
     - 40.17
   * - ff_cold_high
     - 49.2
     - 76.68
     - 3.672
     - 0.6384
     - 0.06953
     - 41.64
     - 71.84
     - 98.1
     - 1
     - 2.925e-07
     - 0.5973
     - 0.3128
     - 82.52
     - 0.3333
     - 49.06
   * - tt_rc_bcs
     - 46.93
     - 71.29
     - 3.603
     - 0.69
     - 0.04152
     - 42.45
     - 68.23
     - 93.66
     - 1
     - 1.678e-07
     - 0.1202
     - 0.4107
     - 84.25
     - 0
     - 43.75
   * - tt_rc_wcs
     - 61.63
     - 82.89
     - 3.603
     - 0.69
     - 0.04152
     - 42.7
     - 77
     - 102.5
     - 1
     - 1.678e-07
     - 0.1643
     - 0.4486
     - 84.11
     - 0.3333
     - 43.75
   * - slow_rc_bcs
     - 42.8
     - 71.11
     - 1.583
     - 0.7177
     - 0.01081
     - 41.61
     - 68.05
     - 92.62
     - 1
     - 1.662e-08
     - 0.1144
     - 0.8959
     - 83.65
     - 0.3333
     - 38.14
   * - fast_rc_wcs
     - 71.87
     - 82.48
     - 11.61
     - 0.6512
     - 0.1114
     - 43.71
     - 77.8
     - 103.9
     - 1
     - 9.373e-06
     - 0.102
     - 0.3002
     - 83.78
     - 0.3333
     - 49.84

How the figures were made
-------------------------

The figures come from ``make crossings``, run on 2026-12-26 at commit c0f4b17
with uncommitted changes. It ran one ``signoff sim`` for each testbench at each
crossing, so that a run that fails leaves the figures of the others in their
own ``values.csv``. BENCH and CORNER stand for the testbench and the crossing:

For the testbenches powerup, bias_loop, dac, noise, stability, polarity,
dac_charge and model:

::

   signoff sim crossings/verapulse.toml BENCH --corner CORNER --samples 0 -j 1 --out build/crossings/BENCH/CORNER

For the testbench density:

::

   signoff sim crossings/verapulse.toml BENCH --corner CORNER --at iin=1e-6 --samples 0 -j 1 --out build/crossings/BENCH/CORNER

The DAC core is simulated from its extracted layout (Magic, capacitance only)
in the testbenches powerup, bias_loop, dac, noise, stability, dac_charge, model
and density. Every other block is simulated from its schematic. No crossing is
run with mismatch samples, so the row density_mismatch is not judged here. The
rows density_typical and power bind only at the corners named in the
specification, so at the crossings these figures are for comparison.

Misses and runs with no figure
------------------------------

- ss_hot_low, model testbench: model.sndr_db is 80.55 dB, against at least 82
  dB (row sndr_stretch, a stretch row, which gates nothing).
