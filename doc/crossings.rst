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

The figures come from ``make crossings``, run on 2026-12-26 at commit 3b0ff41,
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
     - 70.273
     - 64.22
     - 47.133
     - 46.716
     - 61.502
     - 42.695
     - 71.227
   * - bias_loop
     - Phase margin of the bias cell's gate-helper loop (schematic) (deg)
     - at least 60
     - 74.515
     - 73.409
     - 73.43
     - 67.807
     - 79.479
     - 67.712
     - 78.958
   * - dump_loop
     - Phase margin of the dump buffer's loop with 2 pF on dump, DAC1 on dump and on iin (schematic) (deg)
     - at least 60
     - 72.771
     - 72.618
     - 69.529
     - 66.401
     - 75.854
     - 65.303
     - 77.413
   * - dac
     - DAC current change over VG +-150 mV, 1.08 V (extracted DAC core) (%)
     - at most 0.3
     - 0.041499
     - 0.13567
     - 0.088622
     - 0.058788
     - 0.058787
     - 0.023821
     - 0.13567
   * - dac
     - DAC common-node step between q = 1 and q = 0 (transistors) (mV)
     - at most 20
     - 1.7329
     - 4.2889
     - 3.5832
     - 3.7502
     - 3.7501
     - 0.4793
     - 4.9068
   * - dac
     - vcm from the bias cell (transistors) (V)
     - at least 0.62, at most 0.75
     - 0.73551
     - 0.64293
     - 0.63861
     - 0.69008
     - 0.69008
     - 0.71775
     - 0.65103
   * - noise
     - Input-referred circuit noise, 10 Hz to 1 kHz, .noise estimate (schematic) (pA)
     - at most 60
     - 40.851
     - 40.98
     - 39.328
     - 40.089
     - 40.319
     - 39.305
     - 41.265
   * - noise
     - Input-referred circuit noise, stretch (pA)
     - at most 45
     - 40.851
     - 40.98
     - 39.328
     - 40.089
     - 40.319
     - 39.305
     - 41.265
   * - stability
     - First integrator OTA phase margin (schematic) (deg)
     - at least 60
     - 72.429
     - 72.14
     - 70.844
     - 67.274
     - 76.025
     - 67.098
     - 76.809
   * - stability
     - Second integrator OTA phase margin (schematic) (deg)
     - at least 60
     - 97.963
     - 98.804
     - 98.089
     - 93.634
     - 102.52
     - 92.594
     - 103.88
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
     - 3.259e-07
     - 1.721e-05
     - 4.6195e-07
     - 2.4576e-07
     - 2.4576e-07
     - 2.2693e-08
     - 1.3861e-05
   * - dac_charge
     - Charge that DAC1 adds to iin with each run of ones, from its two edges, for a small and a large comparator input (transistors) (fC)
     - at most 1
     - 0.0904
     - 0.1813
     - 0.2023
     - 0.2558
     - 0.2582
     - 0.0184
     - 0.3908
   * - dac_charge
     - Change of DAC1's charge at an edge between a 3 mV and a 150 mV comparator input (transistors) (fC)
     - at most 1
     - 0.758
     - 0.3472
     - 0.1844
     - 0.3434
     - 0.3416
     - 0.8552
     - 0.2412
   * - dac_charge_held
     - Charge that DAC1 adds to iin with each run of ones, with iin held by OTA1 in place, for a small and a large comparator input (transistors) (fC)
     - at most 0.3
     - 0.0748
     - 0.0687
     - 0.131
     - 0.0852
     - 0.0731
     - 0.079
     - 0.0851
   * - reset
     - Larger of x1 - iin and x2 - vg2 10 us after rst_n falls, clock stopped, from 0.3 V or more with 2 uA through the C1 switch (transistors) (mV)
     - at most 5
     - 1.6422
     - 1.2356
     - 1.259
     - 1.6843
     - 1.6846
     - 2.2499
     - 1.0012
   * - leakage
     - Current that the reset switches, the overload clamp, the power-down clamp and the ALC at code 0 put into iin in operation, x1 within vcm +-0.2 V and x2 within vcm +-0.3 V (transistors) (pA)
     - at most 1000
     - 46.352
     - 268.05
     - 32.09
     - 21.217
     - 21.217
     - 3.4733
     - 274.31
   * - model
     - SNDR, 0.9 uA peak at 101.5625 Hz on 1 uA, 65536 clocks (model) (dB)
     - at least 76
     - 82.152
     - 82.243
     - 82.611
     - 82.496
     - 82.684
     - 82.662
     - 82.43
   * - model
     - SNDR, stretch (model) (dB)
     - at least 82
     - 82.152
     - 82.243
     - 82.611
     - 82.496
     - 82.684
     - 82.662
     - 82.43
   * - model
     - Worst harmonic of the 0.9 uA tone below the tone, worst of eight noise seeds (model) (dB)
     - at least 87
     - 89.887
     - 89.451
     - 90.839
     - 90.771
     - 90.076
     - 89.525
     - 89.525
   * - model
     - SNDR, power mean of the eight noise seeds (model, the testbench's sndr.txt) (dB)
     - no limit
     - 82.93
     - 82.94
     - 83.31
     - 83.23
     - 83.25
     - 83.18
     - 82.94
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
     - 43.42
     - 44.972
     - 55.098
     - 49.079
     - 49.083
     - 42.786
     - 55.872
   * - overload
     - Highest iin above vdd with 3 uA in for 100 clocks, 1 uA before and after (transistors) (V)
     - at most 0.1
     - -0.10856
     - -0.19858
     - -0.4402
     - -0.27309
     - -0.27309
     - -0.15236
     - -0.39953
   * - overload
     - Bit-density error at 1 uA over 300 clocks from 50 clocks after a 3 uA overload (transistors) (%FS)
     - at most 2
     - 0
     - 0.33333
     - 0.66667
     - 0.66667
     - 1.3333
     - 0.33333
     - 1.3333
   * - powerdown
     - Analog supply current with pd high, clock running, 2 uA of photocurrent circulating through the clamp, ALC at code 0 and 31 (transistors) (uA)
     - at most 1
     - 0.10906
     - 0.67392
     - 0.025581
     - 0.034686
     - 0.034644
     - 0.0018249
     - 0.7383
   * - powerdown
     - The same at the typical corner (transistors) (uA)
     - at most 0.1
     - 0.10906 (missed on the schematic)
     - 0.67392 (missed on the schematic)
     - 0.025581
     - 0.034686
     - 0.034644
     - 0.0018249
     - 0.7383 (missed on the schematic)
   * - powerdown
     - Highest of iin and x1 above vdd with pd high and 2 uA of photocurrent (transistors) (V)
     - at most 0.1
     - 0.018017
     - 0.014381
     - 0.01113
     - 0.013797
     - 0.013797
     - 0.013849
     - 0.012088
   * - powerdown
     - q with pd high, from a latch that held a one (transistors) (x vdd)
     - at most 0.1
     - 3.7743e-07
     - 1.7439e-05
     - 5.5496e-07
     - 3.0519e-07
     - 3.0519e-07
     - 6.8325e-08
     - 1.4094e-05
   * - wake
     - Bias settling after pd falls; the wake testbench releases rst_n 80 us after that (transistors) (us)
     - at most 80
     - 35.736
     - 35.459
     - 26.701
     - 41.763
     - 60.104
     - 32.093
     - 62.157
   * - wake
     - Bit-density error at 1 uA over 300 clocks from 20 after the reset that follows 50 us of power-down (transistors) (%FS)
     - at most 2
     - 0.33333
     - 0.33333
     - 0
     - 0
     - 0.33333
     - 0
     - 0.66667
   * - alc
     - ALC current at code 31, 7.75 uA within 5 %, iin at vcm (transistors) (uA)
     - at least 7.3625, at most 8.1375
     - 7.7558
     - 7.5712
     - 7.707
     - 7.742
     - 7.742
     - 7.7499
     - 7.5923
   * - alc
     - Smallest step of the ALC current between neighbouring codes, half of the 0.25 uA step (transistors) (uA)
     - at least 0.125
     - 0.24949
     - 0.23945
     - 0.24671
     - 0.2489
     - 0.2489
     - 0.24937
     - 0.24004
   * - alc
     - Current of the bias copy that feeds the ALC's reference, from vdd (transistors) (uA)
     - at most 2
     - 1.7569
     - 1.7869
     - 1.7723
     - 1.7641
     - 1.7641
     - 1.7532
     - 1.791
   * - alc_noise
     - sqrt(noise(31)^2 - noise(0)^2), input-referred, 10 Hz to 1 kHz, .noise estimate as the noise row (transistors) (pA)
     - at most 170
     - 166.86
     - 163.92
     - -
     - 162.15
     - 162.19
     - 160.59
     - 164.51

Misses and runs with no figure
------------------------------

- ss_hot_low, powerdown testbench: The same at the typical corner (transistors)
  is 0.10906, missed on the schematic.
- ff_hot_low, powerdown testbench: The same at the typical corner (transistors)
  is 0.67392, missed on the schematic.
- fast_rc_wcs, powerdown testbench: The same at the typical corner
  (transistors) is 0.7383, missed on the schematic.
- ff_cold_high, alc_noise testbench: no figure for the row 'sqrt(noise(31)^2 -
  noise(0)^2), input-referred, 10 Hz to 1 kHz, .noise estimate as the noise row
  (transistors)' (not measured).

Where the runs were made
------------------------

This paragraph was added by hand after crossings/table.py wrote the page. The
runs of every testbench but alc_noise were made by ``make crossings`` on a
clean clone of commit 916a1ff. The alc_noise testbench then changed (commit
3b0ff41) from nine codes in one run to code 0 and one code more, because at
slow_rc_bcs the nine-code run found false operating points at the middle
codes; its seven runs were made at 3b0ff41 with the same ``signoff sim``
command as make crossings uses, and the table was written there. The circuits
are the same at both commits. At ff_cold_high the operating point at code 31
was not found (the transient fallback stopped with 'timestep too small'), so
alc_noise gives no figure there; this is the crossing where the held
integrators' operating point needed the fixed 2 uA photocurrent before. The
misses of pd_current_typical are of a row bound at tt alone.

