# A whole conversion does not fit one CI job

**Seen in** the 25-clock slice of the whole circuit at slow_cold (tb/ramp.sp cut to code
10 and 250 us, schematic): 371 s of CPU time on one ngspice thread, 7,350 accepted and
2,794 rejected time points.

**Cause.** A transfer clock costs about 510 accepted time points, almost all within
20 ns of the two clock edges, where the logic, four level shifters, the sleep gating
and the down-shifters switch in sequence through the gate feedback. Each Newton
iteration evaluates about 1,400 PSP devices (830 of them in the logic) in 9 ms, and 82%
of the run is device evaluation. An idle clock in sleep or hold costs 90 to 130 points.
Scaled, a code-127 conversion is about 127 x 25 s, close to an hour at slow_cold, and the
supply bench is twice that. The plan's limit is 25 minutes a job.

**Fix so far.** The controller was cut from 22 flip-flops to 13 (a down-counter loaded
with CODE replaces the latched code and the comparator). An earlier run of the same
slice, with the 22-flop controller and before the S5 fix, took about three times as
long in wall time; its CPU time was not recorded. Looser integration tolerances made
ngspice stop (see the convergence note). The whole-circuit benches therefore run by
make, outside CI, and their rows stand in the pending list.

**Later.** The benches went into CI once the logic was co-simulated where the rows judge
the analog path (doc/failures/cosim_start.md). The CI run of commit 549bcef still took
64 minutes against the 60 aimed at. signoff starts its jobs in the order of the rows of
the locked limits file, up to 8 at once, so the longest chain was the trim bench's 30
mismatch samples on the two slots that ramp and supply leave, then droop, then match at
slow_cold and fast_hot (36 minutes each). The trim search now simulates each trim code
once and starts from the fixture's defined state (42 s a sample at typ instead of 69 s,
same figures), and the match bench runs on KLU at a relative tolerance of 3e-4 (its
deck gives the figures it moved), which halves it. At 2e-4 the same bench stopped at
slow_cold with 'timestep too small' on vref at 0.72 ms; 3e-4 finished at all three
corners in design runs (signoff sim, schematic, 2026-12-25) and in the CI run of commit
d322615, which took 35.3 minutes.
