* 512 kHz bench clock with 2 ns edges, from eight 0.25 ns ramps in series
* Each ramp corner is a breakpoint, so no time step spans more than 0.25 ns of
* an edge. Across an edge taken in one coarse step, Newton ran away through the
* clock buffer and latch until the PSP model returned NaN (see the design
* failures). With pulses above 0 it stops after that many clocks.
.subckt clock_source out params: delay=0 high=1.2 period=1.953125u pulses=0
V1 out n1 PULSE(0 {high/8} {delay} 0.25n 0.25n {period/2 + 1.5n} {period} {pulses})
V2 n1 n2 PULSE(0 {high/8} {delay + 0.25n} 0.25n 0.25n {period/2 + 1.0n} {period} {pulses})
V3 n2 n3 PULSE(0 {high/8} {delay + 0.50n} 0.25n 0.25n {period/2 + 0.5n} {period} {pulses})
V4 n3 n4 PULSE(0 {high/8} {delay + 0.75n} 0.25n 0.25n {period/2} {period} {pulses})
V5 n4 n5 PULSE(0 {high/8} {delay + 1.00n} 0.25n 0.25n {period/2 - 0.5n} {period} {pulses})
V6 n5 n6 PULSE(0 {high/8} {delay + 1.25n} 0.25n 0.25n {period/2 - 1.0n} {period} {pulses})
V7 n6 n7 PULSE(0 {high/8} {delay + 1.50n} 0.25n 0.25n {period/2 - 1.5n} {period} {pulses})
V8 n7 0 PULSE(0 {high/8} {delay + 1.75n} 0.25n 0.25n {period/2 - 2.0n} {period} {pulses})
.ends clock_source
