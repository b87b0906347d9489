# The model's block runs found the wrong operating points at DC

**Seen in** the first cut of tb/model_blocks.sp (signoff sim of 2026-12-25 at typ,
schematic bias, OTA and buffer): an OTA offset of -154 mV at trim codes 8 to 15, where
codes 0 to 7 gave -18.9 to -2.3 mV in steps of 2.4 mV, and the buffer's output 0.37 V
below its input at 0.40 and 0.56 V of a DC sweep.

**Cause.** Each trim code was an operating point of its own, and the buffer was swept up
from VRST. The bias has a zero-current state, because its start-up acts through a
capacitor, and the buffer in unity gain one with OUT near VSS. At code 8, IOTA sat at
3.2 V (no current), and the operating point had fallen back to ngspice's transient one,
in which the servo's inductor does not short vg to its drive. Guessing the bias's nb and
pb moved the failure to other codes and to the OTA sweep.

**Fix.** The block runs step their levels in one transient, with VDDA rising in 5 us
so that the start-up acts: the trim code first (5 us a code), then the OTA's level and
the buffer's input (10 us a level), each read 0.1 us before the next step. Codes 0 to 15
then gave -18.92 to +16.63 mV in steps of 2.36 to 2.39 mV, and the buffer 4 uV at VRST,
in 3 s of CPU.
