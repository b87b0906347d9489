# ngspice stops with 'timestep too small' on bench-driven nodes

**Seen in** the whole-circuit and block benches at every corner: ngspice gave up with
'Timestep too small ... trouble with node' clk, en, vref, vrst, sleep or vdda, at clock
edges or during the power-up ramp.

**Cause.** Not fully found. Some of the stops at clock edges may share the cause of the
skipped clock edge (its own note), which the explicit PWL clock removes. Each failure sat on a node fed from a bench source through a
resistor, at an edge that swept the kit's PSP devices slowly through a regenerative
transition (a flip-flop's clock input, a level shifter's latch) or while VDDA was below
about 1 V. Looser tolerances (reltol 1e-3 or 5e-3, trtol 20 to 30, cshunt, rshunt) made
it worse, not better.

**Fix.** What made the runs finish:
- the logic's CLK and EN edges at 0.5 ns, where 5 ns edges failed;
- bench phase edges at 1 ns;
- VREF and VRST ramped after VDDA is up (6 to 8 us), where ramping them with VDDA failed
  in the trim deck;
- 2 pF of decoupling at the VREF and VRST pins, where 20 pF failed at typ at a clock
  edge in the ramp, supply and power benches (the supply deck cut to 200 us passed with
  2 pF and failed at 165 us with 20 pF, and with 100 Ohm of source resistance);
- VDDA and VDDD driven stiff at the pins, because 1 Ohm of source resistance failed on
  vdda;
- gear integration with reltol=1e-4.

The supply pins therefore have no source impedance in the benches, which is written in
the fixtures.

## The whole-circuit decks at power-up

The whole-circuit decks first ramped VDDA and VDDD in 2 us from 0 V, after 5 us and
20 us ramps had failed. That still depended on the code and the stop time: the match
deck with only CODE changed stopped at about 1 us on vref at typ and at slow_cold, and
the supply deck stopped at 0.26 us at typ.

The decks now start with both rails up and EN low (tb/top_fixture.inc), so power-up is
left to the startup bench and the supply-order run. A bare operating point in that
state failed too, at one corner or another and depending on the code, because SLEEP
leaves nodes between devices that are all off: both plates of Cs, and the inner nodes
of the sleeping bias (nk, no1, no2), OTA (tail, pa, pb, pfoot, fa, fb, nfoot, nfoot2)
and buffer (tail). The fixture holds each of them with .ic where it rests in SLEEP,
which ngspice applies to the operating point only. The power deck (code 20) still
failed at typ, on vref, until S1's gates were held as well. Removing S1's PMOS also let
it converge, so the trouble sits around that device, but the model was not taken
apart. The fixture therefore also holds every switch gate at the level that SLEEP
drives it to.

For a while the decks also set rshunt=1e12 (1 TOhm from every node to ground), which
the match deck's operating point at slow_cold needed before the switch gates were held.
It did harm elsewhere: it loaded VDDA with 1 TOhm at every node (1.8 nA, a fifth of the
power bench's sleep figure), it moved the power bench's co-simulated code-20 level by
0.39 mV, and it made two runs stop with 'timestep too small' on vref 8 ns after a
rising CLK edge, where S1 closes onto a bottom plate that has floated since S2 opened:
the transistor match deck at typ at 600 us (before the gates were held), and the
co-simulated code-127 deck at typ at 365 us. The second is repeatable: the same deck
without rshunt runs through, and itl4 of 40 or 100 does not help. No deck sets rshunt
now.

With the final fixture and no rshunt, operating points tried alone converged by gmin
stepping, or directly, for the co-simulated deck at codes 0, 1 and 127 at each corner
and at the supply bench's starting VDDA of 3.0 V at typ and fast_hot, for the power
deck at typ and slow_cold, and for the match deck at each corner.

## The block fixture's benches at power-up

The step bench (tb/step.sp), run from the block fixture's power-up ramp on 10 fixed-seed
mismatch samples at typ, stopped with 'timestep too small' on vref or ph1 at 1.6 to
2.4 us in 3 of them. The trim search from the same ramp stopped in one to three of its
runs in three of eight samples at the crossings, and its retry with another maximum
step carried them. Both now start with the rails and references up and the core
asleep, from tb/core_start.inc, whose .ic lines hold the sleeping nodes as above. The
step bench then finished all 10 samples, and the trim search gave the same figures at
typ on two samples (signoff sim, schematic, 2026-12-25).

## The match bench at a looser tolerance

To fit CI, the match bench was run on KLU at relative tolerances of 2e-4 and 3e-4 at
slow_cold (schematic, signoff sim, 2026-12-25). At 2e-4 it stopped with 'timestep too
small' on vref at 0.72001 ms, 10 ns after a rising edge of the clock source; at 3e-4
it finished at all three corners, and again in the CI run of commit d322615.
Whether a tolerance passes here is not monotonic, so the bench keeps 3e-4, the setting
that was run at every corner.

## Holds at the sleep levels

To start the decks without a jump (Design review of the gadwall-ramp plan, third round,
R20), the OTA's tail and folding nodes were held where 20 us of sleep leaves them
(0.585 VDDA) instead of at VDDA and VSS, and the buffer's tail at 0.3 V instead of VDDA.
In the CI run of commit cf58b76 every co-simulated deck and the match bench found their
operating points, but the power bench at typ (transistor logic, code 20) did not: gmin
stepping, source stepping and the transient operating point all failed, 'trouble with
node vref'. Holding the OTA's trim nodes as well, at the folding level or at their own
sleep level, more Newton iterations (itl1=500), 50 gmin or source steps, and holding
vref and vrst did not help (1 us slices of that deck by hand). With only the buffer's
tail moved and the OTA's holds back at VDDA and VSS, the power deck and the ramp, match
and both supply decks at every corner found their operating points, and tb/conversion.inc
states the settle that this leaves on int (back within 1 mV in 0.08 us).

## The power deck at slow_cold

Run at slow_cold for the datasheet (signoff sim of 2026-12-25), the power deck stopped at
its operating point after 43 s ('timestep too small' on vref, after gmin and source
stepping) on ngspice's sparse solver. With `.options klu` it converged and ran in
15.0 minutes, and at typ KLU gave the CI figures of the sparse solver (48.2304 uW,
19.7426 against 19.7425 nW, wake 0.462 LSB and 50.30 uA). The deck has run on KLU since,
as the match bench does. The noise bench stops the same way at slow_cold, and KLU breaks
.noise, so it stands in signoff/pending.
