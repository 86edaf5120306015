Design failures
===============

Each entry is a failure met while the first cut of the modulator was designed,
with its cause and the fix that went in. The figures come from testbenches run
on the schematic: each block's testbench while the block was designed, and, for
the last two entries, the density testbench of the whole circuit.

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
16.4 mV or less.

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

ngspice stopped some density runs with 'timestep too small', always within a
nanosecond of a clock edge, naming node iin or the photodiode junction. The
runs are deterministic: the same deck stops at the same instant every time.
With method=gear and reltol=1e-4, 4 of 24 mismatch draws at tt, 1 uA stopped
within 150 us, and over the full 715 us about a third of all runs did.

What was seen: ngspice's show command, at the last accepted point before a
stop, gives NaN for every device except those tied only to vdd and vss; the
same deck stopped 0.6 ns earlier, or a deck that does not stop, gives none.
So one Newton solve produced NaN, ngspice accepted it, and no later step could
converge, whatever its size: itl4=100 stops at the identical instants. The
source of the NaN was not found. It is not the induced-gate-noise path of the
kit's PSP model: a scratch copy of the models with swign=0 stopped every
failing run at the same instant (the copy was never used for any figure).

What was tried, each on the same draws: a supply with 0.1 to 10 ohm in series
(worse, so the supply is ideal); abstol=1e-13 with chgtol=1e-16 (4 of 12 full
runs stopped, at twice the run time); rshunt=1e12 (7 of 12); the KLU solver
(4 of 12); the photodiode capacitance to ground (3 of 24 over 150 us); a smooth
tanh clock without breakpoints (24 of 24 stopped, early); trtol=1 (none of 24
over 150 us, but 8 of the 36 full density runs). The benches now use
method=trap, reltol=1e-4 and trtol=1: 5 of the 36 full runs stop, all of them
mismatch draws, and a run takes a quarter less time than with gear. Where both
option sets finished, the counts of ones agree within one and the power within
0.01 uW. The draws that stop are listed against the density_mismatch row in
the open items.
