# Trim pins shorted to their own level-shifted copies

**Seen in** the first whole-circuit power bench at typ (tb/power.sp, schematic):
202 uA from VDDA in sleep, where leakage alone was expected. Metering each block's
VDDA, then each level shifter's, put the whole current in the TRIM3 shifter.

**Cause.** ramp_core named its level-shifted trim nets t0 to t3 beside its input ports
T0 to T3. ngspice folds case, so each logic-level trim pin was one net with its
VDDA-level copy. The TRIM3 shifter's output inverter drove 3.3 V into the 1.2 V pin
source, and the OTA's trim switches saw 0 V or 1.2 V on their gates instead of 0 V or
3.3 V. The trim bench gave the same figures before and after the fix at slow_cold and
fast_hot, because the sources of those PMOS switches sit near 1 V, so a 1.2 V gate
already turned them off. The step run quoted in the README was made before the fix and
was not repeated; by the same argument its OTA saw the same trim. The whole-circuit power figures taken before the fix were wrong and were
discarded.

**Fix.** The shifted nets are tr0 to tr3b. tests/test_netlists.py now fails any
subcircuit in ip/ with two spellings of one net name; run on the old ramp_core it finds
the four collisions.
