# gadwall-ramp datasheet

gadwall-ramp sets a stimulus amplitude by counting equal packets of charge into an
integrator. After EN rises it resets the output to VRST (0.400 V), then adds one step of
(Cs / Cf) x VREF = 250 fF / 8 pF x 0.320 V = 10.0 mV per clock until it has made CODE
steps, and holds. The step does not depend on VDDA, so the held level stays within 1 LSB
(10 mV) as the battery sags from 3.6 to 3.0 V. The OTA's offset has a 4-bit trim.

The stepping core is drawn and simulated from its extraction (capacitance only), with the
schematic bias, buffer and logic around it. Most figures come from the CI run of commit
62eade6 at typ (tt, 3.3 V, 1.2 V, 27 C), slow_cold (ss, 3.0 V, 1.08 V, -20 C) and fast_hot
(ff, 3.6 V, 1.32 V, 70 C). `scripts/plot_datasheet.py` draws the plots from its folder. The bias
and buffer blocks have since been drawn as well, and the README's results table gives every row on
the three extractions, from a later CI run.

## Pins

| Pin | Direction | Level | Function |
|---|---|---|---|
| VDDA | supply | 3.0 to 3.6 V | cell supply |
| VSS | supply | 0 V | the one ground, which ties the substrate |
| VDDD | supply | 1.08 to 1.32 V | logic rail |
| CLK | in | VDDD | conversion clock, 100 kHz |
| EN | in | VDDD | high converts and holds, low sleeps |
| CODE[6:0] | in | VDDD | target code, stable from before EN rises until DONE is high |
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

In ph1, S1 and S3 charge Cs between VREF and VRST. In ph2, S2 and S4 move its charge into
Cf through the OTA's input. EN low clears the controller at once, with or without a clock.
Its release passes a two-stage synchroniser on CLK, so RESET starts on the second or third
rising CLK edge after EN rises, and CODE is taken at that edge. The user cannot see that
edge (DONE is low in both SLEEP and RESET), so CODE must be held from before EN rises
until DONE goes high. A CODE change that meets the capture edge can be taken as any mix of
old and new bits. Code N takes 3 + N clocks from the first RESET edge plus the last step's
settling.

Hold EN low until both VDDA and VDDD are up. With VDDA up and VDDD absent, the sleep level
shifters keep every switch in its SLEEP position, so VDDA draws only leakage and VREF is
never tied to VSS.

## Transfer function

    OUT = VRST + Vzero + CODE x (Cs / Cf) x (VREF + Vos)

Vos is the OTA's offset, trim included. It enters every step because the top plate of Cs
sits at VRST in ph1 and at the OTA's input, VRST + Vos, in ph2. Vzero is the zero-code
error, made of both offsets (OTA and buffer) and the charge S5 leaves as it opens. The
extracted core steps 0.5 to 0.7% short of 10.0 mV, because the wiring adds about 52 fF
from the OTA's input to int across Cf (gadwall-ramp verification runs, The extracted core
against the schematic). Ramp, match and droop benches, CI run of commit 62eade6, extracted
core:

| Figure | typ | slow_cold | fast_hot | Limit |
|---|---|---|---|---|
| mean step, codes 0 to 127 | 9.945 mV | 9.954 mV | 9.932 mV | |
| code-127 level | 1.6633 V | 1.6644 V | 1.6617 V | |
| largest \|DNL\| | 0.009 LSB | 0.006 LSB | 0.012 LSB | 0.5 LSB |
| first RESET edge to within 0.25 LSB of code 127 | 1.2958 ms | 1.2960 ms | 1.2958 ms | 1.35 ms |
| code 85 against 1.250 V | 0.42 LSB | 0.35 LSB | 0.53 LSB | 2 LSB at typ |
| transfers counted at code 85 | 85 | 85 | 85 | exactly 85 |
| droop, code 127 over 1 ms of hold (bench phases) | 0.0000 LSB | 0.0001 LSB | 0.0007 LSB | 0.5 LSB |

![A code-127 conversion at typ](datasheet_conversion.png)

![DNL against code](datasheet_dnl.png)

The first step is the largest at every corner, and every other is within 0.0005 LSB.

## Supply

The supply bench converts code 127 at VDDA 3.0 V and at 3.6 V, then sags VDDA to 3.0 V in
the hold. CI run of commit 62eade6, extracted core, logic co-simulated:

| Figure | typ | slow_cold | fast_hot | Limit |
|---|---|---|---|---|
| code 127 at 3.0 V, at 3.6 V | 1.66345, 1.66248 V | 1.66418, 1.66332 V | 1.66250, 1.66136 V | |
| supply shift | 0.096 LSB | 0.086 LSB | 0.114 LSB | 1 LSB |
| change after the sag in hold | 0.0010 LSB | 0.0006 LSB | 0.0016 LSB | |

![Code-127 level against VDDA](datasheet_supply.png)

## Trim

TRIM adds 2.3 to 2.4 mV of OTA offset a code around 1000 (from -18.9 mV at 0000 to
+16.6 mV at 1111 at typical, ota_trim bench, schematic, signoff sim of 2026-12-25), and
raising the code raises OUT. The code is found once, at 27 C and 3.3 V, with a meter
between OUT and VRST, by the binary search that the trim bench makes:

1. Set CODE to 0, with EN and CLK low, VDDA at 3.3 V and the part at 27 C.
2. A reading is taken from sleep. Set TRIM, raise EN, give four rising CLK edges and stop
   CLK. RESET began on the second or third edge and lasts three clocks, so the part sits
   in RESET with S5 closed and the buffer released, and OUT rests at VRST plus both
   offsets. Read OUT (the bench reads it 18 us after the buffer's release) and take EN
   low.
3. Start from 0000. For each bit from TRIM[3] down to TRIM[0], set it on top of the bits
   kept so far, take a reading, and keep the bit if OUT is below VRST.
4. Unless the code is 1111, compare it with the code one above, reading that one if
   step 3 did not, and keep whichever puts OUT closer to VRST.
5. Store the code and apply it at every conversion.

For example, sample 10 at typ read -6.7 mV at 1000, +2.7 mV at 1100, -2.0 mV at 1010 and
+0.3 mV at 1011, and kept 1011. The trim bench makes that search on 10 mismatch samples at
each corner's process, then reads the code-0 level 28 us after S5 opens, at the corner's
temperature and supply, with the code found and with 1000. Trim bench, CI run of commit
62eade6, extracted core:

| Corner | zero_untrimmed, least to worst | zero_trimmed, least to worst | Codes found | Limit |
|---|---|---|---|---|
| typ | 0.030 to 0.637 LSB | 0.007 to 0.129 LSB | 0111 to 1011 | 1 LSB |
| slow_cold | 0.038 to 0.625 LSB | 0.015 to 0.130 LSB | 0111 to 1011 | 1 LSB |
| fast_hot | 0.016 to 0.642 LSB | 0.015 to 0.174 LSB | 0111 to 1011 | 1 LSB |

![Zero-code error before and after trim](datasheet_trim.png)

Each sample found the same code at all three process corners. The trimmed error holds the
RESET residual at 27 C (at most 1.0 mV), S5's charge and the drift to the corner.

### Gain error that trim brings

The OTA's offset enters every step as (Cs / Cf) x Vos, so an offset of 2.52 mV moves code
127 by 1 LSB. Trim nulls OUT in RESET, which holds the buffer's offset as well as the
OTA's, so the trimmed OTA is left with the opposite of the buffer's offset, and that moves
code 127. S5's charge is not trimmed, because the reading is taken before S5 opens, and it
stays in the zero-code error. The trim bench reads int in RESET, where the OTA is in unity gain and int
sits at VRST + Vos, at the corner and with the code found, and with 1000. Trim bench,
signoff sim of 2026-12-25, extracted core, on the 10 mismatch samples a corner of the CI
run of commit 62eade6 above, whose zero-code figures it repeated to every digit:

| Corner | OTA offset, 1000 | OTA offset, trimmed | Code 127 moved, 1000 | Code 127 moved, trimmed |
|---|---|---|---|---|
| typ | -6.42 to +2.45 mV | -1.07 to +2.40 mV | 0.37 to 2.55 LSB | 0.04 to 0.95 LSB |
| slow_cold | -6.20 to +2.48 mV | -0.85 to +2.12 mV | 0.38 to 2.46 LSB | 0.16 to 0.84 LSB |
| fast_hot | -6.61 to +2.40 mV | -1.43 to +3.18 mV | 0.36 to 2.62 LSB | 0.12 to 1.26 LSB |

So trim cuts the worst gain error that mismatch brings from about 2.6 to 1.3 LSB at code
127, and what stays follows the buffer's offset. The step bench's untrimmed mismatch runs
spread the step over 9.92 to 10.17 mV at typ (schematic, gadwall-ramp verification runs, The
step under mismatch). These figures are on top of the extracted core's nominal
shortfall (code 127 6.7 mV low at typ, Transfer function).

## Power

Power bench, extracted core, logic as transistors. Conversion power is averaged over the
20 transfers of a code-20 conversion, sleep power over 400 to 600 us with CLK running.

| Corner | Conversion, VDDA + VDDD | Sleep, VDDA + VDDD | Sleep current, VDDA and VDDD | Run |
|---|---|---|---|---|
| typ | 48.10 + 0.13 = 48.23 uW | 0.08 + 19.66 = 19.74 nW | 0.024 nA, 16.4 nA | CI run of commit 62eade6 |
| slow_cold | 33.91 + 0.09 = 34.00 uW | 0.02 + 4.48 = 4.50 nW | 0.007 nA, 4.1 nA | power deck on KLU, by hand, 2026-12-25 |
| fast_hot | 66.46 + 0.72 = 67.18 uW | 3.94 + 513.29 = 517.23 nW | 1.09 nA, 389 nA | signoff sim of 2026-12-25 |

The limits are 100 uW and 100 nW at typical only. VDDD (the sg13g2 logic and the level
shifters' input stages) carries 99% or more of the sleep current, and at fast_hot its
leakage puts sleep power five times over the typical limit. `scripts/plot_datasheet.py`
averaged i(vvdda) and i(vvddd) from each run's waveform over the bench's windows and
checked the sums against its totals. At slow_cold the deck's operating
point failed on ngspice's default solver ('timestep too small' on vref), so the slow_cold
row was run on the KLU solver, which at typ gave the CI figures to 0.0001 nW. The power
deck has run on KLU since.

## Start-up and wake

The first RESET edge wakes the bias, whose start-up injects a bounded 2 to 3 uA. It
settles within 0.38, 0.74 and 0.48 us at typ, slow_cold and fast_hot (limit 15 us,
startup bench, schematic, CI run of commit 62eade6). In that clock the buffer is biased
and preset while OUT is held at VSS. OUT stays within 0.46 to 0.66 LSB of VSS, and VDDA's
current averaged over 100 ns peaks at 55 to 62 uA (13.5 to 19.2 pC in the first
microsecond). The level shifters' own edges draw 385 to 580 uA for a few nanoseconds, at
the wake and at every transfer (supply bench, CI run of commit 62eade6, extracted core).
Released on the second RESET edge, OUT rises to VRST without overshoot in about 2 us
(gadwall-ramp verification runs, Wake).

## Noise

ngspice has no periodic noise analysis and the kit's devices make no noise in transient,
so these figures are an estimate from .noise. The noise bench holds the core in ph1 and in
ph2 by DC levels on its phase pins (int near 1.0 V) and integrates the noise across Cs
from 1 kHz to 10 GHz. What is left on Cs as its switches open moves the step's charge, so
it reaches OUT scaled by Cs / Cf = 1/32. Phases and steps are added as independent. Noise
bench, signoff sim of 2026-12-25, extracted core:

| Figure | typ | fast_hot |
|---|---|---|
| kT/C of 250 fF | 128.7 uV | 137.7 uV |
| across Cs in ph1 (S1, S3) | 125.0 uV | 140.4 uV |
| across Cs in ph2 (S2, S4, OTA) | 188.7 uV | 212.0 uV |
| per step at OUT | 7.1 uV | 7.9 uV |
| code 127 at OUT | 80 uV | 90 uV |
| ph2 from 1 Hz to 1 kHz, not included | 28 uV | 30 uV |

In ph2 the OTA's noise at its input is sampled as S4 opens and makes about two thirds of
the variance, S4 and S2 most of the rest (per-device spectra of the typ run, integrated by
a script). So the estimate is above the 6 uV a step and 64 uV at code 127 of kT/C alone,
but under 0.01 LSB. Noise below 1 kHz, which moves every step alike, and the sample taken
as S5 opens are not included. Lone copies of S3 and of a bias resistor leg into 250 fF
gave 0.995 and 0.992 of kT/C in the same runs, so the kit's MOS and poly resistor models
make positive thermal noise. At slow_cold the bench's operating point failed.

## Model

model/gadwall_ramp.sv is a real-number SystemVerilog model of the whole part for system
simulation. It runs the RTL of the controller, delays each phase line by its level
shifter, and moves int at each transfer by

    int' = int + (Cs / Cf) (VREF_eff + Vos(int')) + Vos(int') - Vos(int)

where Vos(int) is the OTA's input offset at the level int has reached, trim included,
VREF_eff is VREF with the switches' charge per transfer, and OUT follows int through the
buffer's offset and gain. Its parameters come from block runs at each corner, written to
a file that the model reads with +params=FILE (without one it is ideal). The model bench
makes those runs and, at typ, a transistor ramp of its own to judge the model (bias,
extracted core and buffer with bench phases at 100 kHz). Model bench, CI run of commit
ba2b43d, extracted core:

| Figure | typ | slow_cold | fast_hot |
|---|---|---|---|
| Vos at 0.40 V, change to 1.76 V | 51 uV, -300 uV | 65 uV, -292 uV | 39 uV, -318 uV |
| S5's opening step | 0.33 mV | 0.24 mV | 0.44 mV |
| mean step over 16 transfers | 9.948 mV | 9.957 mV | 9.934 mV |
| end-point INL | 0.012 LSB | 0.012 LSB | 0.012 LSB |
| largest model minus transistors, codes 0 to 127 | 0.005 LSB | | |
| code-127 change from 3.0 to 3.6 V, model | 0.091 LSB | 0.081 LSB | 0.112 LSB |
| the same, supply bench | 0.096 LSB | 0.086 LSB | 0.114 LSB |

![Model against transistors at typ](model.png)
