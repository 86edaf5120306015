# verapulse

verapulse is the optical channel of a wearable pulse-oximetry chip: a
current-input, second-order, single-bit continuous-time delta-sigma modulator
on IHP SG13G2. The photodiode current (0 to 2 uA) flows straight into the
virtual ground of the first integrator, and a 2 uA feedback DAC is steered
against it every clock, so the density of ones in the bitstream q is
Iin / 2 uA. It runs from 1.08 to 1.32 V over -20 to 85 C, clocked at 512 kHz,
and uses only sg13_lv MOS, cap_cmim and rsil. The digital block dsm_ctrl
retimes q into bs on the falling clock edge and raises valid once the 20
settling clocks after reset have passed. Between measurements the pin pd
powers the modulator down: every analog current stops, the photodiode is
shorted to vdd, q is held at 0 and dsm_ctrl's clock is gated. Beside the
modulator on iin, a 5-bit ambient-light cancellation (ALC) DAC sinks
alc[4:0] x 0.25 uA (0 to 7.75 uA), so that the 2 uA range digitises the
photocurrent less the ambient. The datasheet is doc/datasheet.rst.

```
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
     dac_core: wide-swing cascode mirror with precise gain, Vk from one generator, drawn (L = 120 um units)
     bias: 1 uA from iref, 1:2 PMOS mirror (L = 135 um) with a gate-helper loop, vcm, nbias,
           the ALC's 1.75 uA reference
     dump_buffer: two-stage amplifier that holds dump at iin's level, so DAC1 steps between equal voltages
     int_reset: transmission gates short C1 and C2 while rst_n is low, clock running or not
     input_clamp: PMOS diode from iin to x1, holds iin inside the supply in an overload;
                  PMOS from iin to vdd that shorts the photodiode in power-down
     pd: bias currents off, comparator held in precharge, latch cleared (q = 0)

     alc_dac (beside the modulator on iin): 31 units of 0.25 uA, switched in binary
              groups by alc[4:0], mirrored from a 1.75 uA reference in the bias cell,
              cascodes on the DAC's Vk; off in power-down with the bias

     q, clk, rst_n, pd --> dsm_ctrl (rtl/dsm_ctrl.sv) --> bs, valid
```

## Results

Every figure below comes from one CI run: `.ci/run` on a clean clone of commit
317d995 with an empty HOME, on 2026-12-26, which ran `signoff run` on both
configurations. Both ended SIGNOFF PASS. The DAC core is drawn, and every testbench that
holds it simulates its extraction (Magic, capacitance only).
Every other block is simulated from its schematic. The SNDR comes from the
real-number model, whose parameters come from block simulations at the same
corner. Each row takes its worst case over the corners tt, slow (ss, -20 C,
1.08 V, passives wcs) and fast (ff, 85 C, 1.32 V, passives bcs) unless it says
otherwise. The specification's rows hold with pd low and the ALC at code 0;
how each testbench carries the ALC is said under "Ambient-light
cancellation" below. The rows, their order and their figures are those of the datasheet
(doc/datasheet.rst), which also lists the model's parameters at each corner,
the timing requirements and the area.

| Row | Limit | Result | Worst at | Source | Testbench |
|---|---|---|---|---|---|
| density_typical: bit-density error at 0.2, 1.0 and 1.8 uA, tt | <= 2 %FS | 0.33 %FS | tt, 0.2 uA | schematic | density |
| density: the same at every corner | <= 2 %FS | 0.33 %FS | tt, 0.2 uA | schematic | density |
| density_mismatch: 3 mismatch draws per corner and input | <= 2 %FS | 0.33 %FS | tt, 0.2 uA, draw 1 | schematic | density |
| dac_flatness: DAC current over vcm +-150 mV, 1.08 V | <= 0.3 % | 0.136 % | fast | extracted DAC core | dac |
| noise: input-referred, 10 Hz to 1 kHz (.noise estimate, 1000 points a decade), ALC at code 0 | <= 60 pA | 41.0 pA | fast | schematic | noise |
| noise_stretch | <= 45 pA | 41.0 pA | fast | schematic | noise |
| pm_int1: first integrator phase margin | >= 60 deg | 67.8 deg | fast | schematic | stability |
| pm_int2: second integrator phase margin | >= 60 deg | 94.6 deg | fast | schematic | stability |
| power: total at 1 uA, tt, with the ALC's reference | <= 100 uW | 49.1 uW | tt | schematic | density |
| sndr: 0.9 uA peak at 101.5625 Hz on 1 uA, 65536 clocks, lowest of eight noise seeds | >= 76 dB | 82.3 dB (power mean 82.9 dB) | fast | model | model |
| sndr_stretch | >= 82 dB | 82.3 dB | fast | model | model |
| sndr_harmonic (own row): worst harmonic of the tone over the eight seeds, below the tone | >= 87 dB | 89.7 dB | fast | model | model |
| model_agreement: model against transistors at 0.2, 1.0, 1.8 uA | <= 1.5 %FS | 0 %FS | every corner and input | model and schematic | agreement |
| logic_bench: failures of the self-checking testbench | 0 | 0 | no corner | RTL (Icarus) | logic |
| logic_reset: unknown outputs after reset | 0 | 0 | no corner | RTL (Icarus) | logic |
| logic_pd_clock (own row): gated clock edges in dsm_ctrl while pd is high | 0 | 0 | no corner | RTL (Icarus) | logic |
| flow_violations: routing, DRC and antenna | 0 | 0 | slow and fast | routed dsm_ctrl | flow |
| flow_setup_slack, 5 % derate | >= 0 ns | 8.68 ns | slow | routed dsm_ctrl | flow |
| flow_hold_slack, 5 % derate | >= 0 ns | 0.140 ns | fast | routed dsm_ctrl | flow |
| alc_gain (own row): density at 6.5 uA less density at 5.5 uA, ALC at code 20, against 0.5 | <= 2 %FS | 0.5 %FS | fast | schematic | alc_density |
| alc_full_scale (own row): ALC current at code 31, iin at vcm | 7.75 uA +- 5 % | 7.59 to 7.75 uA | fast | schematic | alc |
| alc_full_scale_mismatch (own row): the same, 3 mismatch draws a corner | 7.75 uA +- 5 % | 7.60 to 7.77 uA | fast, draw 1 | schematic | alc |
| alc_monotonic (own row): smallest step between neighbouring codes | >= 0.125 uA | 0.240 uA | fast | schematic | alc |
| alc_monotonic_mismatch (own row): the same, 3 mismatch draws a corner | >= 0.125 uA | 0.238 uA | fast, draw 1 | schematic | alc |
| alc_noise_excess (own row): sqrt(noise(31)^2 - noise(0)^2), as the noise row | <= 170 pA | 164.5 pA | fast | schematic | alc_noise |
| alc_supply (own row): the bias copy that feeds the ALC's reference, tt | <= 2 uA | 1.76 uA | tt | schematic | alc |
| powerup_settle (own row): bias settled after vdd reaches 1.08 V | <= 80 us | 55.2 us | slow | schematic | powerup |
| pm_bias (own row): bias gate-helper loop phase margin | >= 60 deg | 67.5 deg | fast | schematic | bias_loop |
| pm_dump (own row): dump buffer loop phase margin, DAC1 on dump and on iin | >= 60 deg | 67.7 deg | fast | schematic | dump_loop |
| polarity_above, polarity_below (own rows): q at x2 = vcm +- 5 mV | >= 0.9 vdd, <= 0.1 vdd | 1.00 vdd, 1.4e-5 vdd | fast | schematic | polarity |
| dac_node_step (own row): DAC common-node step between states | <= 20 mV | 4.9 mV | fast | schematic | dac |
| vcm_range (own row) | 0.62 to 0.75 V | 0.651 to 0.718 V | fast, slow | schematic | dac |
| dac_run_charge (own row): DAC1 charge of each run of ones | <= 1 fC | 0.38 fC | fast | schematic | dac_charge |
| dac_input_charge (own row): edge charge change, 3 mV against 150 mV comparator input | <= 1 fC | 0.84 fC | slow | schematic | dac_charge |
| dac_run_charge_held (own row): the same with iin held by OTA1 in place | <= 0.3 fC | 0.099 fC | fast | schematic | dac_charge_held |
| dac_run_charge_mismatch (own row): the same with 3 mismatch draws, 20 mV small input | <= 0.5 fC | 0.31 fC | slow, draw 2 | schematic | dac_charge_held |
| DAC core DRC and LVS (signoff/dac_core.toml) | 0 errors, match | 0 errors, match | | drawn layout | drc, lvs |
| dac_core_flatness (own row): DAC1 and DAC2 over a 0.44 to 0.87 V drain, 1.08 V | <= 0.3 % | 0.22 % | fast | extracted DAC core | dac_core |
| latchup_tie_distance, wide_metal_spacing (own rows) | 0, 0 | 0, 0 | | drawn layout | rules |
| reset_settle (own row): x1 - iin and x2 - vg2 10 us after rst_n falls, clock stopped | <= 5 mV | 2.25 mV | slow | schematic | reset |
| iin_leakage (own row): current of the reset switches, both input clamps and the ALC at code 0 into iin in operation | <= 1000 pA | 274 pA | fast | schematic | leakage |
| overload_iin (own row): highest iin above vdd, 3 uA for 100 clocks | <= 0.1 V | -0.15 V (iin 0.928 V) | slow | schematic | overload |
| overload_density (own row): 300 clocks from 50 after the overload, 1 uA | <= 2 %FS | 0.33 %FS | tt | schematic | overload |
| pd_current (own row): analog supply current with pd high, clock running, 2 uA of photocurrent, ALC at code 0 and 31 | <= 1 uA | 0.74 uA | fast, code 31 | schematic | powerdown |
| pd_current_typical (own row): the same at tt | <= 0.1 uA | 0.035 uA | tt, code 0 | schematic | powerdown |
| pd_iin (own row): highest of iin and x1 above vdd with pd high | <= 0.1 V | 0.014 V | slow | schematic | powerdown |
| pd_q (own row): q with pd high | <= 0.1 vdd | 1.4e-5 vdd | fast | schematic | powerdown |
| wake_settle (own row): bias settled after pd falls | <= 80 us | 50.8 us | tt | schematic | wake |
| wake_density (own row): 300 clocks from 20 after the reset that follows 50 us of power-down, 1 uA | <= 2 %FS | 0.33 %FS | fast | schematic | wake |

Every row is met at every corner, the stretch rows too. The SNDR is set by the
circuit noise and the photodiode's shot noise. dump is held at iin's level by
a buffer that takes iin as its reference, so the two edges of DAC1 cancel to
0.1 fC or less for each run of ones with iin held by OTA1 in place, at every
corner, with equal DAC1 switches. Earlier releases balanced the
edges with unequal switches, which held only at the three corners (0.74 fC at
ss, 85 C, 1.08 V; see doc/failures.rst).

Six planted faults are caught in the same run: the Vk generator's current
source drawn with L = 300 um (dac_flatness fails at every corner, 0.71 to
2.90 %), DAC2's q = 0 switch drawn onto dump (sndr fails at 52.7 to 53.0 dB,
because the block simulations hand the model a DAC2 of zero), the out1 strap
of the drawn DAC core left without its via to M4b (LVS fails), valid raised
one clock early in dsm_ctrl (logic_bench fails), the bias cell's pgate
pull-down left without the switch that opens it in power-down (pd_current
fails at 2.8 to 3.3 uA), and bit 3 of the ALC left with seven units in place
of eight (alc_monotonic fails, 0.001 to 0.003 uA at every corner).

The DAC core measures 93.8 x 146.2 um (13,711 um2). Its mirror units are
L = 120 um, where the plan had 90 um, so that the noise stretch is met (see
below), and it is larger than the 8,000 um2 of the plan. The whole channel
is estimated at 0.152 mm2 of device area, 0.019 mm2 of it the ALC (see the
datasheet).

![DAC core layout](doc/dac_core_layout.png)

The layout above is drawn by `layout/dac_core.py` (`make layout`), which also
writes this picture. The seven L = 120 um units stand in one row, ordered
D M1a M2a M2c M2b M1b D, so that M1, DAC1 and DAC2 share one centroid, with the
cascodes under them in the same order, M5 beside the right dummy, and substrate
ties around and between the columns.

### Power-down

With pd high every analog current stops. In the bias cell PMOS switches pull
pgate and pwide to vdd and NMOS switches pull nbias, ik, hbias and the start-up
node to vss; the start-up pull-up takes its gate from pd, and an NMOS driven by
pdb opens the pgate pull-down, which otherwise conducts about 3 uA from the
pull-up while iref floats low. No switch sits on iref_dac, because pgate turns
the DAC off and an off switch there would leak into DAC1 in operation. The
StrongARM's clock buffer is a NAND with pdb, so the comparator stays in
precharge, and the latch's reset gate takes pdb as a third input, so q is 0.
A PMOS 8/4 um from iin to vdd shorts the photodiode, whose current then
circulates instead of lifting iin until the diode conducts; in operation it
leaks 0.3 nA into iin at fast. dsm_ctrl gates its own clock with the kit's
clock-gating cell (sg13g2_lgcp_1) and clears bs, valid and its counter.

The chip's reference is off with pd, and rst_n must be low whenever pd is high
and for at least 80 us after pd falls, as at power-up. The powerdown testbench
draws 0.035 uA at tt and 0.74 uA at fast, most of it the nbias units' leakage
with their gates at vss at 85 C, with the 2 uA photocurrent hanging on the
circuit's side of the supply ammeter and the ALC at code 0 and at code 31. The
wake testbench runs the modulator, holds pd high for 50 us, and releases rst_n
80 us after pd falls; the bias settles in 50.8 us at worst (tt) and the
density of the 300 counted clocks is within 0.33 %FS. To shorten the run it
stops the clock while pd is high; the powerdown testbench keeps it running.

### Ambient-light cancellation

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
sign. In the alc_noise testbench of the CI run above (schematic with the
extracted DAC core), at code 31 and fast, XP0
gives 125.5 pA, the copy XPa 75.1 pA, the seven reference units 67.5 pA and
the array 38.5 pA; the total is 169.5 pA against 41.0 pA at code 0, an excess
of 164.5 pA (row alc_noise_excess, at most 170 pA). The specification's noise
and density rows are judged at code 0. The ALC draws from vdd only its
reference, 1.76 uA at tt (row alc_supply, same run, schematic).

![Input-referred noise against the ALC's code](doc/alc_noise.png)

Noise against the code, from the alc_noise testbench at tt, slow and fast,
one run a code (`signoff sim signoff/verapulse.toml alc_noise --corner CORNER
--at alc_code=4,8,12,16,20,24,28,31` on a clean clone of commit 3b0ff41,
outside CI; schematic with the extracted DAC core, the circuit of the CI run
above). At slow the runs at codes 12 to 28 found no balanced operating point
of the held integrators (OTA1's output settled near vss), so the slow line
holds codes 0, 4, 8 and 31 only; the CI's alc_noise_excess row is taken at
code 31, where every corner balances. See doc/failures.rst.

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

### Model

The model testbench runs the block simulations of each corner (about 40 s),
writes the model's parameters, and runs the model under Verilator for the
specification's tone (under a second). `make linearity` (outside CI) sweeps
the model's density over 0 to 2 uA in 101 steps and its SNDR over tone
amplitude at tt, slow and fast, with the model testbench's eight noise seeds;
doc/linearity.rst has the record, run at commit 7a3db58, before power-down
was added (model, with parameters from schematic block
simulations and the extracted DAC core). The worst density error there is
0.67 %FS over the 300-clock window and 0.56 %FS over 16384 clocks (fast),
almost all of it the offset of the photodiode shunt and the gain of DAC1's
1.9954 uA. Neither integrator reaches its output limit for inputs of 0.02 to
1.96 uA at tt, 0.02 to 1.94 uA at slow and 0.04 to 1.94 uA at fast. At the
inputs outside that range one of them clips for part of the run, and the
error of the 300-clock window there stays within 0.33 %FS at tt and slow and
0.67 %FS at fast.

The model testbench runs the tone with eight fixed noise seeds (1 to 8) at
every corner, and the sndr row takes the lowest. In the CI run above the
lowest is 82.7, 82.5 and 82.3 dB at tt, slow and fast, and the power mean
(the SNDR of the mean noise and distortion power over the seeds) 83.2, 83.2
and 82.9 dB. Seed 1 alone, which earlier testbenches used, gives 83.7 to
84.3 dB. The model's output spectrum at fast, the worst corner for SNDR, for
its lowest seed (seed 4), from the model testbench of the CI run above
(model, 82.3 dB):

![Model output spectrum at fast](doc/model_spectrum.png)

### Noise contributions

The noise testbench lists every device's share of the input-referred noise,
from one .noise run at 1000 points a decade, with the ALC at code 0. At the
fast corner, the worst, the same CI run gives:

| Block | Devices | Noise, 10 Hz to 1 kHz |
|---|---|---|
| bias: PMOS reference mirror and the rest | XP0 26.2 pA, XP1 and XP2 13.1 pA each, XNb 3.2 pA | 32.5 pA |
| dac_core (extracted) | the four M1 and M2 units, 12.0 to 12.3 pA each | 24.4 pA |
| ota (first integrator) | its PMOS loads, 2.5 to 2.6 pA each | 5.3 pA |
| switches, reset, dump buffer, clamp, second OTA, comparator, the ALC at code 0 | | 0.65 pA together |
| other sources (resistors, photodiode shunt) | | 0.6 pA |
| total | | 41.0 pA |

The PMOS reference mirror dominates. XP0, its diode side, counts twice,
because its noise reaches both DAC halves. Earlier runs let ngspice
integrate a spectrum of 20 points a decade, which over-reads on the
integrator's steep transfer: the same deck gave 43.5 pA at fast there, and
gives 40.96 pA at 5000 points a decade (see doc/failures.rst). The DAC core
mirror units were lengthened from 90 to 120 um, which took the total from
45.7 to 43.5 pA on the coarse grid.
Lengthening the PMOS mirror instead, to 19.5/165 um, gave only 44.7 pA and
cost both bias loop margin and power-up time.

### Crossings

Each block's shortest testbench, the model, reset, leakage, overload,
dac_charge_held, powerdown, wake, alc and alc_noise testbenches among them,
was also run at seven crossings of the specification's ranges (`make
crossings` on a clean clone of commit 916a1ff, outside CI, with the
alc_noise runs made again at commit 3b0ff41 after its deck changed to two
codes a run; the circuits are the same. doc/crossings.rst has the table;
schematic, with the DAC core extracted). Every row that gates is met at every
crossing where its run gave a figure. The tightest are powerup_settle,
71.2 us at ff, 85 C, 1.32 V with rsil and cap_cmim at wcs (wake_settle
62.2 us there), dac_input_charge, 0.86 fC at ss, -20 C, 1.08 V with the
passives at bcs, overload_density, 1.33 %FS at tt with the passives at wcs
and at fast with the passives at wcs, and alc_noise_excess, 166.9 pA at ss,
85 C, 1.08 V. The lowest SNDR of the eight seeds is 82.2 to 82.7 dB and the
power mean 82.9 to 83.3 dB, the worst harmonic 89.5 dB or more below the
tone, a run of ones with iin held by OTA1 adds 0.13 fC at most, and the ALC's
full scale is 7.57 to 7.76 uA. Two results are not passes:

- At ff, -20 C, 1.32 V alc_noise found no operating point at code 31 (the
  transient fallback stopped with 'timestep too small'), so alc_noise_excess
  has no figure there. This is the crossing where the small-signal
  testbenches needed the fixed 2 uA photocurrent before (see
  doc/failures.rst); noise there, at code 0, is 39.3 pA.
- pd_current_typical, a row bound at tt alone, reads 0.109, 0.674 and
  0.738 uA at ss, 85 C, 1.08 V, ff, 85 C, 1.08 V and fast with the passives at
  wcs; pd_current, which holds every corner, is met there (at most 1 uA).

### Run time

Neither run-time aim is met; both stand in signoff/pending, with the
missing alc_noise figure at the crossing ff, -20 C, 1.32 V. `make typical` took 4 min 49 s on this machine
with nothing else running (a clean clone of commit 3b0ff41), against the
3 minutes that a whole-circuit run may take and 3 min 4 s at commit 6f5ff37
on the machine of the earlier sessions. Two things add to it. The ALC's
reference in the bias cell (the copy XPa and seven units with their
cascodes) and the third helper sink add 16 transistors, and the same density
deck took 349 s against 296 s without them, run one after the other on the
idle machine (ngspice's own count: the same 259,000 to 263,000 iterations,
with 320 s against 270 s of device evaluation). And this machine ran the
deck without them in 238 s two and a half hours earlier, so its own speed
moved by a quarter within the session. The CI run above took 57 min 9 s on
the 8 cores and 347 minutes of processor time, with one other simulation
sharing the cores for its first 9 minutes, against the 30 minutes that CI
may take (31 min 37 s and 210 minutes at commit 5499a71, before the ALC, on
the earlier machine). The spec check took 47.1 min and the planted faults
9.1 min. In its run folders the density testbench's 36 runs (three inputs and
the mismatch draws at three corners) took 175 minutes, about 4.9 minutes
each, half of the whole; then the agreement testbench (three whole-circuit
transients a corner beside the model's block simulations, 31.5 minutes),
dac_charge_held (26.5), alc_density (24.6), overload (22.7) and the model
testbench (15.5). alc_density's rows now come first among the design's own,
because placed last it started 39 minutes into the spec check and ran alone at
its end. The chains held by OTA1 have a testbench of their own
(dac_charge_held) so that the model's block simulations and the mismatch
draws run only the two chains they read, which took the CI run from
30 min 33 s (commit fe54ab5, four chains in one testbench) to 24 min 5 s
(commit 4154000) before power-down was added.

In the density testbench at halved tolerances (reltol=5e-5, trtol=3.5), run
outside CI on the working tree that became commit 633822e, the counts of ones
agree with the normal tolerances within one at eight of the nine corner and
input points, and differ by two at slow, 1.0 uA (149 against 151), where the
error reads 0.33 %FS either way.

## Running it

Two commands on a fresh machine of this kind (ngspice 45, KLayout, Verilator,
Icarus Verilog, Yosys, OpenROAD with the OpenROAD flow scripts under
`$FLOW_HOME`, the ihp-sg13g2 PDK under `$PDK_ROOT` and `signoff` are part of
the machine):

```
make typical     # draws the DAC core, then the whole modulator at the typical corner, 1 uA in; prints density and error_pct
.ci/run          # installs what the tests use, then runs pytest and signoff on every configuration
```

`make typical` runs `make layout` and then
`signoff sim signoff/verapulse.toml density --corner tt --at iin=1e-6 --samples 0`,
which leaves out the mismatch draws. `.ci/run` calls `make test`.

The project needs `signoff`, the sign-off tool of this machine. `make test`
runs it whole on each configuration in `signoff/`. Its last line is the verdict,
and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failure
stands in `signoff/pending`, which CI prints at the end and which lists every
row and part of the specification that is not met or not built yet.

Other targets: `make layout` draws the DAC core into `build/gds/dac_core.gds`,
`make crossings` runs the crossing table, and `make linearity` the model's
linearity record (both outside CI). The model alone runs with
`python3 -m model.simulate --params FILE --noise FILE --iin-dc 1e-6`, where
the parameter file is one that the model testbench wrote
(`build/signoff/verapulse/spec/model/tt/model.params`).

## Layout of the repository

| Path | Contents |
|---|---|
| `cells/` | one hand-written SPICE subcircuit per block, and the top level `dsm.spice` |
| `layout/` | the DAC core layout script and the project's own check of two kit rules |
| `benches/` | ngspice testbenches run by signoff |
| `measure/` | Python measurements that the testbenches hand their results to |
| `model/` | the real-number model, its Verilator harness, the block-parameter simulations, the model testbenches and the linearity record |
| `rtl/` | dsm_ctrl and its two Icarus testbenches |
| `flow/` | the stock OpenROAD flow's configuration, constraints and run script for dsm_ctrl |
| `crossings/` | the configuration of the crossing runs and the script that writes their table |
| `tests/` | pytest tests, their inputs in `tests/cases/`, and planted faults in `tests/faults/` |
| `signoff/` | the locked limits, the project's configurations and the open items |
| `doc/` | the datasheet and its plot script, the design review table, the design failures met, the crossing table, the linearity record and the plots |

## Testbenches

| Testbench | What it does | Rows |
|---|---|---|
| density | whole circuit from a supply ramp, reset released 80 us after vdd reaches 1.08 V, 20 settling and 300 counted clocks at 0.2, 1.0 and 1.8 uA; the photodiode is its current, 10 pF and 100 Mohm, plus its junction, which carries the photocurrent while the supply is still down | density_typical, density, density_mismatch, power |
| dac | DC sweep of iin over vcm +-150 mV at 1.08 V, DAC held toward iin | dac_flatness, dac_node_step, vcm_range |
| noise | .noise on the first integrator with the DAC held toward iin, input-referred, 10 Hz to 1 kHz, with every device's share | noise, noise_stretch |
| stability | loop gain of each OTA in place, by voltage injection at its inverting input | pm_int1, pm_int2 |
| bias_loop | loop gain of the bias cell's gate-helper loop, opened at the follower's gate by a voltage injection (a command that reworks the bias netlist signoff hands it) | pm_bias |
| powerup | bias settling after the supply ramp with rst_n held low | powerup_settle |
| polarity | comparator and latch with x2 at vcm +- 5 mV | polarity_above, polarity_below |
| reset | whole circuit with the bias settled and the clock stopped: 2 uA into iin with DAC1 held on dump, the integrators let drift 0.35 to 0.7 V off, then rst_n falls | reset_settle |
| leakage | DC: the reset switches off and the input clamp, x1 swept over vcm +-0.2 V and x2 over vcm +-0.3 V, iin held at vcm; the current they put into iin | iin_leakage |
| overload | whole circuit as in density at 1 uA, 3 uA for 100 clocks after the 20 settling clocks, then 1 uA again; iin's peak, and the density of the 300 clocks from 50 clocks after the input returns | overload_iin, overload_density |
| powerdown | whole circuit with pd high from the start, clock running, reference off, 2 uA of photocurrent with the photodiode on the circuit's side of the supply ammeter, the latch started holding a one; supply current over ten clocks, iin and x1, q | pd_current, pd_current_typical, pd_iin, pd_q |
| wake | whole circuit from its operating point at 1 uA: five clocks running, pd high for 50 us with the clock and reference off, rst_n released 80 us after pd falls, 20 settling and 300 counted clocks; bias settling after pd falls, with the powerup testbench's bands, and the density | wake_settle, wake_density |
| dac_charge | clock, comparator, latch, switch buffers, DAC and dump buffer, in two chains with iin held at a copy of vcm; the charge into iin in each clock for every pair of previous and present bits, with comparator inputs of 3 mV and 150 mV | dac_run_charge, dac_input_charge |
| dac_charge_held | the same two chains with iin held by OTA1 in place with C1 and R12 (20 mV and 150 mV in the mismatch draws) | dac_run_charge_held, dac_run_charge_mismatch |
| dump_loop | loop gain of the dump buffer with its load, opened at its sense input, DAC1 on dump and on iin | pm_dump |
| dac_core (signoff/dac_core.toml) | the DAC core alone from ideal 2 uA and 1 uA references, both outputs swept over 0.44 to 0.87 V at 1.08 V | dac_core_flatness |
| model | block simulations at the corner (DAC and centring currents in both states, both integrators' transfer in place, R12, both OTAs' output ranges, the comparator's threshold and noise, DAC1's edge charges, the input-referred noise spectrum), then the model under Verilator for the 0.9 uA tone, 1024 + 65536 clocks | sndr, sndr_stretch |
| agreement | the same block simulations, the whole circuit at 0.2, 1.0 and 1.8 uA as in density, and the model (without noise) over the same window | model_agreement |
| logic | dsm_ctrl around the model (nominal parameters) in a self-checking Icarus testbench, and a reset test with q at 0, 1, x and z, both with pd pulses in either clock phase; the kit's cell models are compiled in | logic_bench, logic_reset, logic_pd_clock |
| flow | dsm_ctrl through the stock OpenROAD flow, then each standard-cell corner timed alone with a 5 % derate | flow_violations, flow_setup_slack, flow_hold_slack |
| rules (signoff/dac_core.toml) | `layout/rules.py` on the drawn GDS: LU.b and the wide-metal spacing rules of the kit | latchup_tie_distance, wide_metal_spacing |

Every clocked testbench takes its clock from eight 0.25 ns ramps in series
(`benches/clock.inc`), so that no time step spans more than 0.25 ns of an
edge, and the whole-circuit testbenches set rshunt=1e12. Both are needed
against stops at clock edges (see doc/failures.rst).

The noise and stability testbenches have no DC path through C1 and C2, so each
integrator gets a noiseless servo that holds its output at vcm, with corners far
below 10 Hz. They print no figure unless x1 and x2 sit within 0.1 V of vcm and
DAC1 carries 2 uA within 0.1 uA. The noise figure is an estimate from .noise
with the clock frozen, as ngspice has no periodic noise analysis and its devices
are silent in a transient.
