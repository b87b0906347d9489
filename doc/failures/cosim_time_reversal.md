# Co-simulated conversions void at fast_hot on the extracted core

**Seen in** the CI run of commit 028d391, the first with the drawn core in every bench.
The ramp and supply benches at fast_hot printed "Error: time reversal" from Icarus's
shim at 126 and 156 clock edges, each about 3 ns after the edge, with "XSPICE time is
behind vtime" before it; the supply bench at typ printed one. signoff voids a run with an
ngspice error, so these rows had no figure there. The schematic core had never shown it.

**Cause.** The logic's outputs had moved on to a time point that ngspice then rejected
and cut back by about 3 ps, which d_cosim cannot follow. XSPICE lowers trtol to 1 when an
event device is present to make such rejections rare, and the shared settings had set it
back to 7 for speed (see the co-simulation note).

**Fix.** xtrtol=4 in tb/conversion.inc (and the supply-order deck). On a 140 us slice of
the ramp bench at fast_hot (that CI run's run folder, ngspice run by hand), trtol 7 gave
5 reversals in 75 s, and 5, 4, 3 and 1 gave none in 81, 83, 98 and 128 s, with other runs
sharing the machine.

**Later.** The CI run of commit 34da62e, at xtrtol=4, still gave one reversal in the
supply bench at typ, at 1.4 ms, so the supply deck was set to xtrtol=3. The reversals
came with the slow phase sequence of that layout, whose gate lines and level-shifter
nodes took tens of nanoseconds to switch (doc/failures/shifter_wiring.md). With the
shifters drawn as columns, 300 us slices of the ramp deck at fast_hot (2026-12-25, extracted core, run
by hand from a signoff run folder) gave no reversal at trtol 7 (190 s) or 4 (219 s), nor
with the logic's output delay in d_cosim at 200 ps or 1 ns instead of 10 ps. The decks
keep xtrtol=4, and the supply deck 3.
