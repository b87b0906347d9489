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

**Fix.** Not found yet. The CLK source is an ngspice PULSE, which places its breakpoints
itself. A clock typed out as an explicit PWL is being tried. Until a whole-circuit run is
shown to resolve every edge, its functional figures (steps, levels) are not trusted.
