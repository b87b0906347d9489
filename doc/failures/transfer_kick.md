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

**Fix.** A 1 pF cap_cmim from int to VSS in ramp_core, which holds the kick near 57 mV,
and the OTA's bias doubled to 2 uA (four output units in the bias block) so that the
loaded loop still settles a transfer within the 0.46 us of the droop bench's 1 MHz steps.
ota_loop then gave 86 to 87 deg and 1.7 MHz unity gain in transfer, and an output
sink margin of 16 to 26 mV at 0.38 V, at all three corners (schematic). The match deck
cut to 160 us, which stopped at 105 us without the load, ran past 140 us with 1 pF and
with 2 pF at typ, the OTA still at 1 uA; both were stopped there to free the cores.
