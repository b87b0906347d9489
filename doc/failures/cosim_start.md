# The co-simulated logic starts awake

**Seen in** the first co-simulated decks that start with both rails up and EN low: at
slow_cold no operating point was found (gmin stepping, source stepping and the
transient fallback all failed), while the same deck converged at typ.

**Cause.** d_cosim holds every output at 0 until Icarus's first event, so during the
operating point the sleep lines read 0 although EN is low. The analog blocks are then
awake with every switch open: the OTA runs open loop, vg and both plates of Cs float,
and the point depends on femtoamperes of leakage.

**Fix.** The co-simulation wrapper (then tb/ramp_ctrl_cosim.inc, now tb/logic_cosim.inc) ORs both sleep lines with a
pulse that is high for the first 20 ns, before any bench edge, so the analog starts in
SLEEP as the logic itself puts it 10 ps later. The fixture's starting state (see the
convergence note) does the rest.

A second surprise of the same decks: XSPICE cuts trtol from 7 to 1 whenever an event
device is present, which made the first slice (26 clocks at slow_cold) take 240 s of
CPU, against 138 s for the same slice at trtol 7. The shared conversion settings set
xtrtol=7, which is the transistor benches' own setting. The two slices' waveforms were
not compared point by point; the co-simulated and transistor views of the power
bench's conversion, both at trtol 7, agree within 0.0001 LSB (README).
