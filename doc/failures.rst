Design failures
===============

Each entry is a failure met while the modulator was designed, with its cause
and the fix that went in. The figures come from testbenches run on the
schematic (each block's testbench while the block was designed, and the density
testbench of the whole circuit), except where an entry names the extracted DAC
core.

OTA gain short of 60 dB
-----------------------

A plain two-stage OTA with a mirror load reached only 54.7 to 60.3 dB into R12.
The LV NMOS of this kit shows a gds/Id of 0.4 to 0.6 /V in weak inversion even
at L = 8 um. The first stage now has a current-mirror load whose NMOS side is
cascoded from inp, which always sits at vcm and so needs no bias branch. The
gain is 63.9 to 70.6 dB over the corners.

Nulling resistor shared by two loads
------------------------------------

The same OTA serves both integrators. A larger nulling resistor helped the first
integrator but lifted the high-frequency loop gain of the second, whose load is
light, and its gain margin fell to 6 to 8 dB. Shortening the output PMOS to
0.5 um (less load on the first stage) allowed a 25 kohm resistor that suits both.

nbias copies run above 1 uA
---------------------------

A 4/4 NMOS copied from nbias sinks 1.13 to 1.34 uA at a drain voltage of 0.4 to
1.07 V, not the 1 uA of the diode. Ten units in the OTA drew 12.1 uA. The OTA now
uses 0.9:1 PMOS copies and six sink units, and stays under 12 uA.

OTA systematic offset
---------------------

The NMOS mirror diode of the first stage sat at another drain voltage than its
copy, which gave 9.6 mV of offset. Making both 1/4 brings the worst case to
5.7 mV.

Gate leakage of the long PMOS mirror
------------------------------------

Each L = 135 um PMOS of the 1:2 reference mirror leaks 12 nA through its gate at
tt and 31 to 44 nA at ff, 85 C. As a plain diode mirror this current came out of
iref, and the DAC ran 3.6 % low at tt and about 9 % low at ff, 85 C. An NMOS
follower now drives the gate node from the diode's drain, so the leakage goes to
vss. The residual DAC error is +0.1 to 0.2 %.

Ringing of the gate-helper loop
-------------------------------

The helper loop has two slow nodes (about 30 pF of gate and the high-impedance
iref node) and oscillated with 1 to 3 pF on iref. It is damped by 16.8 pF on
iref. A MOS resistor in series with that capacitor looked better in small signal
but turned the supply ramp into a relaxation oscillation, as did a start-up
device with its gate at iref, so the capacitor is plain and the start-up device
lets go once nbias is up.

iref pulled below ground at power-up
------------------------------------

A reference that sinks its current before the supply is up drove iref to -3.7 V,
and the bias recovered slowly. An off NMOS clamp would leak 9 nA at ff, 85 C
(0.9 % of DAC current), so the clamp is a junction only, with drain and source
both on iref.

vcm from an NMOS replica stack
------------------------------

The NMOS threshold spreads too far over the crossings for a replica stack to hold
vcm in 0.62 to 0.75 V (a 1/40 diode gave 0.594 V at ff, -20 C and 0.750 V at ss,
85 C). vcm is now a PMOS diode with its body on its source, run near its zero-TC
point, which gives 0.630 to 0.745 V.

Offset of the dump follower
---------------------------

With the follower drains at vdd and the replica drain lower, DIBL put dump up to
31 mV above vcm at ff, 85 C, 1.32 V. A 1 uA bleed and the unit count bring it to
16.4 mV or less. The follower's replica now has a branch of its own, and its
width sets the offset for the charge of a run of ones (below).

Width dependence of the PMOS model
----------------------------------

A 54/6 PMOS carries 17 % more current than a 60/6 at the same bias in this
model, and a 20/2 source changed its current by 18 % over 0.16 V of drain
voltage. Current ratios in the bias are therefore made only from identical 60/6
units.

Servo of the small-signal testbenches
-------------------------------------

A linear servo let the operating-point solver settle on a false point with the
OTA input hundreds of volts off. The servo current is now bounded by tanh, and
the testbenches give a nodeset near vcm.

Loop gain of the second integrator crosses 0 dB twice
-----------------------------------------------------

The feedback factor through C2 and R12 rises below 25 kHz, so the loop gain of
the second integrator passes 0 dB near 14 Hz before its real crossover. The
stability testbench takes the last falling crossing.

StrongARM kickback flipped the decision
---------------------------------------

A plain StrongARM with a 4/1 input pair kicked x2 by 18 mV and the vcm tap by
9.5 mV. The two inputs see different source impedances, so the common-mode kick
became a differential error above 5 mV, and q stuck at 1 for x2 = vcm - 5 mV. A
static preamplifier on one nbias unit now stands in front of the latch, with
150 fF on each of its outputs. The kick at the pins is under 0.3 mV.

Comparator offset at the fast corner
------------------------------------

With plain diode loads the preamplifier gain was only 1.6, and the latch's own
mismatch gave a 3 sigma offset of about 25 mV at fast. Larger latch devices made
q glitch above mid-rail. A cross-coupled PMOS pair of half the diode width lifts
the gain to about 4 without hysteresis, and the 3 sigma offset is 9.4 mV at tt
and 10.9 mV at fast.

Latch decisions lost to the step control
----------------------------------------

With ngspice's default tolerances the transient stepped over the 1 ns decision,
and the latch resolved on numerical error. The comparator testbench uses
method=gear, reltol=1e-4 and trtol=1, with rshunt=1e12 against the aborted
steps of some mismatch draws.

Photodiode modelled without its junction
----------------------------------------

The whole-circuit testbenches first modelled the photodiode as a current, 10 pF
and 100 Mohm. The photocurrent flows before the supply is up, and with nothing
to carry it iin rose to 4.1 V during the supply ramp (tt, 1.8 uA, run on the
schematic). A real photodiode conducts forward instead, so the density and
power-up testbenches now include its junction, which holds iin within a diode
drop of the supply.

Whole-circuit transients stopped at clock edges
-----------------------------------------------

ngspice stopped 5 of the 36 density runs of the first cut with 'timestep too
small', always within a nanosecond of a clock edge and naming some unrelated
node. All five were mismatch draws. A study of two of them found the cause.
At one attempted time point across a clock edge (a 0.8 ns step in one draw, a
10 ns step that ran past the 2 ns edge in the other) Newton overshot through
the clock buffer, the StrongARM, the SR latch and the switch drivers, to tens
of volts and then megavolts. The kit's PSP model has no voltage limiting, so it
was finally evaluated at such biases and returned NaN, and no later step could
converge. Tighter tolerances, gear, rshunt and KLU only moved the stops.

The bench clock is now built from eight 0.25 ns ramps in series
(benches/clock.inc), so every 0.25 ns of each edge is a breakpoint and no step
spans more of an edge than that. With it the truncation-error tolerance could
go back to its default (trtol=1 had been added against the stops), and a run
at tt, 1 uA takes 112 s in place of 174 s on a shared machine (copies of the
density testbench at tt, 1 uA, run by hand on the schematic).

A second cause showed once the tolerances were halved to check the counts. At
the fast corner, with reltol of 7e-5 or tighter, runs still stopped at clock
edges (rising and falling, during reset and after it), now with finite device
states and the step cut to 1.25e-19 s, naming a node inside R12. Gear and a
clock of sixteen ramps stopped as well, and sixteen ramps stopped even at the
normal reltol=1e-4. The same deck ran through with plain resistors in place
of the rsil devices, and with rshunt=1e12 (at the operating point ngspice also
warns of a singular matrix at an R12 node). The density and power-up benches
now set rshunt=1e12, which takes 0.7 pA from iin. With it every run of a
sweep of reltol from 3e-5 to 2e-4 at tt, slow and fast (1.8 uA, the first
150 us) ran through, and so did sixteen ramps at reltol=1e-4. These runs
were copies of the density testbench run by hand, on the schematic with the
120 um DAC core units.

Phase margin of the bias helper loop
------------------------------------

Once the gate-helper loop of the bias cell was opened at the follower's gate
(bias_loop testbench), it showed only 40 to 48 degrees of phase margin with
the plain 16.8 pF on iref. Its second pole lies at the PMOS gate node, which
carries about 50 pF of long-channel gates. Four follower sink units instead of
one brought only 50 to 58 degrees, because part of the excess phase does not
move with the follower current, and 33.6 pF gave 67 to 72 degrees but slower
power-up and twice the capacitor area. The capacitor now sits behind 156 kohm
of rsil (eight units of the R12 resistor), which puts a zero near 60 kHz, and
the follower sinks two units. The margin is 71 to 84 degrees, and the power-up
settling fell from 74 to about 54 us. The first figures come from the bias_loop
testbench on the schematic of the first cut's bias and copies of it run by
hand, the last two from the CI run of commit b91bae2 (extracted DAC core).

Noise stretch missed by the DAC core and reference mirror
---------------------------------------------------------

The first cut gave 45.7 pA against the 45 pA stretch at the fast corner. Its
contributions were the PMOS reference mirror 34.1 pA (XP0 alone 27.9 pA,
because its noise reaches the DAC twice) and the DAC core 29.4 pA. Lengthening
the PMOS mirror to 19.5/165 um brought only 44.7 pA and cost both bias loop
margin and power-up time. The DAC core mirror units are now 12/120 um in place
of 12/90 um, which gives 43.5 pA at the fast corner on the extracted core and
moves dac_flatness from 0.09 to 0.13 %. The 45.7 pA and the first
dac_flatness are from the CI run of commit e3ed083 (schematic), the
contributions and the 44.7 pA from the noise testbench run by hand on the
schematic, and the 43.5 pA and 0.13 % from the CI run of commit b91bae2.

Layout of the DAC core
----------------------

The first script placed no devices, because the kit's PCell library names the
LV NMOS ``nmos``, not ``sg13_lv_nmos``. DRC then flagged pSD.b where the tie
stripes stood 0.3 um from the bottom ring (the gap is now 0.45 um), Pin.e where
the vss pin box was wider than the 0.26 um ring metal (pin boxes are 0.2 um),
and pSD.j when the column gap was cut to 1.2 um (pSD must stay 0.3 um from an
NMOS gate, so the gap is 1.3 um).

Planted DAC fault hidden by the extraction
------------------------------------------

The planted fault of the first cut drew the Vk generator M5 ten times too wide
in cells/dac_core.spice. Once the benches simulated the DAC core from its
layout, a change to the schematic alone no longer reached dac_flatness. The
fault now sits in the bias cell, which is still simulated from its schematic:
the Vk generator current source XPk drawn with L = 300 um in place of 30 um.
dac_flatness then reads 0.60 to 3.0 %, against 0.3 % (dac testbench at the
three corners with the patched bias, extracted DAC core, and the fault check
of the CI run of commit b91bae2).

Power-up settling at ff, 85 C with the passives at wcs
------------------------------------------------------

At this crossing the bias took 87.9 us to settle after vdd reaches 1.08 V,
over the 80 us for which rst_n is held low (powerup testbench, slowest node
iref_dac). The time grows with both passives, 46 us at tt with rsil and
cap_cmim at bcs against 68 us at wcs (63 us with rsil alone at wcs, 58 us
with cap_cmim alone). What was tried first at this crossing and at tt with
wcs passives, none of it enough:

- a wider pgate pull-down (XPsl 2/1, 4/1 and 8/0.5 um): 83 to 84 us, or no
  settling within 200 us
- 12.7 and 10.8 pF on iref: 77 to 78 us here but 67 and 72 us at tt, wcs
- a start-up released by iref in place of nbias: a relaxation oscillation
- three and four follower sink units: no settling within 200 us
- the DAC core mirror at L = 90 um: 85.4 us

Cause: with pgate, iref, the capacitor node and the start-up node saved, the
run showed a relaxation cycle of about 10 us for the first 40 us. Behind the
156 kohm of the compensation zero, iref itself carried almost no capacitance.
While pgate was slewed down by the two follower sink units (about 2 uA into
some 45 pF of mirror gates), iref sat low; once the mirror current passed the
reference, iref shot up to about 1 V in under a microsecond, the follower
pulled pgate up hard, and iref fell back to 0.1 V, while the 16.8 pF gained
little charge in each cycle.

Fix: 1 pF of cap_cmim straight on iref, the pole capacitor of the usual
resistor and two-capacitor network. The swings die out within 36 us, and the
bias settles in 71.8 us at this crossing, with pm_bias unchanged (71.1 deg at
the fast corner, 82.5 deg here). 0.5, 1.5, 2 and 4 pF gave 74.2, 71.7, 72.1
and 75.2 us. These figures are from copies of the crossing runs of the
powerup and bias_loop testbenches with the changed bias cell (extracted DAC
core), and the 71.8 us again from the ``make crossings`` run of
doc/crossings.rst; the 87.9 us is from the run that the previous version of
that table names.

Operating point of the small-signal testbenches at -20 C
--------------------------------------------------------

At ss, -20 C, 1.08 V with the passives at bcs, the noise and stability
testbenches found no DC operating point, and the transient fallback settled
with both servos at their limits (x1 at +402 mV, DAC at -5 uA), so they gave
no figure. rshunt=1e12 in the shared testbench part fixes it, and the figures
at the three corners of CI did not move. At ff, -20 C, 1.32 V the operating
point still failed, with NaN in the bias cell after every fallback. Nodesets
taken from the end of the power-up run, more gmin and source steps, a larger
gmin and rshunt=1e10 did not help.

What was found: the bias cell alone solves there, and so does the testbench
without the comparator, though on a false point; the same testbench failed at
ff, 27 C, 1.32 V and at ff, -20 C, 1.2 V as well, and solved at ff, -20 C,
1.26 V. Two things made the solver's first steps hard. The servos had a DC
gain of 1e6 (1 mS into 1 Gohm) ahead of their tanh bound, so a first guess a
millivolt off drove the bound into saturation, where the solver sees no
slope; and the ideal 1 uA reference sink drove iref far below ground, where
the log named iref as the node in trouble. Fixes, in the shared testbench
part: 1 Mohm in the servos (a DC gain of 1000, which leaves 2.1 mV on x1 and
the same integrator above 1 uHz), and a reference sink bounded at 0 V
(1 uA times tanh(v(iref)/50 mV), 1 uA within 1e-12 at 0.75 V). The servo
change alone let the testbench solve at ff, -20 C, 1.32 V at first, but the
1 pF on iref and the dump follower's replica (below) broke it there again.
On a grid of tt, ss and ff at -20, 27 and 85 C and 1.08, 1.2 and 1.32 V
(passives typical), the testbench solved at 26 of the 27 points with the
servo change and an ideal sink (all but ff, -20 C, 1.32 V), at 20 with the
bounded sink and the old servo, and at all 27 with both changes, where the
noise figure agrees with that of the servo change alone within 1.1e-7 of
its value at each of the 26 points.
These were copies of the crossing run of the noise testbench at ff, -20 C,
1.32 V, changed and run by hand at each point (extracted DAC core).

vcm steps with q
----------------

At ss, -20 C, 1.08 V with the passives at bcs the power-up testbench reported
118.9 us, although iref, iref_dac and nbias had settled by about 42 us. The
slowest node was vcm. During reset q keeps toggling, and each change moved
dump by about 10 mV and vcm by 1.5 to 1.8 mV (at tt, slow and fast too),
because the dump follower and the vcm generator shared the gate node fgate.
The mean of those steps wandered by more than the 2 mV band of the
measurement. The same step reaches iin through OTA1 in operation, where the
photodiode's 10 pF turned it into about 16 fC at each change of q, returned
at the next change. The 118.9 us is from the ``make crossings`` run that the
previous version of doc/crossings.rst names, and the steps from copies of the
power-up runs with q and dump saved, run by hand (extracted DAC core).

Fix: the dump follower has a gate node of its own, dgate, from a second copy
of the 0.5 uA branch and the vcm diode pair (XPgd, XNfd, XPzd). Over the last
50 us of the power-up run at this crossing vcm now moves 0.30 mV peak to
peak, against 3.5 mV before, with no change above 0.07 mV between saved
points (0.12 mV at ff, 85 C, 1.32 V, passives wcs; about 1 fC into the
photodiode's 10 pF), and the bias settles in 42.7 us. The branch adds
0.5 uA. The 3.5 mV is from a copy of the crossing run of the powerup
testbench with the old bias cell, the rest from the ``make crossings`` run of
doc/crossings.rst (extracted DAC core).

Charge of a run of ones after the dump follower got its own gate
-----------------------------------------------------------------

With the dump follower's gate on a node of its own (above), dac_run_charge
read 1.07 fC at the fast corner and 1.05 fC at ff, 85 C, 1.32 V with the
passives at wcs, over its 1 fC (0.79 fC before). The charge follows the
voltage of dump while DAC1 is dumped: at the rising edge of q, DAC1's output
node steps from dump to iin, and its capacitance trades that step with iin,
while at the falling edge the step is taken from the follower. dump sat
3.3 mV above vcm there at fast and 5.1 mV below at tt (dac testbench, printed
by hand for each state), so no one offset nulls the charge at every corner.
Three follower units in place of four gave 0.10 fC at fast but 0.94 fC at tt;
five gave 1.92 fC at fast. The replica XNfd sets the offset without moving
the follower's swing: 60, 68 and 74 um gave +0.30, +0.75 and +1.06 fC at tt
and -1.07, -0.40 and +0.07 fC at fast. At 66 um the worst is 0.67 fC (tt with
the passives at wcs) and -0.56 fC at fast. The first cut of vcm, which shared
the gate, cancelled part of this charge through the vcm step, which cost 16 fC
at the photodiode in operation. These figures are from copies of the
dac_charge and dac testbenches with the changed bias cell, at tt, slow, fast
and the crossings (extracted DAC core).

The deeper cure, giving the replica the drain voltage that the followers see
so that dump tracks vcm at every corner, is not made; the replica width only
balances the charge between tt and fast.

OTA gain in place read 27 to 52 dB
----------------------------------

The model testbench first took each OTA's gain in place as x1 over the AC
voltage at iin. That read 42.9 dB at tt and 27.4 dB at fast at 10 Hz, rising
to 57 dB at 400 Hz, well below the 63.9 to 70.6 dB that the OTA was designed
for. vcm carries a small AC voltage in that testbench, because the DAC's
common node moves with iin and the bias cell that makes vcm also biases the
DAC. The gain is now taken against v(iin) - v(vcm), and reads 68.9 dB (tt),
70.3 dB (slow) and 64.1 dB (fast). The integrator fit was never affected,
because it takes the whole transfer from the photocurrent to x1, vcm's
movement included (integrators deck of the model testbench, run by hand at
each corner, extracted DAC core).

Comparator ramp that never moved
--------------------------------

The first threshold deck ramped x2 with a B source of the form
``v(vcm) - span + 2 span min(max(time - t0, 0) / t1, 1)``. In ngspice 45 that
source stayed at its starting value for the whole transient, so the decisions
never changed and the threshold measure failed, as it must. A PWL ramp of 0 to
1 V scaled inside the B source moves as it should.

Model time cut to whole nanoseconds
-----------------------------------

Under Verilator 5.046, ``$realtime * 1e-9`` is truncated to whole time units
before the product, so every integration interval of the model was cut to
whole nanoseconds, and the Verilator and Icarus bitstreams parted from clock
135 on. The time now passes through a real variable first, and a test holds
the two simulators to the same bits. Icarus 13 had traps of its own: it reads
the escape ``"\r"`` in a string as a plain r (the parameter reader then split
names at every r), and it has no unpacked array parameters and no case on
strings. The reader matches whitespace by byte code and uses string variables.

A slip in R12 does not fail SNDR
--------------------------------

The planted circuit fault for the model was first to be R12 drawn with half
its segments. The model, run by hand with the block parameters of the model
testbench at tt (first switch sizes) and only R12 (and its leak) changed, gave 81.1 dB with R12 halved and 81.2 dB with R12 doubled,
against 81.6 dB: the loop stays bounded from K = 1.0 to 4.0, and x2 then
swings to -0.55 V, still inside OTA2's range. Only a quarter of R12 (61 dB),
one C1 unit of six (27 dB) or a missing DAC2 (54 dB) failed the row. The
planted fault is now DAC2's q = 0 switch drawn onto dump in place of vg2,
which the block simulations carry into the model as a DAC2 of zero (53.4 dB
at slow, model testbench on a patched copy).

Flow setup of dsm_ctrl
----------------------

The stock flow's synthesis gave ABC a target of 0 ps, because the platform
reads the period from a line ``set clk_period`` of the SDC, and the SDC named
it otherwise; the variable now has that name. The first floorplan left a core
of 98.3 um, under the 100 um that the power ring needs, because the flow moved
the core's corner onto the row grid; the corners now lie on the site grid.
The flow's KLayout deck reported 14 errors, every one a global density rule
over the small die; the block's DRC is run without the density rules, which
the chip's fill meets.

Run charge cost 3 dB of SNDR
----------------------------

With the first switch sizes (2/0.5 um for all four switches), the model gave
81.7 dB at tt and 81.9 dB at fast, short of the 82 dB stretch, with the second
harmonic at -85 dBc. Zeroing the edge charges in the model gave 84.3 dB, and
edge charges that cancel (rise = -fall) cost nothing, so the loss was the
charge that each run of ones leaves on iin: +0.57 fC at tt and -0.56 fC at
fast (dac_charge testbench). With dump forced to an ideal copy of vcm in a
copy of that testbench, the run charge fell to 0.03 fC at tt and 0.19 fC at
fast, so most of it comes from dump's level following the state of q (3 to
10 mV below vcm while it takes DAC1's 2 uA, and 3 to 14 mV above while it
takes DAC2's 1 uA, at tt and fast), which makes out1 step at each edge.

The strength of the gate drivers' pull-down moved only the fast corner, by
0.25 fC at most, and their pull-up by less than 0.1 fC. Longer switches, or dummy
capacitance on out1, helped fast and hurt tt. An unequal pair (XS1 against XS2
in W or L) moved the charge by several fC, at slow in the opposite sense to tt
and fast. A small, balanced pair of about 0.25 um2 each (XS1 0.6/0.42 um,
XS2 0.98/0.26 um), DAC2's switches at 0.6/0.42 um and a slower rise of gqb
(XPb2 1/0.3 um) give +0.08 and +0.14 fC at tt, -0.11 and -0.05 fC at slow and
-0.10 and -0.07 fC at fast (3 mV and 150 mV comparator inputs), and the model
then gives 84.2 dB at tt and 84.0 dB at fast. Make before break still holds:
the higher of gq and gqb stays within 21 mV of vdd through every edge. These
figures are from copies of the dac_charge, dac, polarity and model testbenches
with the changed cell, at tt, slow and fast (extracted DAC core); 28 switch
variants were tried. The balance is a tuned one, so dac_charge must be rerun
at every corner after any change to the switches. In three mismatch draws at
tt the run charge spread by about 0.15 fC either way, as it did with the
first sizes. The deeper cure, dump held at iin's level, was made later (see
the run charge held by a tuned balance, below), and the switches are equal
again.

Fault patch that no longer applied
----------------------------------

The CI run of commit c0f4b17, which resized the DAC switches, met every row
but ended SIGNOFF FAIL: the patch of the planted DAC2 fault carried the old
XS3 line as context, so it no longer applied to dac_switch.spice, and signoff
counts a fault that cannot be planted as a failure. The patch was made again
from the resized cell (commit 10397c1), and the fault is caught as before
(53.9 dB at tt, model testbench on a patched copy). A change to a cell that a
fault patch touches must be followed by a dry run of that patch.

Tests that passed a factor of 2
-------------------------------

The first tests of the noise-sequence generator compared values in A^2/Hz
and A with ``pytest.approx(..., rel=...)``, which keeps an absolute tolerance
of 1e-12 beside the relative one, so a deliberate factor-2 error in the
variance still passed. They now compare ratios to 1 with an absolute
tolerance. A single 65536-clock record of white noise also scatters its SNDR
by about 0.6 dB rms, so the SNDR measurement's known-answer test pools 16
records (about 0.15 dB) to hold 0.5 dB.

SNDR from one noise seed
------------------------

The model testbench ran the tone with one noise sequence (seed 1) and gave
84.0 dB at the worst corner. Run with seeds 1 to 8 on the same parameters,
the tone gives 82.2 to 84.2 dB at tt, and seed 1 is the best of them
(signoff sim of the model testbench at tt, slow and fast at commit e2c6d8c;
model). One seed is one draw of the circuit and shot noise, and the first
draw happened to be a good one. The testbench now runs seeds 1 to 8 at every
corner, the row takes the lowest, and the datasheet gives the lowest and the
power mean. The worst harmonic is taken over the same eight runs.

Noise row integrated on a coarse grid
-------------------------------------

The noise testbench let ngspice integrate its 20-points-a-decade spectrum, and
read 43.46 pA at fast. ngspice integrates between grid points, and on the
steep transfer of the integrator that over-reads: at 1000 points a decade the
same deck reads 40.98 pA, and at 5000 points 40.96 pA (signoff sim of the
noise testbench at fast on the working tree of commit e2c6d8c; schematic,
extracted DAC core). The testbench now runs at 1000 points a decade, where a
five-fold finer grid moves the figure by 0.06 %, and the device shares come
from the same run.

Reset switch not a short with the clock stopped
-----------------------------------------------

The NMOS 1/1 reset switches had their gate at vdd and both ends near vcm, so
at ss, -20 C, 1.08 V they had 0.36 V of gate drive. With the clock stopped and
2 uA through the C1 switch, the reset testbench left x1 443.5 mV from iin
10 us after rst_n fell at slow (32.4 mV at tt, 17.6 mV at fast); reset had
only worked because the running clock kept the loop closed. Transmission gates
were swept at ss, -20 C, 1.08 V: 1/1 with 1/1 gave 33 kohm, 1/0.13 with
4/0.13 2.7 kohm, 2/0.13 with 10/0.13 1.10 kohm and 3/0.13 with 12/0.13
0.92 kohm. The C1 switch is now NMOS 2/0.13 with PMOS 10/0.13, and the C2
switch, which carries at most 0.5 uA, NMOS 1/0.13 with PMOS 4/0.13. reset_settle
is 2.25 mV at slow (signoff sim of the reset testbench at commit 8e8459a;
schematic). Off, both gates are 0.6 V or more beyond their source, so the
minimum length leaks only junction current, 54 pA into iin at ff, 85 C,
1.32 V (a DC run of int_reset alone with x1 at vcm +-0.15 V).

A first reset testbench let the integrators drift for 9.5 us, and x2 - vg2
started at only 0.30 V (tt with the passives at wcs) and 0.26 V (ff, 85 C,
1.32 V, passives at wcs), so it printed no figure there. The drift is now
11.5 us, which starts both 0.35 V or more off at every corner and crossing.

iin above the supply in an overload
-----------------------------------

With 3 uA in for 100 clocks, x1 rails and iin loses its virtual ground. With
nothing but the photodiode's junction to hold it, iin reached 1.676 V at tt
with vdd at 1.2 V, and the loop was stuck at ones for 55 clocks after the
input returned (overload testbench at tt on the cells without a clamp;
schematic, extracted DAC core). A diode-connected PMOS from iin to x1, its
well on vdd, now takes the excess through OTA1's output: iin peaks at 0.920
to 0.928 V over the three corners, the loop is stuck for 27 to 31 clocks,
and the 300 counted clocks from 50 clocks after the input returns are within
0.33 %FS (signoff sim of the overload testbench at tt, slow and fast on the
cells of commit dddd580). x1 still rails, and iin sits 0.2 to 0.3 V above
vcm while the overload lasts. A passive clamp can't hold the virtual ground
as well, because its current changes about tenfold per 100 mV below
threshold at 85 C: leaking under 1 nA at 0.2 V and passing 1 uA within
OTA1's swing can't both hold at every corner.

The clamp's size was set by its leakage at the crossing ff, 85 C, 1.08 V,
where the lower supply takes away part of the well's reverse bias. A 2/8 PMOS
leaked 550 pA at fast but 1.63 nA at that crossing (iin at 0.75 V, x1 0.2 V
below; a DC run of the clamp alone). NMOS diodes of 0.15/10 to 1/40 leaked 7
to 22 nA at fast, a stack of two NMOS 3.2 nA, and a PMOS with its well on its
own source 1.0 nA. A PMOS 1/8 leaked 952 pA at the crossing and 1/16 481 pA,
but needed about 1.03 V for 1 uA. The clamp is a 1/12 PMOS, which leaks
640 pA at the crossing and needs about 0.95 V for 1 uA at slow. Against the
2/8 device it lets iin rise to 0.927 V in place of 0.741 V at tt.

Run charge held by a tuned balance
----------------------------------

The unequal DAC1 switches cancelled the run charge at the three corners only:
0.74 fC at ss, 85 C, 1.08 V, where dump sat a few millivolts off iin. dump is
now held by a buffer that takes iin itself as its reference (cell
dump_buffer), and XS1 and XS2 are equal again. Four things came up on the
way, each from the dac_charge testbench on copies of the changed cells
(schematic, extracted DAC core).

With dump held exactly at iin and equal switches, the chains whose iin is
held by OTA1 in place read -0.30 to -0.34 fC at tt, slow and fast, while the
chains with iin at an ideal copy of vcm read 0.00 to 0.05 fC. While DAC1 sinks
from iin, iin sits 3.7 to 4.6 mV lower (slow to fast), OTA1's input error of
I_DAC Cc / (C1 gm1). At the rising edge out1 follows iin down and takes the
difference from iin, and at the falling edge it is made up from dump. The
buffer's input pair now has nine units on the sense side and eight on iin's,
which puts dump n Ut ln(9/8) below iin, 3.8 to 5.1 mV over the corners. Both
terms follow n Ut, so they track. A pair widened from 20 to 22 um in place of
a ninth unit gave 6.2 mV at tt, about twice the estimate, so whole units are
used.

At slow the held chains still read -0.26 to -0.32 fC. Both switches are in
weak-inversion saturation there, so dump's level barely matters (an ideal copy
of iin on dump moved the figure by 0.02 fC). The gate-helper sinks of the bias
cell sat on nbias, which OTA1 and the comparator kick at every change of q,
so pgate and DAC1's current moved by up to 0.27 nA for about 1 us after each
rising edge. The sinks now run from a bias unit of their own (hbias, 1 uA
more), which gave -0.16 fC.

The switch drivers had been made unequal for the old balance. With XPb2 equal
to XPq2 (2/0.13) the held chains read -0.035, -0.018 and -0.010 fC at tt, slow
and fast, and the higher of gq and gqb stays within 1.1 mV of vdd through
every edge, so make-before-break holds.

With 0.6/0.42 switches, three mismatch draws at slow read 0.53 to 0.70 fC on
the held chains. out1 sits a gate-source voltage below the switch gates, so the
pair's threshold mismatch steps out1 between the states: over 20 DC draws at
slow the step was 12.2 mV rms at 0.6/0.42, 6.1 mV at 1/1, 3.9 mV at 1.5/1.5
and 2.8 mV at 2/2. The switches are now 2/2, and the draws read 0.27 fC or
less at tt and slow. The larger switch drops more at 2 uA, and dac_flatness at
fast went from 0.111 % to 0.135 %.

In one draw at slow the comparator's offset was larger than the 3 mV small
input, and that chain never decided a one, so the mismatch row takes a 20 mV
small input. With four chains in one deck the operating point failed at slow
(gmin and source stepping, then NaN from the transistor model). A reference
sink bounded below 0 V and a 1 uS servo on the held chains, in place of
1 mS, let every run since solve; a .nodeset on q did not hold the latch, and a
.ic does.

No operating point at ff, -20 C, 1.32 V with the dump buffer
------------------------------------------------------------

Once the dump buffer joined the small-signal testbenches' circuit
(benches/held_integrators.inc), the noise, stability and model testbenches
found no DC operating point at the crossing ff, -20 C, 1.32 V: gmin and source
stepping failed and the transient operating point stopped with 'timestep too
small', naming iref_dac (make crossings at commit 7a3db58). The three corners
and the six other crossings solve, and the whole circuit runs at that crossing
(density, dac_charge, dump_loop, reset and overload meet their rows there).
Three attempts on the noise testbench at that crossing did not help: a
.nodeset of dump at 0.68 V; nodesets of pgate, iref_dac and ik at 0.62, 0.35
and 0.45 V beside it; and gminsteps and srcsteps of 100. Run alone in ngspice, the deck solved
at -10 C (1.32 V) and at 1.2 V (-20 C), and at the crossing itself with a
nodeset on every node taken from the -10 C point; no smaller set of nodesets
(the OTAs, the bias, the DAC or the dump buffer alone) nor a clean comparator
node did. It also solved with the servos' DC gain cut from 1000 to 100.

Cause: servo 1 carried the whole 2 uA that DAC1 sinks, so the solver started
with its drive far from the balanced point, through a loop whose DC gain
(servo, OTA1 and the 100 Mohm at iin) is near 1e9; at the coldest, fastest
crossing its first steps ran the nodes off into the model's NaN. Fix: a
noiseless 2 uA source (Ifs, the photocurrent at full scale) feeds iin, and
servo 1 carries only the remainder, starting at 0. The noise, stability and
model testbenches now solve at the three corners and all seven crossings with
the servo's gain of 1000 kept; at the three corners noise moved by under 0.01 %
and the phase margins by under 0.05 degree (against the CI run of fe54ab5).

Series switch of the pgate pull-down in power-down
--------------------------------------------------

In power-down the reference is off and iref floats near vss (0.7 V at slow
through the testbench's 1 Gohm), with pgate pulled to vdd, so the pull-down XPsl
is fully on against the pull-up. Without a switch in its path the powerdown
testbench read 3.33, 2.89 and 2.77 uA of supply current at tt, slow and fast
(row pd_current, at most 1 uA). The plan put a PMOS driven by pdb in series
with XPsl, but that device is on in power-down and cannot break the path. An
NMOS at XPsl's vss end, driven by pdb, opens it. Leaving it out is the planted
fault pd_pull_fight.

Latch power-down input and DAC1's run charge
--------------------------------------------

DAC1's edge charges depend on the loads of q and qb, which drive the switch
buffers. A third input (pdb) on the reset NAND alone took dac_run_charge at
fast from 0.22 to 0.52 fC, and moved dac_run_charge_held to 0.033, 0.115 and
0.050 fC at tt, slow and fast (0.092, 0.071 and 0.097 before). A 2 um PMOS
pull-up on qb instead gave 0.41 fC, and a 0.5 um NMOS pull-down on q gave
0.37 fC but lost its fight at slow, where q stayed at 0.57 vdd. A matching
third device in the set gate, its gate at vdd, gives q and qb equal drive and
loads again: dac_run_charge_held returned to its earlier figures and
dac_run_charge at fast is 0.38 fC (limit 1 fC).

Wake testbench run time
-----------------------

The first wake testbench repeated the density testbench's supply ramp and
kept the clock running through power-down. A run took 3 min 12 s on a
near-idle core, over the 3 minutes that a whole-circuit run may take.
Starting from the operating point brought it to 3 min 7 s. The clock now
stops from pd rising until two clocks before rst_n is released, after five
running clocks, which brings the run under 3 minutes; the settling time at
slow moves by 0.6 us. The powerdown testbench keeps the clock running with pd
high.

Power-down check that missed the falling-edge flip-flops
--------------------------------------------------------

In the first power-down logic testbenches, a copy of dsm_ctrl whose bs and
valid flip-flops ran from the ungated clock gave no failure, no unknown output
and no gated edge. The edge probe watches the gated clock only, and during pd
those flip-flops are held in reset. Both testbenches now end a power-down in
a high phase of clk with q = 1 and rst_n high, where an edge that got past the
gate would load bs, and that copy fails with 3 failures and 1 unknown output.

ALC units leaking into iin at code 0
------------------------------------

The first way to turn an ALC bit off was to pull its cascode gates to vss.
The unit below then pulls the cascode's source to vss as well, and a 5/4 um
cascode with its gate and source at vss leaks 28 nA from iin at ff, 85 C
(a long device in this kit has a threshold near 0.1 V): 31 units would have
sunk close to 0.9 uA at code 0. Turning off the unit's gate alone leaves
0.9 nA a unit through the 3/120 um device. An off bit now has both gates at
vss and a PMOS lifts its cascode source to vdd, so the cascode's iin side
sits 0.5 V above its gate. The ALC at code 0 sinks 135 pA from iin at fast,
the drain junctions of its 31 cascodes.

ALC units too long for their gate leakage
-----------------------------------------

Units of 3/240 um in place of 3/120 um would have cut the ALC's own noise
at code 31 by about a quarter (excess 154 pA against 164 pA at fast), but
the 27,000 um2 of gate on iref_alc leaked 12 % of the 1.75 uA reference at
ff, 85 C, and the full scale fell to 6.78 uA, outside 7.75 uA +- 5 %.
1.5/120 um units lost 4.3 % there and 2/160 um units 6.9 %. The units are
3/120 um, which lose 2.1 % at fast.

Ambient source that held iin above the supply
---------------------------------------------

With an ideal 7.75 uA source standing for the ambient light that the ALC
cancels, the operating point of the noise testbench at code 31 settled at
ss, -20 C, 1.08 V with iin at 1.19 V and OTA1's output at its rail, and at
tt the solver found none. The source now falls off as iin nears vdd, as a
photodiode's current does, and every corner settles on the balanced point.

Bias loop phase margin with the ALC's copy
------------------------------------------

The ALC's reference copy XPa (28.5/135 um) adds 56 % to the gate area on
pgate, and the gate-helper loop's phase margin at fast fell from 70.9 to
63.6 degrees (limit 60). A third helper sink unit on pgate moves its pole
back up: 67.5 degrees at fast, and the bias settles faster after power-down
(46.5 us against 67.9 us at slow).

Held-integrator operating point at slow, ALC codes 12 to 28
-----------------------------------------------------------

In the alc_noise testbench at slow (ss, -20 C, 1.08 V), the operating point
at ALC codes 12 to 28 settles with OTA1's output about 0.65 V below vcm and
x2 0.3 V above it, so the run gives no noise figure there; one run through
nine codes balanced code 28 after codes 0 to 8 and not codes 12 to 24, and
runs of code 0 and one code more balance none of 12 to 28. Codes 0 to 8 and
31 balance at slow, and every code at tt and fast. The false point belongs to
the testbench's DC servos around the held integrators rather than to the
circuit: alc_density runs the whole modulator at code 20 at slow and counts
0.25 and 0.75 as it should. At the crossing ff, -20 C, 1.32 V (outside CI)
the operating point at code 31 is not found either: the transient fallback
stops with 'timestep too small'. Not fixed: the noise-against-code plot
leaves those slow points out and says so, alc_noise_excess is taken at code
31, where tt, slow and fast balance, and the crossing table lists the
missing figure.
