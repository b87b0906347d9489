# Driver benches spent their time on clock edges

**Seen in** the first driver pulse bench at typ: one pulse of WIDTH 1 after the 5 ms hold
that every EN low starts took 10 minutes of CPU. Slices of the same deck, run to 1.28 ms,
took 0.8 s with CLK held, 16 s with CLK but without the driver's blocks, 130 s with both,
and 182 s with 100 ns clock edges instead of 0.5 ns.

**Cause.** Each analog clock edge restarts the time step from its floor, and it takes some
hundred steps to grow back, each a full solve of the driver's blocks. The 500 clocks of
the hold are a thousand edges before the first pulse, and ten times that in the train.

**Fix.** The driver's benches drive CLK as a digital clock (a d_osc at 100 kHz, rising
every 10 us) straight into the co-simulated stim_ctrl (tb/stim_ctrl_cosim.inc has no
input buffer on CLK). The same 1.28 ms slice then took 13 s. The whole-circuit benches
keep their analog clock, because there the level shifters and the mapped logic see it.
