# Layout

The analog macro is drawn block by block, each by a short klayout.db script that places
the kit's PCells one at a time and imports the shared helpers of `layout/draw.py`
(PCell placement, via stacks, rows with their channels, trunks, pins). There is no router.

## ramp_core

![ramp_core as drawn](ramp_core.png)

The stepping core (OTA, switch array with its level shifters and gating, the capacitor
grid and the 1 pF on int) is drawn by `layout/ramp_core.py` with the kit's PCells, placed
one at a time. The script reads every device's nets and sizes from the schematics in
`ip/`, so what it types out is the placement. The transistors sit in rows of one kind
(thin or thick oxide, NMOS or PMOS on one well net), each row on its own tie strip. Each
row has a channel of Metal3 tracks below it for the gates and one above it for sources
and drains, one track a net, reached by straight Metal2 stubs. A net that leaves its
channel rises on its own Metal4 trunk: among its pins where they lie within 40 um, else
to the right of the rows. There is no router.

From the bottom edge, which faces the logic, come the level shifters, down-shifters and
HV gating, each drawn as a column of its own devices (one row a device kind, the columns
aligned from row to row, the gates under the shifter that drives them), so that their
inner nets stay within the column (17 to 28 fF each; doc/failures/shifter_wiring.md).
Then come the OTA's folding sinks, cascodes, PMOS sources and
trim sources, then S1's and S5's PMOS, the switches, and the OTA's input pair at the top,
next to vg. The input pair, the folding sinks, the cascodes and the trim sources are
interdigitated with end dummies, and the 117 PMOS source fingers on IOTA are interleaved
in groups of three and six over six rows. S3, its dummy, S4's dummy and S4 sit together
at the right end of the switch row, each with the same gate stub. vg and Cs's top plate
take the last tracks of the switch channel, each between VSS tracks, and the first
trunks, with VSS between them.

The 33 units of 250 fF and 31 dummies sit on a 15 um pitch in an 8 x 8 grid inside a
substrate guard ring. Cs takes the inner position nearest the switches, with ring
dummies beyond it and the three spare dummies beside it, so that no unit of Cf touches
it. Its top plate leaves west on TopMetal2 and its bottom plate south on Metal4. The
dummies' plates are tied to VSS, and the 1 pF sits beside the grid. The figures below are
of the drawn core in the CI run of commit 717be8a (signoff/ramp_core.toml).

| Figure | Value |
|---|---|
| size (bounding box) | 262.7 x 485.6 um (127,540 um2) |
| DRC (kit deck), LVS (Magic and netgen) | clean |
| LU.b margin, own script | 13.39 um (N+ at most 6.6 um from a substrate tie) |
| wide-metal spacing margin, own script | 0.34 um (Metal5 plates of the grid, 0.94 um apart against 0.6 um) |

The three kinds of stray on Cs's top plate, from `make strays` on the extraction
(Magic, capacitance only) of the CI run of commit 717be8a:

| Stray on Cs's top plate | fF | LSB |
|---|---|---|
| lines that swing while the plate floats (S1, S2 and dummy gates, signed sum) | -0.0049 | -0.017 at code 85, -0.005 from 3.0 to 3.6 V |
| S3 against S4 gate wire | 0.0001 | 0.0001 at code 85 |
| Cs's top plate to its bottom plate (adds to Cs) | 1.08 | 0.37 at code 85 |

The 1.08 fF between Cs's plates is mostly the unit's own fringe, and each unit of Cf has
a similar fringe from vg to INT (52 fF over the 32 units, with the bridges between them),
so the ratio moves much less than the table's 0.37 LSB.

Magic's extraction has one device a finger, 521 devices in all. `layout/merge_fingers.py`
merges each set of parallel fingers back into one device and drops the shorted dummies
(288 devices), and the whole-circuit and block benches simulate that netlist (its
`extracted` key in the configurations). A short conversion slice of the first layout
(the one of commit 34da62e, run by hand) gave the same OUT to seven digits with
either netlist, in 51 s against 80 s. signoff/ramp_core.toml signs off
on Magic's netlist itself.

The layout fault, tests/faults/cs_plates_swapped.patch, swaps Cs's two plate wires in the
script, and LVS fails on it.

## bias

![bias as drawn](bias.png)

`layout/bias.py` draws the bias block in 50.7 x 102.2 um. The rppd legs stand at the
left edge, XR1 to XR3 between two dummy legs whose heads go to VSS. XR2 is drawn with its
terminals swapped, so that the series links run head to head, and one salicide block and
one extraction block cover all five legs, because the PCells' own blocks would sit 0.3 um
apart. To their right, from the bottom, come the output cascodes with the driver branch's
switch XMO3S, the outputs (XMO1 for the OTA, XMO2 for the buffer and XMO3 for v2i) and the
mirror (a dummy, four fingers of XMN2, XMN1, four more of XMN2 and a dummy, so that the
1:8 pair shares one centroid). Above them are the cascode reference with the NMOS sleep
switches, and the PMOS row with XMP1 and XMP2 side by side between dummies. The start-up
devices sit at the top, with XCST beside XMK, away from the mirror.

Each row sits on a Metal1 plate of its bulk net, and every supply strip and dummy gate
reaches it through wide Metal1 instead of a single via. A plate does not run under the
tracks of the other rail's mirror nodes (pb under VSS, nb, ns, nk and ncas under VDDA).
The VSS plates join a 7 um Metal1 and Metal2 spine beside the legs, and the VDDA plate
ends in a 10 x 10 via stack under XCST's bottom plate.

## buffer

![buffer as drawn](buffer.png)

`layout/buffer.py` draws the buffer in 130.2 x 52.7 um: three transistor rows on the
left and the Miller capacitor on the right, with the nulling resistor and a VSS spine
between them. From the bottom come the VDDA row (XMD, XMT, XM6 and XSD), the input pair,
and the NMOS row with the mirror, the second stage and the sleep and preset switches.
XM1 and XM2 are interdigitated as A2 B4 A4 B4 A2 with a dummy at each end, in one NWell
tied to tail. XM3, XM4 and XM5 are 16 identical 5/2 um units, every source on the left,
with XM3 and XM4 in the middle in ABBA order, six units of XM5 on each side and a dummy
at each end. XRZ is the middle of three rppd legs whose outer legs have both heads on
VSS. XCC takes OUT on its bottom plate through a via stack in its lower left corner, and
its top plate runs to nz on TopMetal1.

Each supply row has a rail over its tie. Every source strip reaches the tie through wide
Metal1, and via stacks between the gate stubs take the tie up to a 2.2 um TopMetal1 strap
with two rows of TopVia1 along it. The VDDA pin sits in the middle of its strap. The VSS
strap runs to a 4.5 um TopMetal1 spine beside the resistor. The straps stay on the ties,
clear of the pair, the mirror's drains and gates and XCC's plates. Only the n3 and n1
trunks cross under the VSS strap, for about 2 um each.

## Supply straps

VDDA and VSS reach the devices of every block on straps of their own, not on the
channels' tracks, and `layout/supply_resistance.py` measures the largest resistance from
each supply pin to a device's tap on the drawn geometry, with the kit's typical sheet and
via resistances (a device terminal counts as one node, a tie's contacts each as a tap on
the tie's resistive Metal1). The rows vdda_strap and vss_strap of each block's
configuration hold it to 2 ohms. The table gives the script's figures on the layout, from
the CI run of commit aa0ccd6, and for the core before its straps from the run of the
script on the core of commit 95e84ec.

In ramp_core every row on a supply has Metal2 to Metal4 over its tie and Metal5 and
TopMetal1 above them, joined by as many cuts as fit, and each source strip on the row's
supply is brought down to the tie on Metal1. The rows' TopMetal1 meets TopMetal2 spines,
which alternate VDDA and VSS over the rows. The level shifters, down-shifters and HV
gating have spines of their own, apart from those of the OTA, the switches and the
capacitor grid, so the shifters' edge currents do not flow in the ground at S2's source.
The two straps of each net meet only at its pin (checked by cutting the TopMetal2 at each
pin label, which leaves the shifters' metal and the analog metal apart), and the
shifters' supply tracks stay within their own channels to keep it so. The trim's dump
switches drain to VSS from a row on VDDA, so each has room beside it for a stack of its
own. The grid's guard ring is strapped up to Metal5 along its whole length and bridged
to the dummies' bottom plates. The four phase shifters lost their unused OUT drivers
(level_shifter_outb), 8 devices, because nothing reads ph1_hv to ph2e_hv.

| Block, net | Before the straps | Drawn | Worst tap, drawn |
|---|---|---|---|
| ramp_core, VDDA | 207.0 ohm | 1.849 ohm | tie of the S1 and S5 PMOS row |
| ramp_core, VSS | 286.0 ohm | 1.763 ohm | tie of the switch row |
| bias, VDDA | | 0.813 ohm | XCST's bottom plate |
| bias, VSS | | 0.927 ohm | a tie of the start-up row |
| buffer, VDDA | | 0.680 ohm | a PMOS strip of the VDDA row |
| buffer, VSS | | 1.001 ohm | the left dummy of the NMOS row |

The benches extract capacitance only, so no bench sees the straps' resistance. One design
run of the supply bench at typ (`signoff sim tb/long_benches.toml supply_straps`, signoff
sim of 2026-12-26, all three blocks extracted) reaches ramp_core's VDDA and VSS pins
through resistors of the worst figures above. Before the straps (207.0 and 286.0 ohms,
core of commit 95e84ec) and after them (1.849 and 1.763 ohms):

| Core | Code 127 at 3.0 V, 3.6 V | Shift | Step at 3.0 V, 3.6 V | Step change over 127 steps | Wake's edge peak, charge |
|---|---|---|---|---|---|
| before the straps, through 207.0 and 286.0 ohms | 1.6559 V, 1.6546 V | 0.129 LSB | 9.8887 mV, 9.8785 mV | 0.130 LSB | 350 uA, 16.0 pC |
| with the straps, through 1.849 and 1.763 ohms | 1.6632 V, 1.6622 V | 0.098 LSB | 9.9458 mV, 9.9379 mV | 0.100 LSB | 407 uA, 16.5 pC |

A lumped resistor is the worst tap's path for every device at once, so the first row is
a bound. It still shows the old trunks costing 7 mV at code 127 (the level falls as the
core's own current lifts its ground) and a third more supply shift. With the straps the
levels and steps are within 0.1 mV and 0.001 mV of the supply bench without resistors
(CI run of commit 7b06753, typ, 0.098 LSB).

