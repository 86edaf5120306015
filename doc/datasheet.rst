verapulse datasheet
===================

verapulse is the optical channel of a wearable pulse-oximetry chip: a
current-input, second-order, single-bit continuous-time delta-sigma modulator
on IHP SG13G2 (sg13_lv MOS, cap_cmim and rsil only). The photodiode current,
0 to 2 uA, flows straight into the virtual ground of the first integrator, and
a 2 uA feedback DAC is steered against it at every clock, so the density of
ones in the bitstream is Iin / 2 uA. The DAC is a wide-swing cascode mirror
with precise gain, whose cascodes take their gate from one diode-connected
generator, so both mirror drains sit at equal voltages. It is drawn as a
common-centroid array. Clocked at 512 kHz, the modulator digitises 10 Hz to
1 kHz with 82.3 dB SNDR at the worst corner, the lowest of eight noise
seeds (82.9 to 83.2 dB in power mean over the corners). The digital block dsm_ctrl
retimes the bitstream and marks the samples that a decimator may use. A pin pd
powers the channel down between measurements, and a 5-bit ambient-light
cancellation (ALC) DAC on iin sinks alc[4:0] x 0.25 uA (0 to 7.75 uA), so
that the 2 uA range digitises the photocurrent less the ambient.

Block diagram
-------------

::

  photodiode             C1 50 pF                    C2 40 pF
  10 pF || 100 Mohm    +---||---+                  +---||---+
  anode --> iin ---+---|-       |                  |        |
                   |   |  OTA1  |--x1-- R12 156k --+--vg2---|-  OTA2 |--x2--+
                   |  vcm-|+    |       (rsil)     |       vcm-|+   |      |
                   |   +--------+                  |       +--------+      |
        DAC1 2 uA  |  (q = 1)        DAC2 1 uA     |  (q = 0)              v
        steered <--+                 steered <-----+<-- icentre 0.5 uA   StrongARM -- SR latch --> q
                   |                                                     (clk, vcm tap)      |
     dac_switch <----------------------------------------------------------------------------+
     dac_core: wide-swing cascode mirror with precise gain, Vk from one generator, drawn
     bias: 1 uA from iref, 1:2 PMOS mirror with a gate-helper loop, vcm, nbias,
           the ALC's 1.75 uA reference
     dump_buffer: two-stage amplifier that holds dump at iin's level, so DAC1 steps between equal voltages
     int_reset: transmission gates short C1 and C2 while rst_n is low, clock running or not
     input_clamp: PMOS diode from iin to x1, holds iin inside the supply in an overload;
                  PMOS from iin to vdd that shorts the photodiode in power-down
     pd: bias currents off, comparator held in precharge, latch cleared (q = 0)

     alc_dac (beside the modulator on iin): 31 units of 0.25 uA, switched in binary
              groups by alc[4:0], mirrored from a 1.75 uA reference in the bias cell,
              cascodes on the DAC's Vk; off in power-down with the bias

                              +-----------+
     q ---------------------->|           |---> bs     (q taken on the falling clock edge)
     clk -------------------->| dsm_ctrl  |---> valid  (high from the 21st rising edge after rst_n)
     rst_n ------------------>|           |
     pd --------------------->|           |   (clock gated, outputs and counter cleared)
                              +-----------+

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 12 12 76

   * - Pin
     - Direction
     - Function
   * - vdd, vss
     - supply
     - 1.08 to 1.32 V
   * - iin
     - input
     - photodiode anode, held at vcm by the first integrator; 0 to 2 uA into the pin
   * - iref
     - input
     - 1 uA reference, sunk from the pin by the chip's reference
   * - clk
     - input
     - 512 kHz clock, 0 to vdd; the comparator decides on the rising edge
   * - rst_n
     - input
     - low shorts both integrators and resets dsm_ctrl
   * - pd
     - input
     - high powers the modulator, the ALC and dsm_ctrl down (vdd levels)
   * - alc[4:0]
     - input
     - ALC code: alc_dac sinks code x 0.25 uA from iin (vdd levels, static;
       change only while rst_n is low)
   * - q
     - output
     - raw bitstream from the latch; 1 means DAC1 sank from iin in that clock
   * - bs
     - output
     - q retimed on the falling clock edge (dsm_ctrl)
   * - valid
     - output
     - marks bs as a counted sample (dsm_ctrl)

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Quantity
     - Range
     - Typical
   * - supply vdd
     - 1.08 to 1.32 V
     - 1.2 V
   * - junction temperature
     - -20 to 85 C
     - 27 C
   * - clock
     - 512 kHz, edges of about 2 ns
     - 512 kHz
   * - reference current into iref
     - 1 uA, sunk
     - 1 uA
   * - input current into iin
     - 0 to 2 uA (full scale 2 uA)
     - 1 uA
   * - photodiode at iin
     - 10 pF with 100 Mohm in parallel, cathode at vdd
     -
   * - photocurrent with the ALC at code N
     - 0.25 N to 0.25 N + 2 uA
     - 0.25 N + 1 uA

The modulator cell (dsm) brings the ALC reference's gate line iref_alc and the
DAC's Vk (ik) out to alc_dac, which sits beside it on iin; they are pins
between the two cells of the channel, not of the channel.

Modes
-----

.. list-table::
   :header-rows: 1
   :widths: 20 16 64

   * - Mode
     - Pins
     - What runs
   * - running
     - pd = 0, alc = 0
     - the modulator; the ALC's reference runs (1.76 uA at tt) and its units
       are off. The specification's rows are judged here.
   * - running with the ALC
     - pd = 0, alc = N (1 to 31)
     - as running, and alc_dac sinks N x 0.25 uA from iin; the density is
       (Iin - 0.25 N uA) / 2 uA. Rows alc_full_scale, alc_monotonic,
       alc_noise_excess and alc_gain.
   * - power-down
     - pd = 1, any alc
     - every analog current off, the photodiode shorted to vdd, q = 0,
       dsm_ctrl's clock gated; 0.035 uA at tt and 0.74 uA at fast with the ALC
       at code 0 or 31 (rows pd_current, pd_current_typical)

Timing requirements
-------------------

At power-up the bias must settle before the integrators are released. rst_n
must therefore stay low for at least 80 us after vdd has passed 1.08 V. The
bias settles in 55.2 us at the worst corner and in 71.2 us at the worst
crossing of the ranges (ff, 85 C, 1.32 V with the passives at wcs), which
leaves 8.8 us of margin. The density testbench ramps the supply in 10 us and
releases rst_n at 90 us, 80 us (slow) to 81.8 us (fast) after the supply
passes 1.08 V.

rst_n may rise at any phase of the clock. A release within a few
nanoseconds of a rising edge may or may not count that edge, which moves valid
by one clock. The testbenches release rst_n 0.4 of a period after a rising
edge. While rst_n is low, bs and valid are 0.

dsm_ctrl counts rising clock edges after rst_n rises. bs changes on each
falling edge to the q that the rising edge before it decided. valid rises on
the falling edge after the 21st rising edge, so the first bs marked valid is
the decision of that edge, and the 20 decisions before it (the settling clocks
after reset) are never marked. A consumer takes bs and valid on the rising
edge, half a clock after they change. The density rows count exactly the bits
that valid marks, 300 of them from that edge on.

pd may change at any phase of the clock. While it is high, bs and valid are 0
and dsm_ctrl's counter is cleared, so valid rises again with the 21st rising
edge after the later of pd falling and rst_n rising. The bias needs the same
settling after pd falls as at power-up, so rst_n must be low whenever pd is
high and for at least 80 us after pd falls. The chip's 1 uA reference is off
while pd is high.

The ALC code is static. It may change only while rst_n is low, so that the
step in the current it sinks is taken while the integrators are shorted, and
the counted bits after the release see one code.

.. list-table::
   :header-rows: 1
   :widths: 60 40

   * - Requirement
     - Value
   * - rst_n low after vdd passes 1.08 V
     - at least 80 us
   * - first bs marked valid
     - decision of the 21st rising edge after rst_n rises
   * - bs and valid change
     - on the falling clock edge, to be taken on the rising edge
   * - rst_n low while pd is high, and after pd falls
     - always, and for at least 80 us
   * - alc[4:0] changes
     - only while rst_n is low

Results
-------

Every figure below comes from one CI run: ``.ci/run`` on a clean clone of
commit 317d995 with an empty HOME, which ran ``signoff run`` on
signoff/verapulse.toml and signoff/dac_core.toml. Each row takes its worst
case over the corners tt, slow (ss, -20 C, 1.08 V, passives wcs) and fast (ff,
85 C, 1.32 V, passives bcs). The source says what was simulated. Schematic
means every block from its hand-written netlist with estimated wire loads,
and the DAC core from the extraction of its drawn layout wherever a testbench
holds it. Model means the real-number model, whose parameters come from
schematic simulations of the blocks at the same corner. Both configurations
ended SIGNOFF PASS.

.. list-table::
   :header-rows: 1
   :widths: 34 12 12 14 16 12

   * - Row
     - Limit
     - Result
     - Worst at
     - Source
     - Testbench
   * - density_typical: bit-density error at 0.2, 1.0 and 1.8 uA, tt
     - <= 2 %FS
     - 0.33 %FS
     - tt, 0.2 uA
     - schematic
     - density
   * - density: the same at every corner
     - <= 2 %FS
     - 0.33 %FS
     - tt, 0.2 uA
     - schematic
     - density
   * - density_mismatch: 3 mismatch draws per corner and input
     - <= 2 %FS
     - 0.33 %FS
     - tt, 0.2 uA, draw 1
     - schematic
     - density
   * - dac_flatness: DAC current over vcm +-150 mV, 1.08 V
     - <= 0.3 %
     - 0.136 %
     - fast
     - extracted DAC core
     - dac
   * - noise: input-referred, 10 Hz to 1 kHz (.noise estimate, 1000
       points a decade), ALC at code 0
     - <= 60 pA
     - 41.0 pA
     - fast
     - schematic
     - noise
   * - noise_stretch
     - <= 45 pA
     - 41.0 pA
     - fast
     - schematic
     - noise
   * - pm_int1: first integrator phase margin
     - >= 60 deg
     - 67.8 deg
     - fast
     - schematic
     - stability
   * - pm_int2: second integrator phase margin
     - >= 60 deg
     - 94.6 deg
     - fast
     - schematic
     - stability
   * - power: total at 1 uA, tt, with the ALC's reference
     - <= 100 uW
     - 49.1 uW
     - tt
     - schematic
     - density
   * - sndr: 0.9 uA peak at 101.5625 Hz on 1 uA, 65536 clocks, lowest of
       eight noise seeds
     - >= 76 dB
     - 82.3 dB (power mean 82.9 dB)
     - fast
     - model
     - model
   * - sndr_stretch
     - >= 82 dB
     - 82.3 dB
     - fast
     - model
     - model
   * - sndr_harmonic (own row): worst harmonic of the tone over the eight
       seeds, below the tone
     - >= 87 dB
     - 89.7 dB
     - fast
     - model
     - model
   * - model_agreement: model against transistors at 0.2, 1.0, 1.8 uA
     - <= 1.5 %FS
     - 0 %FS
     - every corner and input
     - model and schematic
     - agreement
   * - logic_bench: failures of the self-checking testbench
     - 0
     - 0
     - no corner
     - RTL (Icarus)
     - logic
   * - logic_reset: unknown outputs after reset
     - 0
     - 0
     - no corner
     - RTL (Icarus)
     - logic
   * - logic_pd_clock (own row): gated clock edges in dsm_ctrl while pd
       is high
     - 0
     - 0
     - no corner
     - RTL (Icarus)
     - logic
   * - flow_violations: routing, DRC and antenna
     - 0
     - 0
     - slow and fast
     - routed dsm_ctrl
     - flow
   * - flow_setup_slack, 5 % derate
     - >= 0 ns
     - 8.68 ns
     - slow
     - routed dsm_ctrl
     - flow
   * - flow_hold_slack, 5 % derate
     - >= 0 ns
     - 0.140 ns
     - fast
     - routed dsm_ctrl
     - flow
   * - alc_gain (own row): density at 6.5 uA less density at 5.5 uA, ALC
       at code 20, against 0.5
     - <= 2 %FS
     - 0.5 %FS
     - fast
     - schematic
     - alc_density
   * - alc_full_scale (own row): ALC current at code 31, iin at vcm
     - 7.75 uA +- 5 %
     - 7.59 to 7.75 uA
     - fast
     - schematic
     - alc
   * - alc_full_scale_mismatch (own row): the same, 3 mismatch draws a
       corner
     - 7.75 uA +- 5 %
     - 7.60 to 7.77 uA
     - fast, draw 1
     - schematic
     - alc
   * - alc_monotonic (own row): smallest step between neighbouring codes
     - >= 0.125 uA
     - 0.240 uA
     - fast
     - schematic
     - alc
   * - alc_monotonic_mismatch (own row): the same, 3 mismatch draws a
       corner
     - >= 0.125 uA
     - 0.238 uA
     - fast, draw 1
     - schematic
     - alc
   * - alc_noise_excess (own row): sqrt(noise(31)^2 - noise(0)^2), as the
       noise row
     - <= 170 pA
     - 164.5 pA
     - fast
     - schematic
     - alc_noise
   * - alc_supply (own row): the bias copy that feeds the ALC's
       reference, tt
     - <= 2 uA
     - 1.76 uA
     - tt
     - schematic
     - alc
   * - powerup_settle (own row): bias settled after vdd reaches 1.08 V
     - <= 80 us
     - 55.2 us
     - slow
     - schematic
     - powerup
   * - pm_bias (own row): bias gate-helper loop phase margin
     - >= 60 deg
     - 67.5 deg
     - fast
     - schematic
     - bias_loop
   * - pm_dump (own row): dump buffer loop phase margin, DAC1 on dump and
       on iin
     - >= 60 deg
     - 67.7 deg
     - fast
     - schematic
     - dump_loop
   * - polarity_above, polarity_below (own rows): q at x2 = vcm +- 5 mV
     - >= 0.9 vdd, <= 0.1 vdd
     - 1.00 vdd, 1.4e-5 vdd
     - fast
     - schematic
     - polarity
   * - dac_node_step (own row): DAC common-node step between states
     - <= 20 mV
     - 4.9 mV
     - fast
     - schematic
     - dac
   * - vcm_range (own row)
     - 0.62 to 0.75 V
     - 0.651 to 0.718 V
     - fast, slow
     - schematic
     - dac
   * - dac_run_charge (own row): DAC1 charge of each run of ones
     - <= 1 fC
     - 0.38 fC
     - fast
     - schematic
     - dac_charge
   * - dac_input_charge (own row): edge charge change, 3 mV against 150
       mV comparator input
     - <= 1 fC
     - 0.84 fC
     - slow
     - schematic
     - dac_charge
   * - dac_run_charge_held (own row): the same with iin held by OTA1 in
       place
     - <= 0.3 fC
     - 0.099 fC
     - fast
     - schematic
     - dac_charge_held
   * - dac_run_charge_mismatch (own row): the same with 3 mismatch draws,
       20 mV small input
     - <= 0.5 fC
     - 0.31 fC
     - slow, draw 2
     - schematic
     - dac_charge_held
   * - DAC core DRC and LVS (signoff/dac_core.toml)
     - 0 errors, match
     - 0 errors, match
     -
     - drawn layout
     - drc, lvs
   * - dac_core_flatness (own row): DAC1 and DAC2 over a 0.44 to 0.87 V
       drain, 1.08 V
     - <= 0.3 %
     - 0.22 %
     - fast
     - extracted DAC core
     - dac_core
   * - latchup_tie_distance, wide_metal_spacing (own rows)
     - 0, 0
     - 0, 0
     -
     - drawn layout
     - rules
   * - reset_settle (own row): x1 - iin and x2 - vg2 10 us after rst_n
       falls, clock stopped
     - <= 5 mV
     - 2.25 mV
     - slow
     - schematic
     - reset
   * - iin_leakage (own row): current of the reset switches, both input
       clamps and the ALC at code 0 into iin in operation
     - <= 1000 pA
     - 274 pA
     - fast
     - schematic
     - leakage
   * - overload_iin (own row): highest iin above vdd, 3 uA for 100 clocks
     - <= 0.1 V
     - -0.15 V (iin 0.928 V)
     - slow
     - schematic
     - overload
   * - overload_density (own row): 300 clocks from 50 after the overload,
       1 uA
     - <= 2 %FS
     - 0.33 %FS
     - tt
     - schematic
     - overload
   * - pd_current (own row): analog supply current with pd high, clock
       running, 2 uA of photocurrent, ALC at code 0 and 31
     - <= 1 uA
     - 0.74 uA
     - fast, code 31
     - schematic
     - powerdown
   * - pd_current_typical (own row): the same at tt
     - <= 0.1 uA
     - 0.035 uA
     - tt, code 0
     - schematic
     - powerdown
   * - pd_iin (own row): highest of iin and x1 above vdd with pd high
     - <= 0.1 V
     - 0.014 V
     - slow
     - schematic
     - powerdown
   * - pd_q (own row): q with pd high
     - <= 0.1 vdd
     - 1.4e-5 vdd
     - fast
     - schematic
     - powerdown
   * - wake_settle (own row): bias settled after pd falls
     - <= 80 us
     - 50.8 us
     - tt
     - schematic
     - wake
   * - wake_density (own row): 300 clocks from 20 after the reset that
       follows 50 us of power-down, 1 uA
     - <= 2 %FS
     - 0.33 %FS
     - fast
     - schematic
     - wake

Every row is met at every corner, the stretch rows too. The model testbench
runs the tone with the noise seeds 1 to 8 at every corner. The lowest SNDR is
82.7, 82.5 and 82.3 dB at tt, slow and fast, and the power mean (the SNDR of
the mean noise and distortion power) 83.2, 83.2 and 82.9 dB, set by the
circuit noise (40 pA fitted in band) and the photodiode's shot noise (17.8 pA
at 1 uA). Seed 1 alone gives 83.7 to 84.3 dB, which earlier releases quoted.
The worst harmonic over the eight runs is 89.7 dB below the tone (fast).
dump is held at iin's level by the dump buffer, so with iin held by OTA1 in
place the two edges of DAC1 cancel to 0.1 fC or less for each run of ones,
and to 0.31 fC in three mismatch draws, with equal DAC1 switches. The
specification's rows hold with pd low and the ALC at code 0; the section
Ambient-light cancellation below says how each testbench carries the ALC.
At the crossings of the ranges (make crossings at commit 916a1ff, alc_noise
at 3b0ff41, doc/crossings.rst) the lowest SNDR is 82.2 to 82.7 dB, the power
mean 82.9 to 83.3 dB, the worst harmonic 89.5 dB or more below the tone, and
a run of ones adds 0.13 fC at most. alc_noise found no operating point at
code 31 at ff, -20 C, 1.32 V, so alc_noise_excess has no figure at that
crossing.

The input range over which neither integrator reaches its output limit comes
from ``make linearity`` at commit 7a3db58 (model, doc/linearity.rst): 0.02 to
1.96 uA at tt, 0.02 to 1.94 uA at slow and 0.04 to 1.94 uA at fast. Inside
it the density error over 300 clocks is at most 0.67 %FS (fast, 0.14 uA).
At the inputs outside it, 0 uA and the top 0.04 to 0.06 uA of the range, one
integrator clips for part of the run, and the error over 300 clocks stays
within 0.33 %FS at tt and slow and 0.67 %FS at fast. The full 0 to 2 uA meets
the density rows, but its ends are taken with an integrator at its limit.

Six planted faults are caught in the same run: the Vk generator's current
source drawn with L = 300 um (dac_flatness fails at every corner, 0.71 to
2.90 %), DAC2's q = 0 switch drawn onto dump (sndr fails at 52.7 to 53.0 dB,
the model carries a DAC2 of zero), the out1 strap of the drawn DAC core left
without its via (LVS fails), valid raised one clock early in dsm_ctrl
(logic_bench fails), the pgate pull-down left without its power-down switch
(pd_current fails at 2.8 to 3.3 uA), and bit 3 of the ALC left with seven
units in place of eight (alc_monotonic fails, 0.001 to 0.003 uA at every
corner).

Ambient-light cancellation
--------------------------

Ambient light adds to the photocurrent and can pass the 2 uA full scale. The
ALC DAC (cells/alc_dac.spice) sinks alc[4:0] x 0.25 uA from iin, 0 to
7.75 uA, so the modulator digitises the photocurrent less the ambient; the
code may change only while rst_n is low. Each of its 31 units is its own
3/120 um NMOS with a 5/4 um cascode, a quarter of a DAC unit at the DAC
unit's current density, so the cascodes take the DAC's Vk (ik) and each unit
copies the drain voltage of its reference: seven like units in the bias cell,
fed with 1.75 uA by a 28.5/135 um copy (XPa) of the PMOS reference mirror. An
off bit has its unit and cascode gates at vss and its cascode source lifted to
vdd by a PMOS, so the cascode's iin side sits 0.5 V above its gate and the
off array leaks only its drain junctions into iin, 135 pA at fast (alc
testbench at code 0 in the CI run of commit 317d995, schematic). With pd
high the bias pulls pgate and ik off, and every unit with them, whatever the
code.

Every current derived from iref carries the reference diode XP0's fractional
noise, and with DAC1 held on iin it reaches DAC1 and the ALC with the same
sign. In the alc_noise testbench of the CI run of commit 317d995 (schematic
with the extracted DAC core), at code 31 and fast, XP0
gives 125.5 pA, the copy XPa 75.1 pA, the seven reference units 67.5 pA and
the array 38.5 pA; the total is 169.5 pA against 41.0 pA at code 0, an excess
of 164.5 pA (row alc_noise_excess, at most 170 pA). The specification's noise
and density rows are judged at code 0. The ALC draws from vdd only its
reference, 1.76 uA at tt (row alc_supply, same run, schematic).

How the testbenches carry the ALC: its reference (XPa and the seven units) is
part of the bias cell and so runs in every testbench. The modulator cell dsm
brings iref_alc and ik out to alc_dac, which sits beside it on iin. The
whole-circuit testbenches of the specification's rows (density, agreement,
overload, reset, powerup and wake) carry the modulator without the array of
alc_dac, which at code 0 only leaks into iin and adds the drain capacitance of
31 cascodes (about 0.2 pF beside the photodiode's 10 pF). alc_dac has 101
transistors against the 196 of the modulator, and each time step costs
about that much more: a density run at tt took 238 s without the ALC and
369 s with a first cut of it (111 transistors with its reference), run side by
side on this machine. The array is carried in full at code 0 by the noise,
stability and leakage testbenches and the model's block simulations, at codes
0 and 31 by the powerdown testbench, at every code by alc, at codes 0 and 31
by alc_noise, and at code 20 by alc_density, the one whole-circuit testbench
with it. alc_density counts 200 clocks after 20 at 5.5 uA and again after a
reset at 6.5 uA; in the CI run it took 7.8 to 8.5 minutes a corner, beside
the other testbenches.

Model parameters
----------------

The model (model/dsm_model.sv) integrates both integrators in 64 steps a
clock, with the currents below, and decides q at each rising edge. Its
parameters come from block simulations that the model testbench runs at each
corner (model/params.py, decks in benches/model/), in the same CI run. The
DAC core is simulated from its extraction, every other block from its
schematic.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Parameter (block simulation)
     - tt
     - slow
     - fast
   * - vcm (V)
     - 0.690
     - 0.718
     - 0.651
   * - DAC1 sunk from iin, q = 1 (uA)
     - 2.0064
     - 2.0058
     - 1.9974
   * - DAC1 sunk from iin, q = 0 (pA)
     - 6.70
     - 2.21
     - 21.36
   * - DAC2 sunk from vg2, q = 0 (uA)
     - 1.0032
     - 1.0028
     - 0.9989
   * - DAC2 sunk from vg2, q = 1 (pA)
     - 0.09
     - 0.01
     - 0.53
   * - centring current into vg2, either state (uA)
     - 0.5515
     - 0.5067
     - 0.5961
   * - R12 (kohm)
     - 156.0
     - 152.0
     - 158.4
   * - C1 in place, from the photocurrent to x1 (pF)
     - 50.04
     - 55.02
     - 45.03
   * - first integrator leak G1 (pS)
     - 67
     - 24
     - 457
   * - C2 in place, from x1 through R12 to x2 (pF)
     - 40.58
     - 44.59
     - 36.59
   * - second integrator leak G2 (nS)
     - 0.75
     - 0.76
     - 0.89
   * - OTA1 gain in place, 10 Hz (dB)
     - 68.9
     - 70.3
     - 64.0
   * - OTA2 gain in place, 10 Hz (dB)
     - 78.5
     - 78.7
     - 76.3
   * - second pole of each integrator (MHz)
     - 1.33, 1.20
     - 1.35, 1.21
     - 1.27, 1.17
   * - x1 range, OTA1 into R12 (V from vcm)
     - -0.59 to +0.45
     - -0.62 to +0.31
     - -0.54 to +0.60
   * - x2 range, OTA2, where the model clips (V from vcm)
     - -0.62 to +0.43
     - -0.65 to +0.30
     - -0.56 to +0.58
   * - comparator offset (uV)
     - -0.04
     - -0.02
     - -0.06
   * - comparator input-referred noise (uV rms)
     - 143
     - 126
     - 164
   * - DAC1 extra charge at a rising edge of q, 3 mV and 150 mV input (fC)
     - -8.21, -7.87
     - -7.48, -6.64
     - -11.74, -11.50
   * - DAC1 extra charge at a falling edge of q, 3 mV and 150 mV input (fC)
     - +8.13, +7.80
     - +7.41, +6.57
     - +11.64, +11.41
   * - circuit noise, white part (A^2/Hz)
     - 1.09e-24
     - 1.01e-24
     - 1.18e-24
   * - circuit noise, 1/f part (A^2, over f)
     - 1.14e-22
     - 1.19e-22
     - 1.09e-22
   * - circuit noise of the fit, 10 Hz to 1 kHz (pA)
     - 40.1
     - 39.4
     - 40.9

How each is found:

- The DAC and centring currents come from an operating point with q held
  each way and iin and vg2 held at a copy of vcm, each current in a source of
  its own.
- C1 and G1 come from a fit of Y(s) = G + sC (with terms for the testbench's
  DC servo and the OTA's second pole) to the AC transfer from the photocurrent
  to x1, over 10 Hz to 100 kHz, in the noise testbench's circuit with its
  servos. C2 and G2 come the same way from x1 to x2, with R12 from an
  operating point of the loop filter alone.
- The ranges of x1 and x2 are the outputs at which each OTA's DC gain, swept
  with its DC load, falls to 10 % of its peak.
- The comparator's threshold comes from slow ramps of x2 through the
  StrongARM and latch, up and down, 0.2 mV a clock. Its noise is an estimate:
  the preamplifier's output noise from .noise with the clock low (1 Hz to
  10 GHz), divided by its gain of 4.2. The latch's own noise is not included.
- DAC1's edge charges come from the dac_charge_held testbench, whose chains'
  iin is held by OTA1 in place: the charge into iin in each clock, for each pair
  of previous and present bits. Each edge carries 7 to 12 fC, of opposite
  signs, and the two edges of a run of ones cancel to 0.1 fC or less (row
  dac_run_charge_held).
- The circuit noise is fitted as white plus 1/f to the input-referred .noise
  spectrum from 10 Hz to 1 kHz, and fed to the model as a sequence of each of
  the eight fixed seeds (model/noise.py). The model adds photodiode shot noise, 2qI at the
  photocurrent of each clock.

The model clips x1 and x2 at their ranges. In the eight SNDR runs x1 stays
within -0.14 to +0.11 V and x2 within -0.15 to +0.15 V (fast), far inside
them.

Model against transistors
-------------------------

The agreement testbench runs the whole circuit and the model with that
corner's parameters at 0.2, 1.0 and 1.8 uA over the density window (300
clocks after 20, from reset). The model runs without noise there, because the
transistor transient carries none.

.. list-table::
   :header-rows: 1

   * - Input
     - tt: transistors, model
     - slow: transistors, model
     - fast: transistors, model
   * - 0.2 uA
     - 0.1033, 0.1033
     - 0.1033, 0.1033
     - 0.1033, 0.1033
   * - 1.0 uA
     - 0.5000, 0.5000
     - 0.5000, 0.5000
     - 0.5033, 0.5033
   * - 1.8 uA
     - 0.9000, 0.9000
     - 0.9000, 0.9000
     - 0.9067, 0.9067

The model and the transistors give the same count at every corner and input.

Area
----

Only the DAC core is drawn. Its area, 13,711 um2 (93.8 x 146.2 um), is the
figure dac_core.area_um2 of signoff's run on signoff/dac_core.toml. The rest
is an estimate from the drawn sizes of the devices in the cell netlists (the
width times the length of each MOS, capacitor and resistor body), with no
spacing, guard rings or wiring, so a drawn block will be larger.

.. list-table::
   :header-rows: 1

   * - Part
     - Area (um2)
     - Source
   * - DAC core
     - 13,711
     - drawn, signoff
   * - C1 and C2 (eleven cap_cmim)
     - 59,950
     - device sizes
   * - decoupling and tap capacitors of the top level (vdd, vcm, dump, comparator tap)
     - 17,840
     - device sizes
   * - bias capacitors (16.8 pF and 1 pF)
     - 11,930
     - device sizes
   * - R12, the bias zero resistor and the tap resistor (rsil bodies)
     - 12,320
     - device sizes
   * - MOS outside the DAC core and the ALC, with the compensation of the
       OTAs and the dump buffer (bias cell 8,680 with its power-down switches
       and the third helper sink, the two OTAs 4,850, dump buffer 3,530, the
       rest 110 with the power-down clamp)
     - 17,180
     - device sizes
   * - ALC: alc_dac (31 units, cascodes, dummies and switches, 12,544) and
       its reference in the bias cell (the copy XPa and seven units, 6,508)
     - 19,052
     - device sizes
   * - total
     - 151,983 (0.152 mm2)
     - estimate

The plan's 0.09 mm2 left out the decoupling capacitors and the bias cell's
capacitors, which together take 29,800 um2.

Plots
-----

Each plot is drawn by doc/plots.py (``python3 -m doc.plots``) from the run
folder that its caption names.

.. figure:: model_spectrum.png

   Output spectrum of the model at fast, the worst corner for SNDR, for seed
   4, the lowest of the eight (model, run folder
   build/signoff/verapulse/spec/model/fast of the CI run of commit 317d995). A
   0.9 uA peak tone at 101.5625 Hz on 1 uA, 65536 clocks after 1024 settling
   clocks, 4-term Blackman-Harris window. The shaded band gives 82.3 dB of
   SNDR.

.. figure:: dac_current.png

   DAC1 current against the virtual-ground voltage at vdd = 1.08 V, as the
   change from its value at vcm (extracted DAC core, schematic bias and
   switches; run folders build/signoff/verapulse/spec/dac/CORNER_vdd_1.08 of
   the CI run of commit 317d995). The dashed lines mark +-150 mV.

.. figure:: input_noise.png

   Input-referred circuit noise density from .noise, with the fitted white
   plus 1/f line dashed (schematic, extracted DAC core; run folders
   build/signoff/verapulse/spec/model/CORNER/blocks/input_noise of the CI run
   of commit 317d995). The white level is 1.01 to 1.09 pA/sqrt(Hz) and the
   1/f corner 92 to 117 Hz, with the ALC at code 0.

.. figure:: alc_noise.png

   Input-referred circuit noise from 10 Hz to 1 kHz against the ALC's code
   (schematic, extracted DAC core; the alc_noise testbench, one run a code,
   ``signoff sim signoff/verapulse.toml alc_noise --corner CORNER --at
   alc_code=4,8,12,16,20,24,28,31`` on a clean clone of commit 3b0ff41,
   outside CI). At slow the runs at codes 12 to 28 found no balanced
   operating point of the held integrators and are left out. From 40 pA at
   code 0 the noise rises to 165 to 169 pA at code 31, an excess of 161 to
   164 pA.

.. figure:: density_error.png

   Bit-density error of the model against a DC input over 0 to 2 uA in 101
   steps, at tt, slow and fast (model; ``make linearity``, run folders
   build/linearity/CORNER/spec/linearity/CORNER, made at commit 7a3db58,
   before power-down was added). Dots are the
   specification's window of 300 clocks after 20, lines a window of 16384
   clocks after 1024. doc/linearity.rst holds the tables and the SNDR against
   tone amplitude.

.. figure:: dac_core_layout.png

   The drawn DAC core (layout/dac_core.py, ``make layout``): seven
   L = 120 um units in one row, D M1a M2a M2c M2b M1b D, the cascodes under
   them in the same order, M5 beside the right dummy, and substrate ties around
   and between the columns.
