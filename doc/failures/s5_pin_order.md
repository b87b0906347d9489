# S5's int-side NMOS wired gate to source

**Seen in** the first whole-circuit slice at slow_cold (tb/ramp.sp cut to code 10 and
250 us, schematic). During RESET the integrator output sat 13.6 mV below VRST while vg
was correct, and the trim search picked code 13 instead of 8 on a nominal sample.

**Cause.** The device line of XS5N in ip/switch_array.sp listed its pins as
`INT s5mid g5s`, so the gate sat on the T-switch's middle node and the source on the
VDDA-level gate line. About 4.5 uA flowed from g5s into int through the 3 kOhm of the
series path, and the OTA held vg at VRST with int 13.6 mV lower.

**Fix.** Pins in d g s b order, `INT g5s s5mid VSS`. The trim bench deck at typ, nominal
models, then gave int at 0.40002 V in RESET with code 8.
