# Step bench read the zero level before OUT had settled

**Seen in** the first CI run with ramp_core drawn (step bench in signoff/ramp_core.toml,
extracted core, schematic bias and buffer). OUT read 0.1 us before the first transfer was
8.4 mV below VRST at typ and moved by 1.1 mV from VDDA 3.0 to 3.6 V, and the mean step
came out at 10.49 to 10.56 mV. core_supply_shift read 0.57 to 0.97 LSB against its 1 LSB
limit. A run of the same core that saved int and OUT showed int back at VRST 0.3 us after
S5 opened, while the buffer was still climbing from a 14 mV dip at 0.4 us.

**Cause.** The bench phases put the first transfer half a 1 MHz period (0.5 us) after S5
opens, so the zero level was read while the buffer recovered from S5's opening kick. The
error entered every step through (top - zero) / 16, and with it the change over VDDA.
The real logic waits half a 100 kHz clock (5 us) there.

**Fix.** tb/gen_phases.py now starts the transfers half a reset clock (5 us) after S5
opens, like the logic, and the phase files were typed out again (droop, trim, step). The
same run then read OUT at 0.40039 V just before the first transfer at typ.
