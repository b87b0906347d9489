# Thin-oxide PMOS strips read twice

**Seen in** the first LVS of one level shifter drawn by layout/ramp_core.py. The two
thin-oxide PMOS merged into one device, and the nets inb and inbuf joined VDDD.

**Cause.** The kit's pmos PCell draws each source and drain strip on Metal1 twice, one
shape over the other. The script numbered the strips from left to right and took even
ones as sources, so the second copy of the source strip was wired as the drain and the
drain's first copy as a source. Both tracks landed on the same strips.

**Fix.** The script merges each layer of a PCell before it reads the strips and gates.
LVS of the level shifter, and later of the whole core, then matched.
