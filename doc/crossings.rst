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
     - 67.5
     - 78.59
     - 2.614
     - 0.7355
     - 0.0398
     - 43.27
     - 73.25
     - 97.93
     - 1
     - 2.352e-07
     - 0.144
     - 0.7981
     - 0.3333
     - 38.17
   * - ff_hot_low
     - 61.84
     - 77.22
     - 11.34
     - 0.6432
     - 0.1298
     - 43.45
     - 73.01
     - 98.8
     - 1
     - 1.166e-05
     - 0.1087
     - 0.4261
     - 0.3333
     - 39.56
   * - ff_cold_high
     - 78.14
     - 76.94
     - 7.961
     - 0.6385
     - 0.0841
     - -
     - -
     - -
     - 1
     - 2.925e-07
     - 0.1994
     - 0.2883
     - 0
     - 48.31
   * - tt_rc_bcs
     - 46.05
     - 71.29
     - 5.994
     - 0.69
     - 0.05698
     - 42.46
     - 68.07
     - 93.59
     - 1
     - 1.678e-07
     - 0.4511
     - 0.4261
     - 0
     - 43.09
   * - tt_rc_wcs
     - 68.47
     - 83.51
     - 5.994
     - 0.69
     - 0.05698
     - 42.71
     - 76.89
     - 102.5
     - 1
     - 1.678e-07
     - 0.4712
     - 0.4327
     - 0.3333
     - 43.1
   * - slow_rc_bcs
     - 119 (miss)
     - 71.09
     - 0.7057
     - 0.7177
     - 0.02005
     - 41.62
     - 67.9
     - 92.55
     - 1
     - 1.662e-08
     - 0.0935
     - 0.9223
     - 0
     - 37.6
   * - fast_rc_wcs
     - 87.92 (miss)
     - 82.82
     - 16.39
     - 0.6513
     - 0.1298
     - 43.72
     - 77.7
     - 103.9
     - 1
     - 9.373e-06
     - 0.7785
     - 0.3279
     - 0.3333
     - 49.07

How the figures were made
-------------------------

The figures come from ``make crossings``, run on 2026-12-25 at commit 7e1caa1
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

- slow_rc_bcs, powerup testbench: powerup.settle_us is 119 us, against at most
  80 us (row powerup_settle, missed).
- fast_rc_wcs, powerup testbench: powerup.settle_us is 87.92 us, against at
  most 80 us (row powerup_settle, missed).
- ff_cold_high, noise testbench: no figure for rows noise and noise_stretch.
  The log says: ngspice: Error: Transient op failed, timestep too small, Error:
  The operating point could not be simulated successfully. and 3 more; see
  build/crossings/noise/ff_cold_high/spec/noise/ff_cold_high/run.log
- ff_cold_high, stability testbench: no figure for rows pm_int1 and pm_int2.
  The log says: ngspice: Error: Transient op failed, timestep too small, Error:
  The operating point could not be simulated successfully. and 3 more; see
  build/crossings/stability/ff_cold_high/spec/stability/ff_cold_high/run.log
