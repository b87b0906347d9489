# Buffer loop lost at fast_hot on the redrawn bias

**Seen in** the first CI run with the bias's driver branch (commit 87aac93): buffer_stability
gave no value at fast_hot. Its operating point failed gmin and source stepping, fell back to
ngspice's transient point, and the loop's AC run at OUT 1.0 V found no unity-gain crossing.
The bias and crossings configurations passed in the same run.

**Cause.** The deck guesses every node of the bias and the buffer (.nodeset), and the
bias drawn with its new branch (XMO3, XMO3S, XMO3C) had nodes without a guess. Guesses on
them, with the branch off or on, were not enough.

**Fix.** The branch is on in the deck, into VDDA, with its nodes guessed, and Newton gets
more iterations and source steps (itl1 = 1000, itl6 = 500), as the whole-circuit start
does. The point then converges directly at the three corners (signoff run of
signoff/buffer.toml, --only spec, 2026-12-26).
