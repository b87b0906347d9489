# Dummy capacitors with floating top plates

**Seen in** the first LVS of the whole core: one cap_cmim more in the layout than in the
schematic, between VSS and a net with nothing else on it.

**Cause.** The ring of dummy units had its bottom plates (Metal5) bridged to each other and
taken to VSS, and its top plates (TopMetal1) bridged to each other but never taken down.
All 31 dummies then formed one capacitor from a floating net to VSS, which LVS kept,
because only a device with both terminals on one net is dropped as a shorted dummy.

**Fix.** Four via stacks from TopMetal1 to Metal5 at the ring's corners tie the dummies'
top plates to their bottom plates. LVS matched and the dummies drop out.
