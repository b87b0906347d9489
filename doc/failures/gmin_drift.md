# The integrator drifted between transfers

**Seen in** the first co-simulated 25-clock slice at slow_cold (schematic): after S5
opened at the end of RESET, OUT rose by 0.87 mV in 4 us before the first transfer,
and every step came out at 11.6 mV where the step bench, with the same core, gives
10.0 mV. The drift was linear, 0.16 mV a microsecond, which is 1.3 nA taken from vg
through Cf.

**Cause.** The whole-circuit decks set gmin=1e-10, one of the settings that once got
them through their power-up ramp. ngspice adds gmin across the devices' junctions, so
every node of the integrator carried conductances of 100 pS to its neighbours and
rails. With vg at 0.4 V and the rails 3 V away, a few of them add up to the nanoampere
seen. The droop bench, run at ngspice's default gmin of 1 pS, held to 0.001 LSB.

**Fix.** The shared conversion settings (tb/conversion.inc) leave gmin at its default.
The same slice then gave steps of about 10.02 mV and no drift between transfers, and the
co-simulated ramp at slow_cold in CI has a mean step of 9.994 mV.
