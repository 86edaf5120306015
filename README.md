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
shorted to vdd, q is held at 0 and dsm_ctrl's clock is gated. The datasheet is
doc/datasheet.rst.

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
     bias: 1 uA from iref, 1:2 PMOS mirror (L = 135 um) with a gate-helper loop, vcm, nbias
     dump_buffer: two-stage amplifier that holds dump at iin's level, so DAC1 steps between equal voltages
     int_reset: transmission gates short C1 and C2 while rst_n is low, clock running or not
     input_clamp: PMOS diode from iin to x1, holds iin inside the supply in an overload;
                  PMOS from iin to vdd that shorts the photodiode in power-down
     pd: bias currents off, comparator held in precharge, latch cleared (q = 0)

     q, clk, rst_n, pd --> dsm_ctrl (rtl/dsm_ctrl.sv) --> bs, valid
```

## Results

Every figure below comes from one CI run: `.ci/run` on a clean clone of commit
6f5ff37 with an empty HOME, on 2026-12-26, which ran `signoff run` on both
configurations. Both ended SIGNOFF PASS. The DAC core is drawn, and every testbench that
holds it simulates its extraction (Magic, capacitance only).
Every other block is simulated from its schematic. The SNDR comes from the
real-number model, whose parameters come from block simulations at the same
corner. Each row takes its worst case over the corners tt, slow (ss, -20 C,
1.08 V, passives wcs) and fast (ff, 85 C, 1.32 V, passives bcs) unless it says
otherwise. The rows, their order and their figures are those of the datasheet
(doc/datasheet.rst), which also lists the model's parameters at each corner,
the timing requirements and the area.

| Row | Limit | Result | Worst at | Source | Testbench |
|---|---|---|---|---|---|
| density_typical: bit-density error at 0.2, 1.0 and 1.8 uA, tt | <= 2 %FS | 0.33 %FS | tt, 0.2 uA | schematic | density |
| density: the same at every corner | <= 2 %FS | 0.67 %FS | fast, 1.8 uA | schematic | density |
| density_mismatch: 3 mismatch draws per corner and input | <= 2 %FS | 0.67 %FS | fast, 1.0 and 1.8 uA | schematic | density |
| dac_flatness: DAC current over vcm +-150 mV, 1.08 V | <= 0.3 % | 0.136 % | fast | extracted DAC core | dac |
| noise: input-referred, 10 Hz to 1 kHz (.noise estimate, 1000 points a decade) | <= 60 pA | 41.0 pA | fast | schematic | noise |
| noise_stretch | <= 45 pA | 41.0 pA | fast | schematic | noise |
| pm_int1: first integrator phase margin | >= 60 deg | 67.9 deg | fast | schematic | stability |
| pm_int2: second integrator phase margin | >= 60 deg | 94.6 deg | fast | schematic | stability |
| power: total at 1 uA, tt | <= 100 uW | 45.7 uW | tt | schematic | density |
| sndr: 0.9 uA peak at 101.5625 Hz on 1 uA, 65536 clocks, lowest of eight noise seeds | >= 76 dB | 82.2 dB (power mean 83.0 dB) | fast | model | model |
| sndr_stretch | >= 82 dB | 82.2 dB | fast | model | model |
| sndr_harmonic (own row): worst harmonic of the tone over the eight seeds, below the tone | >= 87 dB | 89.8 dB | fast | model | model |
| model_agreement: model against transistors at 0.2, 1.0, 1.8 uA | <= 1.5 %FS | 0 %FS | every corner and input | model and schematic | agreement |
| logic_bench: failures of the self-checking testbench | 0 | 0 | no corner | RTL (Icarus) | logic |
| logic_reset: unknown outputs after reset | 0 | 0 | no corner | RTL (Icarus) | logic |
| logic_pd_clock (own row): gated clock edges in dsm_ctrl while pd is high | 0 | 0 | no corner | RTL (Icarus) | logic |
| flow_violations: routing, DRC and antenna | 0 | 0 | slow and fast | routed dsm_ctrl | flow |
| flow_setup_slack, 5 % derate | >= 0 ns | 8.68 ns | slow | routed dsm_ctrl | flow |
| flow_hold_slack, 5 % derate | >= 0 ns | 0.140 ns | fast | routed dsm_ctrl | flow |
| powerup_settle (own row): bias settled after vdd reaches 1.08 V | <= 80 us | 54.9 us | slow | schematic | powerup |
| pm_bias (own row): bias gate-helper loop phase margin | >= 60 deg | 70.9 deg | fast | schematic | bias_loop |
| pm_dump (own row): dump buffer loop phase margin, DAC1 on dump and on iin | >= 60 deg | 67.7 deg | fast | schematic | dump_loop |
| polarity_above, polarity_below (own rows): q at x2 = vcm +- 5 mV | >= 0.9 vdd, <= 0.1 vdd | 1.00 vdd, 1.4e-5 vdd | fast | schematic | polarity |
| dac_node_step (own row): DAC common-node step between states | <= 20 mV | 4.9 mV | fast | schematic | dac |
| vcm_range (own row) | 0.62 to 0.75 V | 0.651 to 0.718 V | fast, slow | schematic | dac |
| dac_run_charge (own row): DAC1 charge of each run of ones | <= 1 fC | 0.38 fC | fast | schematic | dac_charge |
| dac_input_charge (own row): edge charge change, 3 mV against 150 mV comparator input | <= 1 fC | 0.84 fC | slow | schematic | dac_charge |
| dac_run_charge_held (own row): the same with iin held by OTA1 in place | <= 0.3 fC | 0.099 fC | fast | schematic | dac_charge_held |
| dac_run_charge_mismatch (own row): the same with 3 mismatch draws, 20 mV small input | <= 0.5 fC | 0.27 fC | slow, draw 3 | schematic | dac_charge_held |
| DAC core DRC and LVS (signoff/dac_core.toml) | 0 errors, match | 0 errors, match | | drawn layout | drc, lvs |
| dac_core_flatness (own row): DAC1 and DAC2 over a 0.44 to 0.87 V drain, 1.08 V | <= 0.3 % | 0.22 % | fast | extracted DAC core | dac_core |
| latchup_tie_distance, wide_metal_spacing (own rows) | 0, 0 | 0, 0 | | drawn layout | rules |
| reset_settle (own row): x1 - iin and x2 - vg2 10 us after rst_n falls, clock stopped | <= 5 mV | 2.25 mV | slow | schematic | reset |
| iin_leakage (own row): current of the reset switches and both input clamps into iin in operation | <= 1000 pA | 409 pA | fast | schematic | leakage |
| overload_iin (own row): highest iin above vdd, 3 uA for 100 clocks | <= 0.1 V | -0.15 V (iin 0.928 V) | slow | schematic | overload |
| overload_density (own row): 300 clocks from 50 after the overload, 1 uA | <= 2 %FS | 0 %FS | every corner | schematic | overload |
| pd_current (own row): analog supply current with pd high, clock running, 2 uA of photocurrent | <= 1 uA | 0.67 uA | fast | schematic | powerdown |
| pd_current_typical (own row): the same at tt | <= 0.1 uA | 0.030 uA | tt | schematic | powerdown |
| pd_iin (own row): highest of iin and x1 above vdd with pd high | <= 0.1 V | 0.014 V | slow | schematic | powerdown |
| pd_q (own row): q with pd high | <= 0.1 vdd | 1.4e-5 vdd | fast | schematic | powerdown |
| wake_settle (own row): bias settled after pd falls | <= 80 us | 67.9 us | slow | schematic | wake |
| wake_density (own row): 300 clocks from 20 after the reset that follows 50 us of power-down, 1 uA | <= 2 %FS | 0.33 %FS | fast | schematic | wake |

Every row is met at every corner, the stretch rows too. The SNDR is set by the
circuit noise and the photodiode's shot noise. dump is held at iin's level by
a buffer that takes iin as its reference, so the two edges of DAC1 cancel to
0.1 fC or less for each run of ones with iin held by OTA1 in place, at every
corner and crossing, with equal DAC1 switches. Earlier releases balanced the
edges with unequal switches, which held only at the three corners (0.74 fC at
ss, 85 C, 1.08 V; see doc/failures.rst).

Five planted faults are caught in the same run: the Vk generator's current
source drawn with L = 300 um (dac_flatness fails at every corner), DAC2's
q = 0 switch drawn onto dump (sndr fails at 52.1 to 53.2 dB, because the block
simulations hand the model a DAC2 of zero), the out1 strap of the drawn DAC
core left without its via to M4b (LVS fails), valid raised one clock
early in dsm_ctrl (logic_bench fails), and the bias cell's pgate pull-down
left without the switch that opens it in power-down (pd_current fails at 2.8
to 3.3 uA).

The DAC core measures 93.8 x 146.2 um (13,711 um2). Its mirror units are
L = 120 um, where the plan had 90 um, so that the noise stretch is met (see
below), and it is larger than the 8,000 um2 of the plan. The whole modulator
is estimated at 0.133 mm2 of device area (see the datasheet).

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
draws 0.030 uA at tt and 0.67 uA at fast, most of it the nbias units' leakage
with their gates at vss at 85 C, with the 2 uA photocurrent hanging on the
circuit's side of the supply ammeter. The wake testbench runs the modulator,
holds pd high for 50 us, and releases rst_n 80 us after pd falls; the bias
settles in 67.9 us at worst (slow) and the density of the 300 counted clocks
is within 0.33 %FS. To keep the run under 3 minutes it stops the clock while
pd is high; the powerdown testbench keeps it running.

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
lowest is 82.6, 82.5 and 82.2 dB at tt, slow and fast, and the power mean
(the SNDR of the mean noise and distortion power over the seeds) 83.3, 83.3
and 83.0 dB. Seed 1 alone, which earlier testbenches used, gave 84.0 to
84.2 dB. The model's output spectrum at fast, the worst corner for SNDR, for
its lowest seed (seed 4), from the model testbench of the CI run above
(model, 82.2 dB):

![Model output spectrum at fast](doc/model_spectrum.png)

### Noise contributions

The noise testbench lists every device's share of the input-referred noise,
from one .noise run at 1000 points a decade. At the fast corner, the worst,
the same CI run gives:

| Block | Devices | Noise, 10 Hz to 1 kHz |
|---|---|---|
| bias: PMOS reference mirror and the rest | XP0 26.2 pA, XP1 and XP2 13.1 pA each, XNb 3.2 pA | 32.5 pA |
| dac_core (extracted) | the four M1 and M2 units, 12.0 to 12.3 pA each | 24.4 pA |
| ota (first integrator) | its PMOS loads, 2.5 to 2.6 pA each | 5.3 pA |
| switches, reset, dump buffer, clamp, second OTA, comparator | | 0.44 pA together |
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
dac_charge_held and dump_loop testbenches among them, was also run at seven
crossings of the specification's ranges (`make crossings` at commit 487b36f,
outside CI; doc/crossings.rst has the table; schematic, with the DAC core
extracted). Every run gave its figures and every row that gates is met at all
seven. The tightest are powerup_settle, 71.9 us at ff, 85 C, 1.32 V with rsil
and cap_cmim at wcs, dac_input_charge, 0.85 fC at ss, -20 C, 1.08 V with the
passives at bcs, and overload_density, 1.33 %FS at tt with the passives at
wcs. The lowest SNDR of the eight seeds is 82.2 to 82.6 dB and the power mean
82.9 to 83.3 dB, the worst harmonic 88.9 dB or more below the tone (ff, 85 C,
1.32 V, passives at wcs), and a run of ones with iin held by OTA1 adds
0.11 fC at most. At ff, -20 C, 1.32 V the small-signal testbenches found no
DC operating point until a fixed 2 uA photocurrent took the bulk of DAC1's
current off the servo (see doc/failures.rst); noise there is 39.3 pA and the
phase margins 71.0 and 98.1 degrees. That run was made before power-down was
added. make crossings has not been run since, so the table does not yet hold
the power-down devices at the crossings, nor the powerdown and wake
testbenches, which are now in its list.

### Run time

`make typical` takes 3 min 4 s on this machine with nothing else running
(commit 6f5ff37), over the 3 minutes that a whole-circuit run may take: the
power-down switches added 14 transistors to the circuit and made each
whole-circuit run 15 to 17 % slower (2 min 28 s at commit 487b36f). The CI
run above took 31 min 21 s on the 8 cores of this machine and used 205
minutes of processor time, with two other simulations sharing the cores for
its first 8 minutes; the CI run of commit 5499a71 (the same circuits and
testbenches, with this documentation), on an otherwise idle machine, took
31 min 37 s and 210 minutes of processor time. Both are over the 30 minutes
that CI may take. The spec check took 27.5 min of the first and the planted
faults 3.3 min. The density
testbench's 36 runs (three inputs and the mismatch draws at three corners,
about 3 minutes each) make up more than half of the spec check's simulation
time. In that run the model testbench took 2.8 to 3.8 minutes a corner (its
block simulations, most of it the two chains of the dac_charge_held
testbench), the agreement testbench about 7 minutes (the same block
simulations beside three whole-circuit transients), the wake testbench under
3 minutes and the powerdown testbench 6 seconds; the flow of dsm_ctrl takes
about a minute.
The chains held by OTA1 have a testbench of their own (dac_charge_held) so
that the model's block simulations and the mismatch draws run only the two
chains they read, which took the CI run from 30 min 33 s (commit fe54ab5, four
chains in one testbench) to 24 min 5 s (commit 4154000) before power-down was
added.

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
