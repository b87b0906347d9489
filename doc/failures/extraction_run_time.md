# Benches on the extracted core ran two to three times longer

**Seen in** the first CI run that simulated the drawn core. The droop bench took 22 to 26
minutes a corner against 9.5 to 10.4 on the schematic, the co-simulated ramp bench 32
minutes at typ against 12.5, and the supply bench passed 56 minutes at typ and
slow_cold before the run was stopped, against about 25.

**Cause.** Two things. Magic extracts one device a finger, so the core came out with
521 devices where the schematic has 288 (the 36-finger mirrors alone became 72 devices),
and every one is a PSP evaluation at every time point. The extraction also holds 3,565
couplings, most of them under 0.1 fF between the long Metal3 tracks and the trunks they
cross. On a 71 us block run at typ (RESET and 16 transfers, the step bench's phases) the
schematic took 13,875 time points and 67 s, Magic's netlist with the fingers merged
19,036 points and 116 s, and the same with couplings under 0.1 fF grounded 18,927
points and 88 s, with the same OUT to 8 uV. The remaining third more time points than
the schematic come with the extraction itself and were not traced further.

**Fix.** `make extracted` writes build/extracted/ramp_core_merged.spice from Magic's
netlist with layout/merge_fingers.py: parallel fingers become one device with their
widths, finger counts and junction areas summed, shorted dummies are left out, and
couplings under 0.1 fF go to ground at both ends, except those of cs_top, cs_bot and
vg. Every net keeps its total capacitance. The configurations that simulate the whole
circuit name that file as the core's extraction. signoff/ramp_core.toml still signs the
core off on Magic's own netlist. The bench time-outs were raised (supply 90 minutes, ramp
and power 60, droop 45).

**Later.** The third more time points had a cause in the layout: the level shifters'
inner nets ran the width of the core, so the phase sequence of each transfer slowed from
9 ns to over 100 ns and ngspice stepped finely all along it
(doc/failures/shifter_wiring.md). With the shifters drawn as columns, a 150 us ramp slice
at typ took 7,077 time points against the schematic's 5,852, and the CI run of commit
717be8a took 44.4 minutes, its longest job 44.0 minutes (supply at slow_cold). The
time-outs stay as raised (supply 115 minutes).
