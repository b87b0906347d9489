# buffer_loop's operating point came from the transient fallback

**Seen in** the CI run of commit 88459fe: at slow_cold, each of buffer_loop's three
operating points failed Newton, dynamic and true gmin stepping and source stepping, and
came from ngspice's transient operating point. signoff noted that a node may float or be
unsettled, so the phase margin may have been taken at a wrong point.

**Cause.** The bias has a zero-current state and the buffer in unity gain a latched one,
and the deck guessed only the bias's nb, pb and ncas and the buffer's inputs, tail, n1
and n3. At slow_cold nb sits at 0.65 V against the guess of 0.60 V. With the guess
moved closer (nb 0.62 V, n1 and n3 0.60 V) slow_cold converged, but the crossings run
then fell back at fs, -20 C, 3.0 V and at ss with bcs passives.

**Fix.** The deck guesses every node of the bias and the buffer (the mirror outputs,
the resistor taps, IBUF, IOTA and the compensation node as well). Newton then converges
directly at typ, slow_cold, fast_hot and the six crossings of tb/crossings.toml. In `signoff sim` runs of the
schematic the phase margins are those that the fallback's points gave, within 0.01 degree, at
slow_cold (83.74 degrees) and at ss with bcs passives (82.51 degrees).
