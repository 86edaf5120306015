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

The figures come from ``make crossings``, run on 2026-12-26 at commit 487b36f,
which runs one ``signoff sim`` for each testbench at each crossing with
``--samples 0``, so rows with mismatch samples are not judged here. Each row,
limit, figure and verdict below is copied from the table that signoff sim wrote
for the run (spec/table.md), and a figure that signoff did not report met is
followed by its verdict. Rows that the specification binds at the typical
corner alone are shown for comparison. A dash stands for a run that gave no
figure.

.. list-table::
   :header-rows: 1

   * - Testbench
     - Row
     - Limit
     - ss_hot_low
     - ff_hot_low
     - ff_cold_high
     - tt_rc_bcs
     - tt_rc_wcs
     - slow_rc_bcs
     - fast_rc_wcs
   * - powerup
     - Bias settling after vdd reaches 1.08 V; the density testbench releases rst_n 80 us after that (transistors) (us)
     - at most 80
     - 68.676
     - 63.099
     - 49.224
     - 46.772
     - 61.435
     - 42.552
     - 71.869
   * - bias_loop
     - Phase margin of the bias cell's gate-helper loop (schematic) (deg)
     - at least 60
     - 77.923
     - 76.695
     - 76.531
     - 71.117
     - 82.722
     - 70.935
     - 82.329
   * - dump_loop
     - Phase margin of the dump buffer's loop with 2 pF on dump, DAC1 on dump and on iin (schematic) (deg)
     - at least 60
     - 72.766
     - 72.615
     - 69.519
     - 66.395
     - 75.846
     - 65.301
     - 77.408
   * - dac
     - DAC current change over VG +-150 mV, 1.08 V (extracted DAC core) (%)
     - at most 0.3
     - 0.041505
     - 0.13472
     - 0.088659
     - 0.058805
     - 0.058804
     - 0.023835
     - 0.13471
   * - dac
     - DAC common-node step between q = 1 and q = 0 (transistors) (mV)
     - at most 20
     - 1.7339
     - 4.2864
     - 3.5826
     - 3.7513
     - 3.7513
     - 0.48075
     - 4.9055
   * - dac
     - vcm from the bias cell (transistors) (V)
     - at least 0.62, at most 0.75
     - 0.73546
     - 0.64322
     - 0.63846
     - 0.68999
     - 0.68999
     - 0.71769
     - 0.65125
   * - noise
     - Input-referred circuit noise, 10 Hz to 1 kHz, .noise estimate (schematic) (pA)
     - at most 60
     - 40.83
     - 40.945
     - 39.283
     - 40.063
     - 40.292
     - 39.291
     - 41.207
   * - noise
     - Input-referred circuit noise, stretch (pA)
     - at most 45
     - 40.83
     - 40.945
     - 39.283
     - 40.063
     - 40.292
     - 39.291
     - 41.207
   * - stability
     - First integrator OTA phase margin (schematic) (deg)
     - at least 60
     - 72.599
     - 72.324
     - 71.004
     - 67.424
     - 76.203
     - 67.25
     - 77.007
   * - stability
     - Second integrator OTA phase margin (schematic) (deg)
     - at least 60
     - 97.96
     - 98.826
     - 98.075
     - 93.628
     - 102.51
     - 92.59
     - 103.9
   * - polarity
     - q with x2 = vcm + 5 mV (transistors) (x vdd)
     - at least 0.9
     - 1
     - 1
     - 1
     - 1
     - 1
     - 1
     - 1
   * - polarity
     - q with x2 = vcm - 5 mV (transistors) (x vdd)
     - at most 0.1
     - 2.3518e-07
     - 1.1665e-05
     - 2.9253e-07
     - 1.6776e-07
     - 1.6776e-07
     - 1.6616e-08
     - 9.373e-06
   * - dac_charge
     - Charge that DAC1 adds to iin with each run of ones, from its two edges, for a small and a large comparator input (transistors) (fC)
     - at most 1
     - 0.0113
     - 0.1801
     - 0.2466
     - 0.2474
     - 0.2496
     - 0.0119
     - 0.228
   * - dac_charge
     - Change of DAC1's charge at an edge between a 3 mV and a 150 mV comparator input (transistors) (fC)
     - at most 1
     - 0.7618
     - 0.3672
     - 0.1808
     - 0.3553
     - 0.3526
     - 0.8546
     - 0.2467
   * - dac_charge_held
     - Charge that DAC1 adds to iin with each run of ones, with iin held by OTA1 in place, for a small and a large comparator input (transistors) (fC)
     - at most 0.3
     - 0.0832
     - 0.0717
     - 0.1078
     - 0.0974
     - 0.0868
     - 0.0808
     - 0.0819
   * - reset
     - Larger of x1 - iin and x2 - vg2 10 us after rst_n falls, clock stopped, from 0.3 V or more with 2 uA through the C1 switch (transistors) (mV)
     - at most 5
     - 1.6426
     - 1.2338
     - 1.2595
     - 1.6852
     - 1.6854
     - 2.251
     - 1.0006
   * - leakage
     - Current that the reset switches and the input clamp put into iin in operation, x1 within vcm +-0.2 V and x2 within vcm +-0.3 V (transistors) (pA)
     - at most 1000
     - 23.901
     - 360.58
     - 7.0073
     - 5.5117
     - 5.5117
     - 0.17373
     - 88.136
   * - model
     - SNDR, 0.9 uA peak at 101.5625 Hz on 1 uA, 65536 clocks (model) (dB)
     - at least 76
     - 82.36
     - 82.253
     - 82.448
     - 82.319
     - 82.566
     - 82.2
     - 82.161
   * - model
     - SNDR, stretch (model) (dB)
     - at least 82
     - 82.36
     - 82.253
     - 82.448
     - 82.319
     - 82.566
     - 82.2
     - 82.161
   * - model
     - Worst harmonic of the 0.9 uA tone below the tone, worst of eight noise seeds (model) (dB)
     - at least 87
     - 89.872
     - 89.703
     - 90.615
     - 89.713
     - 90.264
     - 89.329
     - 88.936
   * - model
     - SNDR, power mean of the eight noise seeds (model, the testbench's sndr.txt) (dB)
     - no limit
     - 83.00
     - 83.05
     - 83.32
     - 83.08
     - 83.29
     - 82.98
     - 82.89
   * - density
     - Bit-density error at 0.2, 1.0 and 1.8 uA, typical (transistors) (%FS)
     - at most 2
     - 0.33333
     - 0.33333
     - 0
     - 0
     - 0.33333
     - 0
     - 0.66667
   * - density
     - Bit-density error at 0.2, 1.0 and 1.8 uA, every corner (transistors) (%FS)
     - at most 2
     - 0.33333
     - 0.33333
     - 0
     - 0
     - 0.33333
     - 0
     - 0.66667
   * - density
     - Total power at 1 uA input, typical (transistors) (uW)
     - at most 100
     - 40.466
     - 41.938
     - 51.159
     - 45.649
     - 45.662
     - 39.853
     - 51.991
   * - overload
     - Highest iin above vdd with 3 uA in for 100 clocks, 1 uA before and after (transistors) (V)
     - at most 0.1
     - -0.10834
     - -0.19834
     - -0.43976
     - -0.2728
     - -0.27281
     - -0.15219
     - -0.39909
   * - overload
     - Bit-density error at 1 uA over 300 clocks from 50 clocks after a 3 uA overload (transistors) (%FS)
     - at most 2
     - 0
     - 0.33333
     - 0.66667
     - 0.33333
     - 1.3333
     - 0.33333
     - 1

Misses and runs with no figure
------------------------------

Every run gave its figures, and signoff sim reports every row met.
