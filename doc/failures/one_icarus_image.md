# Two co-simulated controllers in one deck

**Seen in** a first try of the whole-circuit decks with the driver in the top, where each
controller had its own co-simulation wrapper (ramp_ctrl's and stim_ctrl's, each with its
own Icarus image). A two-instance test deck of two small modules gave the same: the second
d_cosim instance printed 'This VVP simulation has already run and can not be reused' at
every call and its outputs never moved.

**Cause.** d_cosim's Icarus shim loads the VVP runtime once in the ngspice process, and
that runtime runs one simulation.

**Fix.** The top holds one logic instance, gadwall_logic (rtl/gadwall_logic.sv), with
ramp_ctrl and stim_ctrl inside. The whole-circuit benches take it mapped in one piece,
as transistors (build/logic/gadwall_logic.sp) or as one Icarus image through
tb/logic_cosim.inc. Each controller is still mapped on its own for its reset test and
its flow, and the driver's own benches co-simulate stim_ctrl alone, one image a deck.
