# OUT overshoots VRST when the buffer wakes

**Seen in** the power bench at typ and the co-simulated ramp runs: in every RESET, one
clock after the OTA woke, OUT rose from VSS to 0.71 V (typ), 0.78 V (slow_cold) or
0.64 V (fast_hot) and came back to 0.40 V within about 1 us. A scratch bench of the buffer
and bias alone (schematic) (INP at 0.40 V through 1 kOhm, 2 pF load, the buffer's sleep released with
the bias already up) showed the same 0.714 V at typ.

**Cause.** In sleep the buffer held its first-stage output n1 at VSS. On waking, the
first stage saw OUT 0.4 V below INP and kept n1 low, and XM6 charged OUT with XM5 off.
When OUT reached INP, n1 still had to climb about 0.5 V to XM5's working level, and XCC
carried that climb onto OUT (3 pF against the 2 pF load). With a 2 uA tail the Miller
slew (2 uA / 3 pF) asked XCC for more current than XM6 could spare after charging the
load, so XM5 turned off in any rising slew, whatever n1 started at.

**Fix.** The buffer now wakes in two steps on two lines. The OTA's sleep line powers its
bias, and the buffer's own line (one clock later) holds OUT at VSS and ties n1 to the
mirror's diode n3 until it falls, so n1 starts at its working level. The tail went from
2 uA to 1 uA, so the slew (0.33 V/us) leaves XM5 conducting on the way up, and XM5 went
from 3 to 6 times XM3 to keep the systematic offset at zero. In the same buffer bench
OUT then rises without overshoot and is within 1 mV of 0.40 V 2.0 us (typ), 2.7 us
(slow_cold) and 1.6 us (fast_hot) after the wake. With the preset alone and the 2 uA
tail it still overshot by 50 mV at typ. The buffer's phase margin went from 75 to 83.5
degrees at typ with the halved first-stage gm.

In the whole circuit (wake run, co-simulated logic, schematic, this session) the highest
OUT in RESET after a code-127 hold and two clocks of EN low was 0.40024 V (typ),
0.40039 V (slow_cold) and 0.40013 V (fast_hot), which is the settled zero level.

The slower buffer (unity-gain frequency 0.60 MHz at typ, from 1.2 MHz) showed up in the
step bench, which makes its 16 transfers at 1 MHz and read the top level 0.1 us before
the next step. The mean step read 9.94 mV where the old buffer gave 10.03 mV. Read 10 us
into the hold, it is 10.03 mV with either buffer, so the bench now reads it there.
