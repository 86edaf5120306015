# verapulse

verapulse is the optical channel of a wearable pulse-oximetry chip: a
current-input, second-order, single-bit continuous-time delta-sigma modulator
on IHP SG13G2. The photodiode current (0 to 2 uA) flows straight into the
virtual ground of the first integrator, and a 2 uA feedback DAC is steered
against it every clock, so the density of ones in the bitstream q is
Iin / 2 uA. It runs from 1.08 to 1.32 V over -20 to 85 C, clocked at 512 kHz,
and uses only sg13_lv MOS, cap_cmim and rsil.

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
     dac_core: wide-swing cascode mirror with precise gain, Vk from one generator
     bias: 1 uA from iref, 1:2 PMOS mirror (L = 135 um), vcm, dump follower, nbias
     int_reset: shorts C1 and C2 while rst_n is low
```

## Results

Every figure below comes from one whole run, the `signoff run signoff/verapulse.toml`
that `.ci/run` made on a clean clone of commit e3ed083 on 2026-12-25 (verdict
SIGNOFF OPEN), on the schematic: no block is drawn yet, so
nothing here is from an extracted layout, and nothing is from a model. The Run
column names the testbench of that run; each row takes its worst case over the
corners tt, slow (ss, -20 C, 1.08 V) and fast (ff, 85 C, 1.32 V) unless it says
otherwise.

| Row | Limit | Result | Worst at | Run | Status |
|---|---|---|---|---|---|
| density_typical: bit-density error at 0.2, 1.0, 1.8 uA, tt | <= 2 %FS | 0.33 %FS | tt, 0.2 uA | density | met (schematic) |
| density: the same at every corner | <= 2 %FS | 0.33 %FS | tt, 0.2 uA | density | met (schematic) |
| density_mismatch: 3 mismatch draws per corner and input | <= 2 %FS | 0.67 %FS in the 22 of 27 runs that finish | fast, 0.2 uA | density | open: ngspice stops 5 runs (see below) |
| dac_flatness: DAC current over VG +-150 mV at 1.08 V | <= 0.3 % | 0.091 % | fast | dac | met on the schematic; the row asks for the extracted DAC core, not drawn yet |
| noise: input-referred, 10 Hz to 1 kHz | <= 60 pA | 45.7 pA | fast | noise | met (schematic) |
| noise_stretch | <= 45 pA | 45.7 pA | fast | noise | missed (stretch, gates nothing) |
| pm_int1: first integrator phase margin | >= 60 deg | 68.6 deg | fast | stability | met (schematic) |
| pm_int2: second integrator phase margin | >= 60 deg | 94.5 deg | fast | stability | met (schematic) |
| power: total at 1 uA, tt | <= 100 uW | 41.8 uW | tt | density | met (schematic) |
| sndr, sndr_stretch, model_agreement | >= 76 dB, >= 82 dB, <= 1.5 %FS | none | | | open: the model is not built |
| logic_bench, logic_reset, flow_violations, flow_setup_slack, flow_hold_slack | 0, 0, 0, >= 0 ns, >= 0 ns | none | | | open: dsm_ctrl is not written |
| powerup_settle (own row): bias settled after vdd reaches 1.08 V | <= 80 us | 74.2 us | fast | powerup | met (schematic) |
| polarity_above (own row): q at x2 = vcm + 5 mV | >= 0.9 vdd | 1.00 vdd | fast | polarity | met (schematic) |
| polarity_below (own row): q at x2 = vcm - 5 mV | <= 0.1 vdd | 9.4e-6 vdd | fast | polarity | met (schematic) |
| dac_node_step (own row): DAC common-node step between states | <= 20 mV | 16.3 mV | fast | dac | met (schematic) |
| vcm_range (own row) | 0.62 to 0.75 V | 0.651 to 0.718 V | fast, slow | dac | met (schematic) |
| dac_run_charge (own row): DAC1 charge added by each run of ones | <= 1 fC | 0.59 fC | tt | dac_charge | met (schematic) |
| dac_input_charge (own row): change of DAC1's edge charge between 3 mV and 150 mV comparator inputs | <= 1 fC | 0.85 fC | slow | dac_charge | met (schematic) |

In the dac_charge testbench of the same run, a run of ones adds +0.59 fC (tt), +0.06 fC
(slow) and -0.52 fC (fast): the switch turns on 1.7 to 2.9 ns after the clock
edge and off about as late, so the two edges nearly cancel. The real-number
model, which must carry these charges into the SNDR, is not built yet.

The planted fault (a Vk generator sized so that the DAC's M2 leaves saturation)
is caught by dac_flatness in the same run.

Open: in 5 of the 27 mismatch runs of the density testbench (tt 1.0 uA draws 1
and 3, tt 1.8 uA draw 2, slow 0.2 uA draw 1, slow 1.0 uA draw 3) ngspice stops
with "timestep too small" at a clock edge, after one Newton solve has left NaN
in the circuit state; the cause is not found, and what was tried is in
`doc/failures.rst`. Those runs give no figure, so density_mismatch is not
measured and stands in `signoff/pending`.

A whole-circuit run (`make typical`) takes 4 min 55 s on one core of this
machine, over the plan's aim of 3 minutes. `.ci/run` on a clean clone with an empty
HOME, which runs the whole `signoff run`, took 18 min 28 s on the 8 cores of this
machine (commit e3ed083).

## Running it

Two commands on a fresh machine of this kind (ngspice 45, the ihp-sg13g2 PDK
under `$PDK_ROOT` and `signoff` are part of the machine):

```
make typical     # whole modulator at the typical corner, 1 uA in; prints density and error_pct
.ci/run          # installs what the tests use, then runs pytest and signoff on every configuration
```

`make typical` runs `signoff sim signoff/verapulse.toml density --corner tt --at iin=1e-6 --samples 0`
and takes 4 min 55 s on one core; it leaves out the mismatch draws. `.ci/run` calls `make test`.

The project needs `signoff`, the sign-off tool of this machine. `make test`
runs it whole on each configuration in `signoff/`. Its last line is the verdict,
and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failure
stands in `signoff/pending`, which CI prints at the end and which lists every
row and part of the specification that is not met or not built yet.

## Layout of the repository

| Path | Contents |
|---|---|
| `cells/` | one hand-written SPICE subcircuit per block, and the top level `dsm.spice` |
| `benches/` | ngspice testbenches run by signoff |
| `measure/` | Python measurements that the testbenches hand their waveforms to |
| `tests/` | pytest tests of the measurements, and planted faults in `tests/faults/` |
| `signoff/` | the locked limits, the project's configuration and the open items |
| `doc/` | the design review table and the design failures met |

## Testbenches

| Testbench | What it does | Rows |
|---|---|---|
| density | whole circuit from a supply ramp, reset released 80 us after vdd reaches 1.08 V, 20 settling and 300 counted clocks at 0.2, 1.0 and 1.8 uA; the photodiode is its current, 10 pF and 100 Mohm, plus its junction, which carries the photocurrent while the supply is still down | density_typical, density, density_mismatch, power |
| dac | DC sweep of iin over vcm +-150 mV at 1.08 V, DAC held toward iin | dac_flatness |
| noise | .noise on the first integrator with the DAC held toward iin, input-referred, 10 Hz to 1 kHz | noise, noise_stretch |
| stability | loop gain of each OTA in place, by voltage injection at its inverting input | pm_int1, pm_int2 |
| powerup | bias settling after the supply ramp with rst_n held low | powerup_settle |
| polarity | comparator and latch with x2 at vcm +- 5 mV | polarity_above, polarity_below |
| dac_charge | clock, comparator, latch, switch buffers and DAC with iin and vg2 held at vcm; the charge into iin in each clock for every pair of previous and present bits, with comparator inputs of 3 mV and 150 mV | dac_run_charge, dac_input_charge |

The noise and stability testbenches have no DC path through C1 and C2, so each
integrator gets a noiseless servo that holds its output at vcm, with corners far
below 10 Hz. They print no figure unless x1 and x2 sit within 0.1 V of vcm and
DAC1 carries 2 uA within 0.1 uA. The noise figure is an estimate from .noise
with the clock frozen, as ngspice has no periodic noise analysis and its devices
are silent in a transient.
