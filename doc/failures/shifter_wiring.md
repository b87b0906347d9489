# Level-shifter nets ran the width of the core

**Seen in** the CI run of commit 34da62e, the first with every bench on the drawn core,
and in short slices of its ramp deck run by hand on 2026-12-25. The smallest gap between
overlapping phase gates grew from 5.8 to 7.2 ns (schematic) to 57 to 95 ns, and in a
150 us slice of the ramp bench at typ (its first RESET and ten transfers) the drawn core
took 9,914 time points and 116 s against the schematic's 5,852 points and 70 s. Within a
transfer, S1's gate took about 30 ns to fall, S2's gate rose 100 ns after the clock edge
instead of 9 ns, and S2's gate dipped from 3.2 to 1.9 V while it was on.

**Cause.** The script placed the logic-side devices in rows by kind: every shifter's
input inverters in one row, every latch NMOS in the next two, every latch PMOS in two
more. Each shifter's inner nets (inb, inbuf, n, nb) and each down-shifter's outb
therefore crossed several rows, and every net that leaves its channel rose on a Metal4
trunk at the right edge of the rows, so each ran about 250 um of Metal3 in every row it
touched. The extraction gave them 83 to 192 fF each, where the drivers were sized for
about 10 fF: the latch's pull-ups are 0.3 and 0.4 um wide and 5 um long, so a latch
node took tens of nanoseconds to rise. The phase sequence slowed to match, and ngspice
took small steps all along it.

**Fix.** `layout/ramp_core.py` now draws each level shifter, down-shifter and gate as a
column of its own devices (one row a device kind, the columns aligned from row to row),
the NOR, NAND and inverter gates under the shifter that drives them, and the sleep
shifters' preset capacitors over their own columns. A net in several channels whose pins
lie within 40 um gets its Metal4 trunk among its pins instead of at the right edge. The
inner nets now carry 17 to 28 fF (the sleep shifters' include their 25 fF presets). The
phase gate lines themselves (g1, g1e, g2, g2e) still run from the gating at the logic
edge to the switches beside Cs, 140 to 200 fF each. DRC and LVS stay clean, and the
strays on Cs's top plate are unchanged (the grid and the switch row were not moved).

On the same 150 us slice at typ the drawn core now takes 7,077 time points and 85 s,
and the phase sequence of a transfer (S1 off, S3 off, S2 and S4 on) ends about 30 ns
after the clock edge, against 9 ns on the schematic and over 100 ns before. On 300 us
slices of the ramp deck at fast_hot, which had given Icarus time reversals at trtol 7 on
the old layout, none came at trtol 7 or 4, nor with the logic's output delay at 10 ps,
200 ps or 1 ns (doc/failures/cosim_time_reversal.md).
