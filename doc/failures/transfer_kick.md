# Transfer kick drove int out of the OTA's range

**Seen in** the whole-circuit match bench at typ (tb/match.sp, schematic), which stopped
with 'timestep too small' about 180 ns after the fifth transfer began, and in the droop
bench at typ about 200 ns into a transfer. The OTA's own transfer check had already
shown int dipping to about 0.23 V at each transfer.

**Cause.** When S2 pulls Cs's bottom plate from VREF to VSS, the 80 fC step lands on vg.
Cf ties vg to int, and int had only about 150 fF to ground, so both nodes fell together
by about 0.17 V. That is below the 0.38 V the OTA's NMOS cascode and sink need, so the
output stage left saturation and recovered slowly and nonlinearly, which is a DNL risk
as well as a numerical one.

**Fix.** A 2 pF cap_cmim from int to VSS in ramp_core. The kick is then about 35 mV, and
the OTA's load only makes the loop more dominant-pole (ota_loop re-run with the load in
both configurations). The cut match deck that stopped at 105 us without it ran past
140 us with it, at typ.
