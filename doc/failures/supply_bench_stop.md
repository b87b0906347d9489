# The supply bench stopped at typ in CI

**Seen in** the CI run of commit 549bcef: the supply bench at typ stopped with
'timestep too small' at 2.42 ms, in the second code-127 conversion at VDDA 3.6 V. The
same deck with the old buffer had finished at typ in the CI run of commit 88459fe.

**Cause.** Not found. The stop came with the buffer change, in a deck whose other two
corners finished.

**Fix.** The conversion decks take their maximum step from the parameter tmax, 1 us in
all but the supply bench, which now uses 0.5 us. Rerun alone with 0.5 us and with 0.7 us
it finished at typ, slow_cold and fast_hot, with shifts within 0.0003 LSB of each other.
CI was not rerun on this change.
