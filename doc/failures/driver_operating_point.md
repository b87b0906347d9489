# Operating points with the driver

**Seen in** the driver's current-against-code deck, with the bias awake: no operating
point (gmin stepping, source stepping and the transient fallback all failed, every node
nan). Then in the whole-circuit decks with v2i in the top: the same at the ramp bench's
start, and with the first fix, the power bench on KLU stopped at its start with 'out of
memory' after 'the needed element doesn't exist in the matrix'.

**Cause.** At DC the awake bias has a second solution with no current, because its
start-up acts through a capacitor (the model's block deck notes the same). In the top,
v2i asleep leaves Rset, its amplifiers' tails and inner nodes, its mirror's drains and
ISRC between devices that are all off. KLU takes no .ic on the node between Rset's two
rppd halves.

**Fix.** The driver's benches start with VDDA rising from 0 V in 5 us, as at power-up,
which the bias's start-up is built for (bias_startup). The whole-circuit start
(tb/top_start.inc) holds v2i's floating nodes where sleep leaves them, all but Rset's
middle node, which follows its neighbours.
