# ngspice steps over a clock edge and the logic miscounts

**Seen in** the whole-circuit match bench at typ (tb/match.sp, schematic, before the
trim-net fix, which does not touch the logic): DONE rose after 19 transfers instead of
85, and OUT held at 0.590 V. In the power bench at typ, the first conversion to code 20
made 22 transfers; the second made 20.

**Cause.** A rerun of the match deck to 300 us with the controller's state saved showed
the down-counter at 67 before the CLK edge at 270 us and at 34, with the state in HOLD,
after it. ngspice had taken a single 0.96 ns step across that 0.5 ns edge, where the edge
before it got 138 time points in its first 3 ns. Every flip-flop then resolved its
clock edge inside one step and several took the wrong value. The same netlist counts
every code correctly in Icarus with the kit's Verilog cell models (a scratch run, not
committed), so the logic is sound and the transistor run is not.

**Fix.** The CLK source is now typed out as an explicit PWL (tb/gen_clock.py), which
gives every edge its own breakpoints. The 300 us rerun then counted 67, 66, 65, 64
through the edge that had failed, with at least 20 time points in the first 3 ns of
every rising edge, and the power bench in CI made exactly 20 transfers in both of its
conversions. No whole code-85 or code-127 conversion has finished with it yet.
