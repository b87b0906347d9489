# gadwall-ramp datasheet

gadwall-ramp sets a stimulus amplitude by counting equal packets of charge into an
integrator. After EN rises it resets the output to VRST (0.400 V), then adds one step of
(Cs / Cf) x VREF = 250 fF / 8 pF x 0.320 V = 10.0 mV per clock until it has made CODE
steps, and holds. Code 127 lands at 1.670 V. The step does not depend on VDDA, so the
held level stays within 1 LSB (10 mV) as the battery sags from 3.6 to 3.0 V.

This sheet describes the first version. The stepping core is drawn, and the bias,
buffer and logic are still schematic. Each figure below says whether it comes from the
schematic or the extracted core (see the README for the runs).

## Pins

| Pin | Direction | Level | Function |
|---|---|---|---|
| VDDA | supply | 3.0 to 3.6 V | cell supply |
| VSS | supply | 0 V | the one ground, which ties the substrate |
| VDDD | supply | 1.08 to 1.32 V | logic rail |
| CLK | in | VDDD | conversion clock, 100 kHz |
| EN | in | VDDD | high converts and holds, low sleeps |
| CODE[6:0] | in | VDDD | target code; must be stable from before EN rises until DONE is high |
| TRIM[3:0] | in | VDDD | OTA offset trim, offset binary, 1000 adds no offset |
| VREF | in | 0.320 V | step reference |
| VRST | in | 0.400 V | zero level and integrator common mode |
| OUT | out | 0.40 to 1.67 V (1.74 V at full trim) | buffered output into 2 pF |
| DONE | out | VDDD | high while OUT holds the code |

## Operation

| State | Length | Switches | Bias, OTA | Buffer | DONE |
|---|---|---|---|---|---|
| SLEEP (EN low) | until EN rises | S5 closed, all others open | off | off, OUT at VSS | 0 |
| RESET | 3 clocks | S5 series closed, ph1 | on | biased with OUT held at VSS for the first clock, then on | 0 |
| STEP | CODE clocks | ph1 while CLK is high, ph2 while low | on | on | 0 |
| HOLD | until EN falls | ph1 | on | on | 1 |

EN low clears the controller at once, with or without a clock. Its release passes a
two-stage synchroniser on CLK, so RESET starts on the second or third rising CLK edge
after EN rises. CODE is taken at that edge, the first of RESET. Because the user cannot
see that edge (DONE is low in both SLEEP and RESET), CODE must be held from before EN
rises until DONE goes high. A CODE change that meets the capture edge can be taken as
any mix of old and new bits.

The first RESET edge wakes the bias, whose start-up injects a bounded current of 2 to
3 uA, so that its outputs reach their working currents within 0.38 to 0.74 us (startup
bench, schematic) without overshooting them more than about twofold. In that first clock
the buffer is biased while OUT is still held at VSS and its first stage is preset to its
working point: OUT stays within 0.46 to 0.66 LSB of VSS, and VDDA's current, averaged
over 100 ns, peaks at 55 to 62 uA (13.5 to 19.2 pC in the first microsecond) at the three
corners (supply bench, extracted core, CI run of commit 62eade6). The level shifters'
own edges draw 385 to 580 uA for a few nanoseconds each (same run), at the wake and at
every transfer. The buffer is released on the second RESET edge, and OUT rises to VRST without
overshoot in about 2 us (doc/verification.md).

From the first RESET edge, code 127 takes 3 + 127 clocks, 1.300 ms at 100 kHz, plus the
last step's settling.

## Power-up

Hold EN low until both VDDA and VDDD are up. With VDDA up and VDDD absent, the sleep
level shifters rest in their sleep state and keep every switch in its SLEEP position,
so VDDA draws only leakage and VREF is never tied to VSS.

## Trim

TRIM adds 2.3 to 2.4 mV of OTA offset a code around 1000 (from -18.9 mV at 0000 to
+16.6 mV at 1111 at typical; ota_trim bench, schematic, signoff sim of 2026-12-25).
Raising the code raises OUT. The trim moves the zero level and, because the OTA's
offset also enters every step, the step by up to 6% (18.9 mV against VREF's 320 mV).
The trim procedure with offsets before and after trim is to follow.
