# Droop bench stopped at its start at slow_cold

**Seen in** the CI run of commit 7b06753, the first with the core's supply straps and
the phase shifters without their OUT drivers: the droop bench at slow_cold stopped with
'timestep too small' at 1.13 us, 'trouble with node ph1', while typ and fast_hot ran.
The same deck had run at every corner on the core before these changes. A 4 us slice
of the deck stops at the same instant, so it is the start, not the hold.

**Cause.** Not traced to a device. The stop falls a little after the fixture's holds
release, while the rails are already up and nothing switches (the first phase edge is
at 20 us), and ph1 is the logic-level input of the PH1 shifter, whose load changed with
the new level_shifter_outb. As in the earlier stops (doc/failures/convergence.md), the
kit's models stall on one particular sequence of time steps.

**Fix.** The deck's first time step is 10 ns instead of 20 ns, which changes the
sequence of steps from the start. Slices of 4 us with that change, with a 0.5 us
maximum step, or with a 0.2 us maximum step all pass 1.13 us, and the whole run at
slow_cold gave a droop of 0.0004 LSB with the 10 ns step and 0.002 LSB with the 0.5 us
maximum step (signoff sim of 2026-12-26). No other setting changed.
