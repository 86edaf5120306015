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

RESULTS_TABLE

## Running it

Two commands on a fresh machine of this kind (ngspice 45, the ihp-sg13g2 PDK
under `$PDK_ROOT` and `signoff` are part of the machine):

```
make typical     # whole modulator at the typical corner, 1 uA in; prints density and error_pct
.ci/run          # installs what the tests use, then runs pytest and signoff on every configuration
```

`make typical` runs `signoff sim signoff/verapulse.toml density --corner tt --at iin=1e-6`
and takes RUNTIME on one core. `.ci/run` calls `make test`.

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
| density | whole circuit from a supply ramp, reset released 80 us after vdd reaches 1.08 V, 20 settling and 300 counted clocks at 0.2, 1.0 and 1.8 uA | density_typical, density, density_mismatch, power |
| dac | DC sweep of iin over vcm +-150 mV at 1.08 V, DAC held toward iin | dac_flatness |
| noise | .noise on the first integrator with the DAC held toward iin, input-referred, 10 Hz to 1 kHz | noise, noise_stretch |
| stability | loop gain of each OTA in place, by voltage injection at its inverting input | pm_int1, pm_int2 |
| powerup | bias settling after the supply ramp with rst_n held low | powerup_settle |
| polarity | comparator and latch with x2 at vcm +- 5 mV | polarity_above, polarity_below |

The noise and stability testbenches have no DC path through C1 and C2, so each
integrator gets a noiseless servo that holds its output at vcm, with corners far
below 10 Hz. They print no figure unless x1 and x2 sit within 0.1 V of vcm and
DAC1 carries 2 uA within 0.1 uA. The noise figure is an estimate from .noise
with the clock frozen, as ngspice has no periodic noise analysis and its devices
are silent in a transient.
