Design review
=============

The plan was reviewed before design by reading and hand calculation, with ideal
difference-equation models of the loop. Each case below was a fault that could
be shown with numbers. The table gives the failing case, its severity, the fix,
and the testbench or run that now covers it. A second review of the plan added
case S1, and a review of the first cut (its cells, testbenches and sign-off run)
added cases V1 to V4. A review of the release (its cells, testbenches, model
and layout script, with short runs at one corner) added cases W1 to W6, and
a review of the extensions (power-down, the ALC DAC, more blocks drawn and the
decimator, by reading and hand calculation) added cases X1 to X10. X2, the
power-down cases X3, X4, X6 and X10 and the ALC cases X1, X8 and X9 are
built; X5 is built for dsm_ctrl, and X7 waits for the blocks it concerns.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 30 20

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - With vcm allowed down to 0.55 V, iin reaches 0.40 V at 1.08 V, and a
       5/80 M2 at 2 uA needs 0.46 to 0.59 V for M2, M4 and the switch. The DAC
       leaves saturation and its current follows iin.
     - serious
     - M1 and M2 keep L of 80 um or more and are widened for a low overdrive.
       vcm is held in 0.62 to 0.75 V and x1 is budgeted at +-0.15 V.
     - dac testbench at 1.08 V at every corner (row dac_flatness, on the
       extracted DAC core); the same testbench at the crossings ss and ff at
       85 C, 1.08 V (make crossings).
   * - R2
     - 400 um2 mirrors at a high overdrive give 38 to 51 pA for the DAC core and
       about 40 pA for the 1:2 PMOS mirror, 53 to 65 pA in total against 60 pA.
     - serious
     - DAC core L of 80 um or more (90 um drawn), PMOS reference mirror L of
       120 um or more (135 um drawn).
     - noise testbench at every corner (row noise, stretch row printed).
   * - R3
     - At power-up the photodiode's 10 pF charges to vdd - vcm and the charge
       lands on C1, about two full DAC steps, which the loop takes 20 clocks to
       remove at 1.8 uA.
     - serious
     - int_reset shorts C1 and C2 while rst_n is low. rst_n is held low until
       the bias has settled, and the counted window starts 20 clocks after it
       rises.
     - density testbench (starts from the supply ramp with reset); powerup
       testbench (row powerup_settle).
   * - R4
     - With the clock frozen and DAC1 held at 2 uA, an untrimmed DAC error of
       20 nA rails OTA1, so .noise and loop gain would be taken around a
       saturated circuit.
     - serious
     - The small-signal testbenches carry a noiseless DC servo on each
       integrator and print no figure unless x1 and x2 sit within 0.1 V of vcm
       with DAC1 at 2 uA within 0.1 uA. The servo's DC gain is 1000, a fixed
       2 uA feeds iin so that servo 1 carries only the remainder, and the
       reference sink is bounded at 0 V, without which the operating point
       failed at ff, -20 C, 1.32 V (see the design failures).
     - noise and stability testbenches at every corner in CI and at the
       crossings (make crossings), where they now give a figure at all seven
       (schematic, extracted DAC core).
   * - R5
     - At K = 1.5 the low crossing (rsil and cap_cmim at bcs, -20 C) gives
       K = 0.99, x2 swings to +-1.5 V and the clipped tone reaches only 74.8 dB.
     - serious
     - K = 2.0 (R12 = 156 kohm), C2 = 40 pF, and a 0.5 uA centring current into
       vg2. The model is to clip x2 at OTA2's real output limit.
     - model testbench (row sndr) at every corner: the model clips x2 at
       OTA2's output range from the block simulations (-0.62 to +0.43 V at
       tt), and x2 stays within -0.10 to +0.11 V for the tone at tt; the
       model testbench at the crossings (make crossings), slow_rc_bcs among
       them (83.7 dB there).
   * - R6
     - If the comparator output that falls for x2 > vcm drives rn, q sticks and
       the density error reaches 10 to 90 % of full scale.
     - minor
     - The latch inputs are sn and rn, and the output that falls when x2 > vcm
       drives sn.
     - polarity testbench at every corner (rows polarity_above and
       polarity_below).
   * - R7
     - The shunt term alone was 0.385 % of full scale and the total density
       budget came to 1.9 % against 2 %.
     - minor
     - vcm of 0.62 V or more and the window from reset bring the budget to
       1.67 %.
     - density rows at every corner with mismatch.
   * - R8
     - 63 whole-circuit transients at 3 minutes on 8 cores leave little of the
       30-minute CI target, and a fault on a density row would add 27 runs.
     - minor
     - The planted circuit faults aim at the dac and model testbenches. The CI
       wall time is recorded in the README.
     - CI wall time.
   * - R9
     - 50 pA of circuit noise with 17.8 pA of shot noise gives 81.6 dB, short of
       the 82 dB stretch.
     - minor
     - The noise budget of R2 (43 pA).
     - model testbench (row sndr_stretch, printed). The fitted circuit noise
       is 39.4 to 40.8 pA over the corners, and the stretch is met at every
       corner by the lowest of eight noise seeds (82.2 dB at tt in the CI run
       of commit e2c6d8c, model); with one seed it was missed at one
       crossing, ss, 85 C, 1.08 V (80.5 dB, make crossings).
   * - R10
     - The plan claimed stability for any K above 0.5, while the linear loop is
       stable only below K = 2.0.
     - minor
     - The plan states only the ideal-loop result and leaves the proof to the
       model.
     - model testbench at every corner and at the crossings (make
       crossings). With R12 halved or doubled in the model (K = 1.0 and 4.0)
       the loop stays bounded and the tone loses under 0.6 dB (see the design
       failures).
   * - S1
     - DAC1 leaving iin 2 ns later than it enters adds 4 fC to every run of
       ones. Runs start on about 0.4 of clocks at 1 uA and 0.05 at 0.1 and
       1.9 uA, so the tone's second harmonic reaches about -69 dB, while density
       moves only 0.04 % and a model with static DAC currents still reports
       about 83 dB.
     - serious
     - The dac_charge testbench measures DAC1's charge per clock from the
       transistors of the clock-to-iin path (comparator, latch, switch
       buffers, DAC and the dump follower) for all four previous and present
       bit pairs, with 3 mV and 150 mV comparator inputs, at every corner.
       In the CI run of commit b91bae2 (schematic, with the DAC core from its
       extraction), a run of ones adds at most 0.79 fC (fast), not 4 fC:
       the switch turns on and off about equally late after the clock. With
       the dump follower on a gate node of its own, the charge follows dump's
       offset from vcm, and the replica that sets it is sized so that the
       worst is 0.65 fC (tt) in the CI run of commit 6092202 (schematic,
       extracted DAC core). The model takes the rise and fall charges of
       the dac_charge testbench at each corner, for both comparator inputs.
       With those switch sizes they cost about 3 dB of SNDR at tt (second
       harmonic at -85 dBc, 81.7 dB). sndr was met at every corner, so q is
       not retimed, but the switches were resized so that the two edges
       cancel: 0.14 fC at most at the corners and 84.0 dB at the worst one
       (CI run of commit 4fbdeed; see the design failures).
     - rows dac_run_charge and dac_input_charge (at most 1 fC each); the
       model testbench (row sndr) at every corner.
   * - V1
     - 5 of the 27 density_mismatch runs stopped with 'timestep too small' at
       a clock edge, so the row had no figure. Newton ran away through the
       clock buffer, comparator, latch and switch drivers across one coarse
       step until the PSP model returned NaN.
     - serious
     - Every clocked testbench (density, powerup, polarity, dac_charge) takes
       its clock from eight 0.25 ns ramps in series, so every 0.25 ns of an
       edge is a breakpoint. Runs at the fast corner with tighter tolerances
       still stopped, at an R12 node, until the density and power-up
       testbenches set rshunt=1e12.
     - density_mismatch with all 27 runs, in CI.
   * - V2
     - A whole-circuit run took about 3 minutes on an idle core and 4 to 5
       minutes in CI, before the V1 fix added points.
     - minor
     - trtol back at its default, which the stepped clock allows. The counts
       of ones were compared with a run at halved tolerances (reltol=5e-5,
       trtol=3.5) at every corner and input.
     - the run time and CI wall time recorded in the README.
   * - V3
     - The gate-helper loop of the bias cell is a feedback amplifier whose
       stability only the power-up transient showed. Opened at the follower's
       gate it had 40 to 48 degrees of phase margin (bias_loop testbench on
       the first cut's bias, schematic).
     - serious
     - 156 kohm of rsil in series with the 16.8 pF on iref (a zero near
       60 kHz) and two follower sink units in place of one; later 1 pF
       straight on iref (V4), which leaves pm_bias at 71.1 degrees at fast in
       the CI run of commit 6092202.
     - bias_loop testbench, row pm_bias (60 degrees or more) at every corner;
       71.1 degrees at fast in the CI run of commit b91bae2.
   * - V4
     - rst_n must stay low 80 us after vdd reaches 1.08 V, and the bias took
       74.2 us at the fast corner, so a crossing could pass 80 us.
     - minor
     - The V3 fix brought the power-up settling to 53.6 to 54.3 us at the
       three corners (CI run of commit b91bae2), but at ff, 85 C, 1.32 V with
       the passives at wcs it took 87.9 us, because iref, with no capacitance
       of its own behind the zero resistor, went through a relaxation cycle.
       1 pF straight on iref ends it: 71.8 us there, the worst of the
       crossings (the make crossings run of the crossing table; schematic,
       extracted DAC core). At ss, -20 C,
       1.08 V with the passives at bcs, vcm stepped with q through the dump
       follower's gate (118.9 us); the follower now has a gate node of its
       own (42.7 us).
     - powerup_settle at every corner in CI; the powerup testbench at the
       crossings (make crossings).
   * - W1
     - The model testbench ran the tone with one noise seed. Over seeds 1 to
       20 the power mean was 83.0 dB at tt and the lowest 82.0 dB, while
       seed 1 gave 84.2 dB, so the datasheet's 84.0 dB and its harmonic
       figure were optimistic.
     - serious
     - Eight fixed seeds (1 to 8) at every corner; sndr takes the lowest, the
       datasheet gives the lowest and the power mean, and the new row
       sndr_harmonic takes the worst harmonic over the eight runs (87 dB or
       more below the tone). The linearity record uses the same seeds.
     - rows sndr, sndr_stretch and sndr_harmonic at every corner: 82.2 dB
       lowest (tt), 83.0 to 83.2 dB power mean, 89.9 dB harmonic (fast), CI
       run of commit e2c6d8c (model).
   * - W2
     - ngspice integrated the noise testbench's spectrum of 20 points a
       decade, which over-reads on the integrator's steep transfer (43.5 pA
       against 40.2 pA from the band rms of a fine spectrum).
     - minor
     - The noise testbench runs at 1000 points a decade; 5000 points move the
       figure by 0.06 % at fast. The device shares come from the same run.
     - row noise: 41.0 pA at fast in the CI run of commit e2c6d8c
       (schematic, extracted DAC core).
   * - W3
     - The NMOS 1/1 reset switches had 0.36 V of gate drive at ss, -20 C,
       1.08 V (753 kohm), so with the clock stopped 1 to 2 uA of net current
       held the integrators far from reset; reset worked only because the
       clock kept the loop running.
     - serious
     - Transmission gates across C1 (NMOS 2/0.13, PMOS 10/0.13) and C2 (1/0.13
       and 4/0.13), with their own driver. Off, they leak 54 pA into iin at
       fast.
     - reset testbench, row reset_settle (under 5 mV 10 us after rst_n falls
       with the clock stopped, from 0.3 V or more off): 2.25 mV at slow;
       leakage testbench, row iin_leakage (1 nA or less, the reset switches
       and the input clamp together): 88 pA at fast (CI run of commit
       dddd580; schematic).
   * - W4
     - dac_charge held iin at an exact copy of vcm, while iin sits at vcm plus
       OTA1's offset (-3.6 to +6.7 mV over 20 draws at tt); the run charge
       moved about 0.044 fC for each millivolt of it.
     - minor
     - A second pair of chains is held by OTA1 in place (OTA1, C1 and R12),
       in the dac_charge_held testbench, which runs with mismatch draws too.
       The model takes DAC1's edge charges from those chains.
     - rows dac_run_charge_held (0.3 fC or less, every corner) and
       dac_run_charge_mismatch (0.5 fC or less, three draws at tt, slow and
       fast, with a 20 mV small input because a draw's comparator offset can
       pass 3 mV); see X2 for the figures.
   * - W5
     - At fast the model clips x2 below 0.02 uA and above 1.96 uA, and x1 sits
       at its limit from 1.99 uA, while the datasheet's 0 to 2 uA read as
       clean.
     - minor
     - The linearity record gives, at each corner, the inputs around
       mid-scale at which neither integrator reaches its output limit, and
       the density error at the inputs outside them; the datasheet states
       both.
     - make linearity at commit 7a3db58 (model): unclipped from 0.02 to
       1.96 uA at tt, 0.02 to 1.94 uA at slow and 0.04 to 1.94 uA at fast;
       outside, the 300-clock error stays within 0.33 %FS at tt and slow and
       0.67 %FS at fast.
   * - W6
     - A 3 uA photocurrent for 100 clocks rails x1, and iin loses its virtual
       ground and rises to 1.66 to 1.69 V at tt (vdd 1.2 V), held only by the
       photodiode's junction, so OTA1's input gate and the DAC1 switch see
       more than the supply for as long as the overload lasts.
     - serious
     - A diode-connected 1/12 PMOS from iin to x1 (cell input_clamp), well on
       vdd. It conducts once iin is about 0.95 V above x1, so OTA1 takes the
       excess, and leaks well under 1 nA in operation.
     - overload testbench, rows overload_iin (iin at most vdd + 0.1 V) and
       overload_density (300 clocks from 50 after the input returns, within
       2 %FS), every corner; leakage testbench, row iin_leakage (reset
       switches and clamp together, 1 nA or less). In the CI run of commit
       dddd580 (schematic): iin peaks at 0.928 V (slow, 0.15 V under vdd),
       0 %FS after the overload, 88 pA of leakage at fast.
   * - X1
     - Every current derived from pgate carries the reference diode XP0's
       fractional noise, 14 pA per uA in band at fast; a 15.75 uA ALC fed
       from it adds about 220 pA, and about 250 pA with its own mirror,
       against a 70 pA row. A gate RC filter cannot help.
     - serious
     - A 5-bit ALC of 0 to 7.75 uA, its excess noise at code 31 budgeted at
       170 pA, the specification's noise and density rows judged at code 0.
       The ALC's copy XPa runs at 1.75 uA, the most its 2 uA supply budget
       leaves, into seven reference units; units of L = 120 um, since longer
       ones leaked too much of the reference through their gates at ff, 85 C.
     - row alc_noise_excess at every corner: 164.5 pA at fast in the CI run
       of commit 317d995 (schematic; XP0 125.5 pA, XPa 75.1 pA, the
       reference units 67.5 pA and the array 38.5 pA at code 31), and the
       noise rows at code 0, 41.0 pA at fast in the same run.
   * - X2
     - DAC1's run charge follows dump's level while DAC1 sinks from it
       against iin's level. The dump follower's replica put dump 5.1 mV below
       vcm at tt and 3.3 mV above at fast, and unequal DAC1 switches balanced
       it only at the three corners (0.74 fC at ss, 85 C, 1.08 V).
     - serious
     - A dump buffer (cell dump_buffer) takes iin itself as its reference and
       holds dump n Ut ln(9/8) below it, the step that OTA1's finite gain
       puts on iin while DAC1 sinks from it; the DAC1 switches are equal
       again (2/2), with equal drivers, and the bias cell's helper sinks run
       from a bias unit of their own.
     - rows dac_run_charge, dac_run_charge_held, dac_run_charge_mismatch
       and pm_dump at every corner: 0.25, 0.097 and 0.22 fC and 67.7 degrees
       at worst in the CI run of commit 4154000 (schematic, extracted DAC
       core); dac_charge, dac_charge_held, dump_loop and model at the seven
       crossings (make crossings at commit 487b36f): 0.11 fC held, 65.3
       degrees, SNDR 82.2 dB lowest and the worst harmonic 88.9 dB below the
       tone.
   * - X3
     - In power-down with the reference still sinking, iref falls and the
       pgate pull-down XPsl conducts 10 to 50 uA against the pgate pull-up.
     - serious
     - The chip's reference is off in power-down, and an NMOS driven by pdb
       at XPsl's vss end opens its path (a PMOS driven by pdb, as first
       planned, would be on in power-down). The start-up pull-up takes its
       gate from pd.
     - powerdown testbench, rows pd_current (1 uA or less, every corner) and
       pd_current_typical (0.1 uA or less, tt): 0.67 uA at fast and
       0.030 uA at tt in the CI run of commit 6f5ff37 (schematic); the
       planted fault pd_pull_fight (pd_current 2.8 to 3.3 uA).
   * - X4
     - An iin clamp to vss in power-down puts the supply across the
       photodiode, so the photocurrent becomes a supply current, and an off
       NMOS clamp leaks 9 nA into iin at ff, 85 C in operation.
     - serious
     - A PMOS 8/4 um from iin to vdd, driven by pdb (cell input_clamp),
       shorts the photodiode in power-down; it leaks 0.3 nA into iin at
       fast in operation. The powerdown testbench hangs the photodiode on
       the circuit's side of the supply ammeter.
     - rows pd_current, pd_iin (iin and x1 at most 0.014 V above vdd with
       2 uA) and iin_leakage (409 pA at fast, both clamps and the reset
       switches), every corner, in the CI run of commit 6f5ff37
       (schematic).
   * - X5
     - A decimator's flip-flops at 512 kHz break the power budget, and with
       the clock running they draw 3.6 to 6.6 uA in power-down.
     - serious
     - dsm_ctrl stops its own clock with the kit's clock-gating cell
       (sg13g2_lgcp_1) while pd is high and clears its flip-flops. The
       decimator is not built yet.
     - row logic_pd_clock (no gated clock edge while pd is high, both logic
       testbenches), 0 in the CI run of commit 6f5ff37.
   * - X6
     - With the comparator's clock buffer held low the latch keeps its last
       decision, so q is 1 half the time in power-down.
     - minor
     - The latch's reset gate takes pdb as a third input, with a matching
       third device in the set gate so that q and qb keep equal loads.
     - row pd_q (q at most 0.1 vdd with pd high, from a latch that held a
       one): 1.4e-5 vdd at fast in the CI run of commit 6f5ff37.
   * - X8
     - 63 ALC units add about 75 % to the circuit's devices, so a
       whole-circuit run passes 3 minutes.
     - minor
     - 5 bits (31 units, alc_dac 101 transistors against the modulator's
       196). The whole-circuit testbenches of the specification's rows carry
       the ALC's reference, which is in the bias cell, and not its array;
       the array is carried by the noise, stability, leakage, powerdown,
       alc, alc_noise and alc_density testbenches.
     - the run times in the README: a density run at tt took 238 s without
       the ALC and 369 s with a first cut of it, side by side; alc_density,
       the one whole-circuit testbench with the array, took 7.8 to
       8.5 minutes a corner in the CI run of commit 317d995 (200 counted
       clocks at each of two currents).
   * - X9
     - alc_gain at 10.4 and 11.6 uA with code 40 sits 0.4 uA from the range
       edges, inside the ALC's own +-5 %.
     - minor
     - Code 20 with 5.5 and 6.5 uA, residuals of 0.5 and 1.5 uA.
     - row alc_gain at every corner: 0.5 %FS at worst (fast, densities 0.290
       and 0.785 with the ALC 2 % low) in the CI run of commit 317d995
       (schematic).
   * - X10
     - An NMOS power-down switch on iref_dac leaks up to 9 nA of the 2 uA
       at ff, 85 C.
     - minor
     - No switch on iref_dac; pgate pulled to vdd turns the DAC off.
     - the density rows and dac_flatness at every corner: 0.67 %FS at worst,
       as before, and 0.136 % at fast (0.135 % before) in the CI run of
       commit 6f5ff37.
