# Driver benches stopped at the changes between phases

**Seen in** the pulse and supply benches of the driver, WIDTH 32: 'timestep too small'
with 'trouble with node vvdda10#branch' (or another slice's VDDA or load branch) at
5.46 or 5.47 ms, the end of phase A or the start of phase B, at one corner or another,
and once at fast_hot Icarus's 'time reversal'. The WIDTH 1 runs passed.

**Cause.** Not traced to a device. At each change the H-bridge leaves ISRC open for about
8 ns (break-before-make), v2i's 2400 um output pair pulls it towards VDDA, and the next
switch closes within a nanosecond. The solver's current tolerance of 1 pA on the supply
branches is far below what moves there.

**Fix.** The driver's pulse benches take abstol = 1 nA and keep xtrtol = 4 as the
whole-circuit decks do. Variants run at the failing corner (supply bench, slow_cold):
abstol 100 pA still stopped; 1 nA, 100 pA without xtrtol, 100 pA with vntol 10 uV, and
maxord 2 passed; KLU stopped with Icarus's time reversal. 1 nA was taken because the
benches read currents of 10 uA and more. drv_leak, which reads nanoamperes, keeps 1 pA.
