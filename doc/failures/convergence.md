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
- in the whole-circuit benches, VDDA and VDDD ramped in 2 us: the match deck stopped at
  0.5 us with 5 us ramps and with a 20 us VDDA ramp, and passed with 1 us and 2 us ramps;
- gear integration with reltol=1e-4, and gmin=1e-10 where the logic is present.

The supply pins therefore have no source impedance in the benches, which is written in
the fixtures.
