# gadwall-ramp verification runs

The runs behind the README's results that CI does not make, and the history of CI's run
time. Each figure names its run and says whether it comes from the schematic or the
extracted core. Rows that CI judges are in the README.

## The extracted core against the schematic

The extracted core is a little lower in gain. Code 127 lands at 1.6633 V (typ),
1.6644 V (slow_cold) and 1.6617 V (fast_hot) in the ramp bench against 1.6693 to
1.6694 V on the schematic, with mean steps of 9.945, 9.954 and 9.932 mV, and code 85 at
1.2458 V in the match bench at typ, still after exactly 85 transfers at every corner. The
wiring adds about 52 fF from vg to INT over the 32 units of Cf, where Cs gains 1.1 fF,
and the tracks and trunks add 7 fF from INT to Cs's top plate, which acts as feedback
during each transfer. The smallest gaps between overlapping phase gates are 13.3, 16.3
and 11.6 ns in the ramp bench (typ, slow_cold, fast_hot; 5.8 to 7.2 ns on the
schematic), because the gate lines now carry their wires, 140 to 200 fF each.

On the extraction the step depends on VDDA more than on the schematic: in the supply
bench the mean step is 9.948 mV at 3.0 V and 9.940 mV at 3.6 V at typ (9.941 and 9.932
at fast_hot), so code 127 moves by 0.96 and 1.14 mV, where the schematic moved by
0.09 to 0.11 mV. The step bench gives 0.06 to 0.12 LSB on the drawn core
(core_supply_shift), close to the 0.118 LSB it gave at typ on the schematic, where the
two benches had disagreed (R10 in doc/design_review.rst). Both stay near a tenth of the
1 LSB limit; which stray carries the supply dependence was not traced. The sag in hold
moves OUT by 0.006 to 0.015 mV. These figures are from the CI run of commit 717be8a;
that of commit 62eade6, after the bias start-up fix, gave the same levels, steps and gaps
to within 0.1 mV, 0.001 mV and 0.05 ns.

## The decks' start

Every whole-circuit deck starts with both rails up and EN low, and holds, for the
operating point only, the nodes that SLEEP leaves between devices that are all off
(tb/conversion.inc). Those holds put the OTA's and the buffer's tails at VDDA and the
OTA's folding nodes at VSS, which is not where SLEEP leaves them, so as the holds
released int fell from 0.40 to 0.15 V and OUT to -0.10 V within 2 ns, and came back
within about 1 us (Design review of the gadwall-ramp plan, third round, R20). The supply
deck also held them at the corner's VDDA while it started at 3.0 V.

Slices of the first 20 us, run by hand on 2026-12-25 (extracted core): the "before" rows
and the row with every hold at its sleep level are the ramp deck of a signoff sim run
folder of the drawn core of commit 717be8a, its corner set by hand; the committed-hold
rows are the decks of the CI run of commit cf58b76 with their holds set as committed in
commit 62eade6. After 20 us of sleep the OTA's tail and folding nodes
rest at 1.78, 1.93 and 2.09 V (slow_cold, typ, fast_hot), its top sources 35 and 110 mV
below VDDA, the buffer's tail at 0.43, 0.28 and 0.13 V, and the OTA's trim nodes at
about 1.05 V and at the folding level (typ).

| First 20 us, largest departure from the sleep levels | slow_cold | typ | fast_hot |
|---|---|---|---|
| int, every hold at VDDA or VSS (before, ramp deck) | 203.8 mV | 259.5 mV | 319.5 mV |
| OUT, before | 87.2 mV | 101.8 mV | 111.4 mV |
| VDDA current, before | 171 uA | 211 uA | 252 uA |
| int, every hold at its sleep level (ramp deck) | 0.000 mV | 0.002 mV | 0.048 mV |
| int, the buffer's tail at 0.3 V, the OTA's holds as before (committed; ramp, match, power and both supply decks) | 57.3 to 67.9 mV | 60.6 to 71.7 mV | 64.4 to 76.0 mV |
| time until int is back within 1 mV of 0.40 V, committed holds | 0.066 us | 0.063 to 0.079 us | 0.065 to 0.069 us |
| OUT, committed holds | 0.56 to 0.67 mV | 0.67 to 0.80 mV | 0.81 to 0.96 mV |
| VDDA current, committed holds (the first 6 ns) | 142 to 219 uA | 140 to 213 uA | 138 to 209 uA |

With every hold at its sleep level, int and OUT kept within 0.05 mV over the first 20 us
in the co-simulated decks and the match decks, but the power deck's operating point at
typ (transistor logic, code 20) failed in the CI run of commit cf58b76, and again with
the OTA's trim nodes held as well, at their sleep levels or at the folding level, and with
more Newton iterations or source steps. Moving only the buffer's tail, which removed the
kick on OUT, every deck tried found its operating point. So the OTA's holds stay where
they were, and tb/conversion.inc states the settle instead: int is back within 1 mV of
0.40 V within 0.08 us, and every figure skips the first 1 us (none is taken before EN
rises at 32 us; the power bench's sleep window starts at 400 us).

## Two views of the logic

The power bench's first conversion (code 20, typ) was run with the two commands of
`make views`, once with the logic as transistors and once co-simulated, from the same
deck. Schematic. The transistor figures are those of the power bench in the CI run of
commit d322615 (schematic core), and the co-simulated ones are from an earlier design run of
`make views` (it set rshunt to 1e30 Ohm, a conductance of 1e-30 S, which the committed
deck leaves out).

| Figure | Transistor logic | Co-simulated logic |
|---|---|---|
| transfers | 20 | 20 |
| held level | 0.600322 V | 0.600324 V |
| held level against 0.600 V | 0.0322 LSB | 0.0324 LSB |
| smallest gap between overlapping phase gates | 6.385 ns | 6.393 ns |

The held levels differ by about 0.0002 LSB. The gaps differ by 8 ps. At the boundary the
co-simulated phase lines leave kit buffers (sg13g2_buf_1), where the transistor
netlist has the mapped gates, so the edges that reach the level shifters are not the
same.

## The DAC macro and the top level

The specification's rows but power are judged on the DAC macro (ip/gadwall_dac.sp): the
top level's ramp_core, bias and buffer, wired as in the top (tests/test_tops.py compares
the two netlists' instances), with ramp_ctrl alone as its logic, the bias's driver branch
switched off and IDRV held at VDDA through 10 kohm, as v2i's sleep switch holds it in the
top (tb/dac_fixture.inc). ramp, supply and match run on it. The power rows, the driver's
whole chain and the design runs on the top level (codes, wake, supply order,
power_cosim) keep the top level, with gadwall_logic as transistors or co-simulated. In
those benches the driver sleeps throughout, and it reaches the DAC through three things:
v2i's input gate on OUT, its own leakage on VDDA, and the bias's branch switch, which is
off while it sleeps. The macro leaves out the first two. The first is a gate of a 20 x 2
um HV PMOS beside the 1.3 pF cmim load and the buffer's output; the second counts only
in the power rows, which keep the top level. The reason is CI's time
(doc/failures/ci_time_driver.md).

Figures of the benches that moved to the macro, three extractions, co-simulated ramp_ctrl,
from CI runs on clean clones: the top level with the driver asleep (commit 72d2180, whose
slow_cold runs did not end) against the DAC macro (commit 776161c).

| Figure | top level, typ | macro, typ | top level, fast_hot | macro, fast_hot | macro, slow_cold |
|---|---|---|---|---|---|
| dnl | 0.009 LSB | 0.009 LSB | 0.012 LSB | 0.012 LSB | 0.006 LSB |
| ramp_time | 1.2959 ms | 1.2959 ms | 1.2958 ms | 1.2958 ms | 1.2961 ms |
| supply_shift | 0.099 LSB | 0.098 LSB | 0.117 LSB | 0.116 LSB | 0.091 LSB |
| wake_departure (supply bench) | 0.59 LSB | 0.59 LSB | 0.68 LSB | 0.68 LSB | 0.47 LSB |

The sleeping driver moved supply_shift by 0.001 LSB and nothing else at the printed
precision. Against the CI run of commit aa0ccd6, before the driver and before the bias
was redrawn with its driver branch, the macro's figures agree within 0.02 LSB
(wake_departure at fast_hot, 0.70 LSB then) and 0.1 uA of wake current.

## Codes

`make codes` converts a list of codes at typ with the co-simulated logic and prints
the transfers counted through five clocks of hold and the held level's error against
0.400 V plus the code in LSB. Schematic, from an earlier design run of `make codes`:

| Code | Transfers | Held level | Error | Smallest phase gap |
|---|---|---|---|---|
| 0 | 0 | 0.40044 V | 0.044 LSB | |
| 1 | 1 | 0.41043 V | 0.043 LSB | 6.39 ns |
| 2 | 2 | 0.42042 V | 0.042 LSB | 6.39 ns |
| 85 | 85 | 1.24980 V | 0.020 LSB | 6.39 ns |
| 127 | 127 | 1.66933 V | 0.067 LSB | 6.39 ns |

Codes 0 and 1 ran in an earlier copy of the deck whose clock source stopped at 1.4 ms,
which is the same source over their whole run. Code 0's figures were taken afterwards
from its waveform by the current tb/measure.py, because the one of that run still asked
a code-0 conversion for a phase gap and failed.

Design runs with no row, schematic, at typ, each rerun by `signoff sim` on 2026-12-25
with the figures below. They are benches of the sign-off configuration, but `signoff
run` runs only benches that a row needs, so they run by `make bench BENCH=step
CORNER=typ` (likewise ota_trim and level_shift):

| Run | Figure |
|---|---|
| step (tb/step.sp): mean step over 16 transfers at VDDA 3.0, 3.3, 3.6 V | 10.033, 10.037, 10.042 mV |
| step: change from 3.0 to 3.6 V, scaled to 127 steps | 0.118 LSB |
| ota_trim: offset at TRIM 1000, and at 0000 and 1111 | 0.05 mV, -18.9 mV, +16.6 mV |
| ota_trim: change of the code-1000 offset from VDDA 3.0 to 3.6 V | 0.012 mV |
| level_shift: delay up and down, static VDDA current | 0.69 ns, 4.6 ns, 1.3 pA |

![A co-simulated conversion at typ](doc/conversion.png)

The plot is from `make conversion` (schematic, typ): OUT over the whole code-127
conversion, DONE and the reset line, and the four switch gates at the third transfer's
falling CLK edge and the rising edge after it.

## Mode changes

These runs are kept out of CI (tb/long_benches.toml and tb/crossings.toml) and run by
make targets. The wake after a code-127 hold and the supply order were rerun on the
extracted macro (bias, buffer and ramp_core drawn, the core with its supply straps),
signoff sim of 2026-12-26, with `make wake` less its 10 ms run and `make supply_order`,
once before the core's straps and once after.
The tables give those runs first. The older figures below them are from the schematic
core, run on 2026-12-24 before the bias start-up was bounded
(doc/failures/wake_pulse.md).

### Wake

The buffer used to wake with its first stage at VSS, and OUT overshot VRST by about
0.3 V for a microsecond in every RESET (0.71 V at typ, 0.78 V at slow_cold, 0.64 V at
fast_hot in the ramp runs). It is now biased one clock before it is released, with OUT
held at VSS and its first stage preset to its working level (doc/failures/buffer_wake.md).
`make wake` converts code 127, holds, takes EN low for two clocks, wakes and converts
code 127 again, with the logic co-simulated. The highest OUT while the reset line is
high is given against VRST (0.400 V).

On the extracted macro the wake figure is the largest departure of OUT in RESET (from
VSS in the preset clock, above VRST after the release), with VDDA's current averaged over
100 ns in RESET's first microsecond, its sample peak at the level shifters' edges and the
charge drawn there:

| Corner | Departure after the hold, first conversion | VDDA current, 100 ns average | Sample peak, charge | Held level before and after | Transfers after |
|---|---|---|---|---|---|
| typ | 0.471, 0.488 LSB | 53.4 uA | 338 uA, 14.6 pC | 1.66301 V, 1.66301 V | 127 |
| slow_cold | 0.276, 0.279 LSB | 42.1 uA | 253 uA, 10.3 pC | 1.66418 V, 1.66418 V | 127 |
| fast_hot | 0.682, 0.704 LSB | 66.8 uA | 439 uA, 20.4 pC | 1.66140 V, 1.66140 V | 127 |

On the macro before the core's straps, with the four phase shifters' unused drivers still
in, the same run gave departures within 0.002 LSB of these, 100 ns averages of 50.5,
40.4 and 62.7 uA and sample peaks of 407, 259 and 580 uA (typ, slow_cold, fast_hot). With
the drivers gone and the straps drawn the peak fell by 2 to 24% and the average rose by
4 to 7%. The two changes were not run apart.

Every wake after the hold comes back with 127 transfers, and the held levels before and
after EN's pulse agree within 0.0001 LSB, so the drawn bias starts at every corner. The
departures stay within the 1 LSB of the own row wake_departure. The older runs on the schematic core:

| Run | Highest OUT in RESET after the hold | Same, first conversion | Held level before and after | Transfers after |
|---|---|---|---|---|
| typ | 0.40024 V (0.024 LSB) | 0.024 LSB | 1.6693 V, 1.6693 V | 127 |
| slow_cold | 0.40039 V (0.039 LSB) | 0.039 LSB | 1.6695 V, 1.6695 V | 127 |
| fast_hot | 0.40013 V (0.013 LSB) | 0.013 LSB | 1.6692 V, 1.6692 V | 127 |
| fast_hot, 10 ms of sleep | 0.40013 V (0.013 LSB) | 0.013 LSB | 1.6692 V, 1.6692 V | 127 |

OUT rises to VRST without overshoot, so the highest value in RESET is the settled zero
level. The two held levels differ by at most 0.0002 LSB. Each run took 29 to 30 minutes of
wall time with seven other jobs on the machine, and the 10 ms run 44 minutes.

That figure could not see what happened before the release: the bias start-up drove
OUT up to 0.087 to 0.167 V in the preset clock, below VRST, and VDDA to about 0.6 mA for
30 ns at every wake (R23). The bias now injects a bounded current
(doc/failures/wake_pulse.md), and the wake figure is the largest departure of OUT from
VSS in the preset clock and above VRST after the release, with VDDA's current in the first
microsecond of RESET beside it. `make wake` prints both for the wake after the hold
(wake_*) and for the first conversion (first_wake_*). In CI the own rows wake_departure
and wake_current (the supply bench, both conversions, every corner) and
wake_departure_power and wake_current_power (the power bench, typ) hold them to 1 LSB
and 100 uA (README).

### Supply order

`make supply_order` brings VDDA up in 2 us or in 1 ms with VDDD at 0 V, keeps VDDD at 0 V
until 2 ms, then brings it up in 2 us and converts code 3. VREF and VRST follow VDDA 4 to
6 us after it is up. The logic is co-simulated, and its lines reach the shifters through
kit buffers powered from VDDD. The figures without VDDD are taken over the last 100 us
before it comes up.

On the extracted macro:

| Corner, VDDA ramp | VDDA current without VDDD | S1 to S4 gates, highest | S5 gates, lowest | OUT, highest | Code 3 held, error | Highest OUT in RESET |
|---|---|---|---|---|---|---|
| typ, 2 us | 11.0 pA | 0.72 nV | 3.30 V | 0.06 nV | 0.43022 V, 0.022 LSB | 0.40012 V |
| typ, 1 ms | 11.2 pA | 0.72 nV | 3.30 V | below 0 V | 0.43022 V, 0.022 LSB | 0.40012 V |
| slow_cold, 2 us | 0.61 pA | 7.2 pV | 3.00 V | below 0 V | 0.43018 V, 0.018 LSB | 0.40018 V |
| slow_cold, 1 ms | 0.96 pA | 6.1 pV | 3.00 V | below 0 V | 0.43018 V, 0.018 LSB | 0.40018 V |
| fast_hot, 2 us | 0.87 nA | 52 nV | 3.60 V | 54 nV | 0.43028 V, 0.028 LSB | 0.40009 V |
| fast_hot, 1 ms | 0.87 nA | 52 nV | 3.60 V | 54 nV | 0.43028 V, 0.028 LSB | 0.40009 V |

Without VDDD the macro stays asleep as before, and every run converts code 3 once VDDD is
up. The same run on the macro before the core's straps (shifters with both drivers) gave
the same figures within 0.001 LSB and 0.05 nA. The older runs on the schematic core:

| Corner, VDDA ramp | VDDA current without VDDD | S1 to S4 gates, highest | S5 gates, lowest | OUT, highest | Code 3 held, error |
|---|---|---|---|---|---|
| typ, 2 us | 21 pA | 1.5 nV | 3.30 V | 2.3 nV | 0.43042 V, 0.042 LSB |
| typ, 1 ms | 21 pA | 1.5 nV | 3.30 V | 1.3 nV | 0.43042 V, 0.042 LSB |
| slow_cold, 2 us | 0.45 pA | 9.6 pV | 3.00 V | below 0 V | 0.43034 V, 0.034 LSB |
| slow_cold, 1 ms | 0.59 pA | 9.6 pV | 3.00 V | below 0 V | 0.43034 V, 0.034 LSB |
| fast_hot, 2 us | 1.42 nA | 88 nV | 3.60 V | 0.16 uV | 0.43052 V, 0.052 LSB |
| fast_hot, 1 ms | 1.43 nA | 89 nV | 3.60 V | 0.16 uV | 0.43052 V, 0.052 LSB |

Without VDDD the part stays asleep: VDDA draws at most 1.43 nA (30 nA is the review's
bound), every phase switch is open, S5 holds int and vg at VRST, and OUT sits at VSS.
After VDDD comes up the conversion makes code 3 within 0.052 LSB, and OUT's highest value
in RESET is 0.40012 to 0.40023 V. With the logic as transistors the same run stopped with
'timestep too small' as VDDD passed 0.1 to 0.4 V, whatever the solver settings, and with a
0.2 us maximum step it still stopped at slow_cold with both ramps and at typ with the
1 ms ramp (doc/failures/supply_order_stop.md). Its finished run at typ (2 us ramp) gave
the same figures, and kept the sleep line above 3.29 V and S1's gate below 1 mV through
the VDDD ramp. Each co-simulated run took 1.5 to 3 minutes of wall time, five at once.

### The step under mismatch

The supply shift rests on S3 and S4 cancelling each other's charge. `make step_mismatch`
runs the step bench (16 transfers at 1 MHz after RESET, at VDDA 3.0, 3.3 and 3.6 V, from
a start with the rails up) on 10 fixed-seed mismatch samples at typ. The change of the
mean step from 3.0 to 3.6 V is scaled to 127 steps, so it reads as a share of the
supply shift. tb/long_benches.toml prints it against the supply shift's 1 LSB as the
stretch row step_mismatch, which gates nothing.

| Sample | Step at 3.0 V | 3.3 V | 3.6 V | Change, scaled to 127 steps |
|---|---|---|---|---|
| 1 | 9.945 mV | 9.952 mV | 9.959 mV | 0.170 LSB |
| 2 | 10.161 mV | 10.165 mV | 10.170 mV | 0.117 LSB |
| 3 | 9.923 mV | 9.926 mV | 9.929 mV | 0.081 LSB |
| 4 | 10.053 mV | 10.057 mV | 10.062 mV | 0.114 LSB |
| 5 | 10.059 mV | 10.064 mV | 10.070 mV | 0.141 LSB |
| 6 | 10.099 mV | 10.105 mV | 10.110 mV | 0.138 LSB |
| 7 | 10.025 mV | 10.030 mV | 10.035 mV | 0.122 LSB |
| 8 | 10.161 mV | 10.166 mV | 10.172 mV | 0.144 LSB |
| 9 | 9.930 mV | 9.935 mV | 9.939 mV | 0.116 LSB |
| 10 | 9.939 mV | 9.943 mV | 9.946 mV | 0.084 LSB |

The worst sample moves code 127 by 0.17 LSB from 3.0 to 3.6 V, against 0.12 LSB for the
nominal devices. Full conversions do not bear that scaling out: in the supply bench
(CI run of commit d322615, typ, nominal devices) code 127 moves by 0.009 LSB and the mean
step falls by 0.001 mV from 3.0 to 3.6 V. The step bench runs at 1 MHz with int below
0.57 V, and why its change differs was not found (Design review, R10). Mismatch spreads the step itself over 9.92 to 10.17 mV, which is a gain
error that trim does not remove. In every sample the step grows with VDDA. The first run of this bench from the fixture's power-up ramp stopped
with 'timestep too small' in 3 of the 10 samples, so the bench now starts with the rails
up, like the conversion benches. The bench reads the top level 10 us into the hold. An
earlier reading 0.1 us before the next 1 MHz step caught the slower buffer still settling
(doc/failures/buffer_wake.md). The zero level is still read 0.4 us after S5 opens.
Run with the old buffer, that level was 0.19 mV higher, and the change 0.097 LSB against
0.118 LSB.

### Crossings

signoff/crossings.toml runs the blocks' short benches in CI at six corners outside the
locked three: ss at -20 C and 3.0 V (passives typical), ff at 70 C and 3.0 V, the sf and
fs skews at -20 C (sf at 3.6 V, fs at 3.0 V, both with VDDD at 1.08 V), and passives
against devices (ff at 70 C and 3.6 V with wcs resistors and capacitors, ss at -20 C and
3.0 V with bcs). It does not include the locked limits, whose rows would then hold at
these corners too, and its own rows take the limits of the locked rows of the same
figures, with the project's own bound on the shifters' loop (1% of the 5 us half clock).
bias and buffer are their extractions. The OTA and the level shifters are drawn only
inside the core, so their benches simulate the schematic. CI run of commit 7b06753 on a
clean clone:

| Crossing | ota_loop pm (schematic) | buffer_loop pm (extracted) | startup (extracted) | shifter loop, slower edge (schematic) |
|---|---|---|---|---|
| ss, -20 C, 3.0 V | 86.3 deg | 82.4 deg | 0.59 us | 6.47 ns |
| ff, 70 C, 3.0 V | 86.7 deg | 82.8 deg | 0.55 us | 6.44 ns |
| sf, -20 C, 3.6 V | 86.2 deg | 82.4 deg | 0.60 us | 5.03 ns |
| fs, -20 C, 3.0 V | 86.3 deg | 82.7 deg | 0.46 us | 5.74 ns |
| ff, wcs passives, 70 C, 3.6 V | 86.9 deg | 83.5 deg | 0.67 us | 5.01 ns |
| ss, bcs passives, -20 C, 3.0 V | 86.0 deg | 81.6 deg | 0.57 us | 6.47 ns |

Every figure meets its row (phase margins at least 60 degrees, start-up within 15 us,
the loop within 50 ns), and the bias starts at every crossing.

`make crossings` makes the design runs at the same corners (tb/crossings.toml, which
includes the configuration above): the OTA's trim sweep, the trim search on two samples
and the switch gating at code 1. Each figure below was compared with its row by reading
it. Schematic, runs of 2026-12-24 (buffer_loop rerun after its nodeset fix), before the
bias start-up was bounded and before bias and buffer were drawn.

| Crossing | ota_loop pm | buffer_loop pm | startup | level shifter, slowest edge, sleep shifter | ota_trim, codes 0000 and 1111 | trim, worst of 2 samples, trimmed and untrimmed | codes at code 1 |
|---|---|---|---|---|---|---|---|
| ss, -20 C, 3.0 V | 86.3 deg | 83.2 deg | 0.48 us | 5.2 ns, 14.4 ns | -16.9, +14.9 mV | 0.20, 0.67 LSB | |
| ff, 70 C, 3.0 V | 86.7 deg | 83.6 deg | 0.49 us | 5.5 ns, 16.3 ns | -20.8, +18.2 mV | 0.11, 0.66 LSB | |
| sf, -20 C, 3.6 V | 86.2 deg | 83.2 deg | | 4.1 ns, 11.0 ns | -16.3, +14.4 mV | | 1 transfer, gap 5.5 ns |
| fs, -20 C, 3.0 V | 86.3 deg | 83.4 deg | | 4.6 ns, 12.9 ns | -16.8, +14.8 mV | | 1 transfer, gap 6.5 ns |
| ff, wcs passives, 70 C, 3.6 V | 86.9 deg | 84.2 deg | 0.51 us | 4.3 ns, 13.8 ns | -20.8, +18.2 mV | 0.16, 0.67 LSB | |
| ss, bcs passives, -20 C, 3.0 V | 86.0 deg | 82.5 deg | 0.45 us | 5.2 ns, 13.6 ns | -16.9, +14.9 mV | 0.19, 0.67 LSB | |

Every figure meets its row (phase margins at least 60 degrees, start-up within 15 us,
trimmed zero within 1 LSB) or, for the design runs, what the design needs: the shifters'
edges are under 1% of the 5 us half clock and the sleep shifter rests asleep without
VDDD, the trim sweep is monotonic with steps of 2.0 to 2.6 mV and both ends beyond the
6.8 mV of the worst untrimmed sample, and code 1 makes exactly one transfer with the
phase gates apart. No case failed, and none was mended. Three notes:
- The switch gating (the sleep gates and the gate feedback) is not in the level-shifter
  bench, so the skews ran the codes bench at code 1, a 160 us co-simulated conversion.
  Its phase gap leaves out the logic's own gate delays, because the co-simulated cells
  carry none.
- `signoff sim` draws no fewer than two mismatch samples, so the trim bench ran seeds 1
  and 2. In three of those eight samples, one to three runs of the search stopped with
  'timestep too small' on vref during the power-up ramp, and tb/trim_search.py repeated
  them with another maximum step, as it does in CI. The search then started from a
  power-up ramp; it now starts with the rails up, from the step bench's defined state.
- At 70 C the level shifters draw 7.4 to 9.2 nA from VDDD in the bench's three cells,
  against under 0.1 nA cold. sleep_power is a row at typ only.

## The driver

The driver's rows and their benches are in the README. Their benches hold the driver's
blocks (v2i and hbridge as schematics, bias drawn) with OUT as a source, the electrode
model as the load and stim_ctrl co-simulated on a digital clock
(doc/failures/driver_clock_edges.md). Each starts with VDDA rising in 5 us
(doc/failures/driver_operating_point.md) and EN low for 1 us, so the first STIM comes
after the 500-clock hold, at 5.1 ms. With STIM at 5.1 ms the driver wakes at 5.12 ms,
phase A runs from 5.14 to 5.46 ms at WIDTH 32 and phase B from 5.47 to 5.79 ms.

| Figure (code 127, WIDTH 32) | typ | slow_cold | fast_hot |
|---|---|---|---|
| G, from the current against code | 0.999 mS | 0.910 mS | 1.105 mS |
| current 1 us into phase A and at its end | 1271.4, 1269.1 uA | 1158.6, 1155.9 uA | 1406.5, 1404.3 uA |
| the same in phase B | 1271.4, 1269.2 uA | 1158.6, 1156.0 uA | 1406.5, 1404.5 uA |
| net charge over the pulse (phase A 406, 370, 449 nC) | -11.5 pC | -6.1 pC | -20.4 pC |
| VDDA less E1 at the end of phase A | 1.60 V | 1.46 V | 1.72 V |
| full trim at VDDA 3.0 V: E1, and VDDA less ISRC, at the end of phase A | 1.79, 1.09 V | 1.63, 1.21 V | 1.98, 0.92 V |
| VDDA current beyond the load's, code 127 and code 10 | 59.8, 13.0 uA | 53.3, 10.6 uA | 67.4, 15.8 uA |
| dump's charge a pulse, code 127 and code 10 | 35.2, 3.0 nC | 29.9, 2.5 nC | 40.7, 3.5 nC |
| capacitor's voltage at the abort (EN 32 us before phase A's end), and 5 ms later | 365, 2.9 mV | 334, 2.7 mV | 405, 3.3 mV |

From drv_pulse_w32, drv_dnl, drv_supply and drv_train in `signoff run
signoff/driver.toml` of 2026-12-26 (schematic). Over the ten pulses of the train the
capacitor's voltage at each pulse's start stayed under 0.0002 mV, and the pulses came
5.69 ms apart.

Read on the waveform of drv_pulse_w32 at typ (CI run of commit a6452a4, schematic): ISRC
sits at 0.09 V through the lead-in and the gap on SX, at 1.66 to 1.85 V in the phases, and
after phase B, with every device on it off, it floats to 3.485 V, 0.19 V above VDDA, and
is at 3.365 V 90 us later. No row judges it; it stands in `signoff/pending`
(isrc_above_vdda).

### Mode changes and faults at the pins

Design runs of tb/driver_runs.toml at typ (`signoff sim tb/driver_runs.toml BENCH
--corner typ`, 2026-12-26, schematic), code 127 and WIDTH 32 unless said.

| Run | What was seen |
|---|---|
| EN falls in the middle of phase A (drv_abort_a) | dis closed 2.4 ns after EN fell, and within 100 ns the current was the capacitor's discharge through dis (-196 uA from 203 mV). 5 ms later the capacitor held 1.62 mV and E1 - E2 was 0.05 mV. |
| EN falls in the middle of phase B (drv_abort_b) | the same: dis after 2.4 ns, 203 mV at the abort, 1.61 mV 5 ms later |
| VDDA from 3.6 to 3.0 V in 10 us in phase A (drv_sag) | the current moved from 1270.4 to 1268.5 uA, -0.18 code 60 us later, and no further than 0.22 code in between |
| open electrode, 100 kohm + 1 uF (drv_loads) | the source saturates: 32.9 uA in phase A with E1 - E2 at 3.30 V. Its largest current after phase A, through the gap and phase B, was 35.8 uA, so no spike on recovery. |
| shorted electrode, 0 ohm (drv_loads) | 1269.2 uA against 1269.1 uA into the electrode model, 0.004 code |
| VDDD absent, VDDA up (drv_leak) | both pins held at VSS: a pin forced to 0.5 V through 1 kohm draws 491 uA through SC or SD. VDDA draws 0.079 nA at typ and 4.59 nA at fast_hot, the driver and the sleeping bias together. |

The largest current into the electrode model in drv_loads is 2.40 mA for under a
nanosecond at each phase's start, the charge parked on ISRC while it is open during
break-before-make, equal in both phases.

### The whole chain

`make chain` (typ, extracted core, bias and buffer, logic co-simulated, 2026-12-26):
a code-127 conversion, then one pulse of WIDTH 10. OUT held 1.663 V when the driver woke
and moved by 0.0005 mV during the pulse. The current was 1264.5 uA 1 us into each phase
and 1262.2 uA at each end (G 0.999 mS on the extracted DAC's OUT), phase A carried
126.2 nC and the net charge was -0.79 pC (0.0006%). The block benches give 1271.4 and
1269.1 uA for OUT at exactly 1.670 V, and the extracted DAC's code 127 is 7 mV lower.

### The driver's planted fault and the logic's

tests/faults/v2i_no_cascode.patch takes out v2i's output cascode, which drv_compliance
must catch (signoff/driver.toml). On the patched copy (`signoff run signoff/driver.toml
--only faults`, 2026-12-26) drv_compliance read 0.81 code at slow_cold and 2.58 at
fast_hot, and the run at typ stopped with 'timestep too small', so the row fails; the
supply shift there was 2.19 and 2.49 code against 0.24 and 0.20 without the fault.
Because the typ run gave no value, signoff does not count the fault as caught (CI run of
commit 72d2180), and it stands in `signoff/pending`. tests/faults/v2i_no_bleed.patch
leaves out v2i's bleed XMK, and drv_dnl reads 2.80 code at typ and 4.32 at slow_cold
against 0.04 without it (0.031 at fast_hot, where the fault does not show; signoff sim
on a patched copy, 2026-12-26). tests/faults/pha_over_dis.patch lets pha rise without
waiting for dis's gate feedback, and the stim_ctrl bench must fail on it
(tests/test_logic.py).

## The trim rows' samples

The trim rows are taken on 10 mismatch samples a corner. Against the CI run of commit
717be8a (worst untrimmed 0.76, 0.77 and 0.75 LSB) they moved sample by sample, while the
nominal levels did not (code 127 at typ 1.66325 V against 1.6633 V): on the first two
samples at typ, the trim bench gave 0.097 and 0.015 LSB untrimmed with the bias before
its start-up fix and 0.061 and 0.479 LSB after (signoff sim, extracted core). That fits
draws that follow the netlist's devices, three of which were added, but it was not
traced further. They moved again when the bias gained its driver branch (its netlist grew
to 27 devices): worst untrimmed 1.03, 1.01 and 1.05 LSB in the CI run of commit 7b06753,
0.755, 0.738 and 0.771 LSB in that of commit 776161c; worst trimmed 0.142, 0.126 and
0.248 LSB; code 127's move after trim 2.27, 2.10 and 2.43 LSB (typ, slow_cold,
fast_hot).


## The model

model/gadwall_ramp.sv runs ramp_ctrl as it is, delays each line by its level shifter and
down-shifter, and moves int by the charge equation of each transfer:

    int' = int + (Cs/Cf) (VREF_eff + Vos(int')) + Vos(int') - Vos(int)

Vos(int) is the OTA's input, vg - VRST, that holds int at its level, read off a DC servo
at 15 levels from 0.40 to 1.76 V and at every trim code (tb/model_blocks.sp). VREF_eff
is VREF with the switches' charge per transfer folded in, taken from RESET and 8
transfers at 100 kHz on the extracted core (tb/model_step.sp), which also give S5's
opening step. OUT is the buffer's offset plus its gain times int, both from a
least-squares fit of its unity-gain transfer. The bench makes these runs at VDDA 3.0
and 3.6 V and the corner's own, runs the model in Icarus once for each, and at typ
compares it with its own transistor ramp: bias, extracted core and buffer driven through
the level shifters by bench phases at 100 kHz, 127 transfers, OUT read 0.2 us before
each transfer. That ramp is not the ramp bench's conversion, whose logic is co-simulated;
the model's code 127 (1.66331 V at typ) and code 85 (1.24576 V) agree with the ramp
bench's 1.6633 V and the match bench's 1.2458 V (CI run of commit 62eade6).

In the signoff sim runs of 2026-12-25 (extracted core) the parameters were:

| Parameter | typ | slow_cold |
|---|---|---|
| Vos at int = 0.40 V | 51 uV | 65 uV |
| Vos from 0.40 to 1.76 V | -300 uV | -292 uV |
| trim, mean step a code | 2.37 mV | 1.98 mV |
| S5's opening step | 0.33 mV | 0.24 mV |
| VREF_eff | 318.39 mV | 318.67 mV |
| buffer offset, gain | 2.9 uV, 0.99999 | 4.2 uV, 0.99999 |

The 0.5% shortfall of VREF_eff against VREF is the extracted core's lower gain. The
model lay within 0.005 LSB of the transistor ramp at every code at typ (9.6 minutes,
11.8 minutes of CPU with the step run beside the ramp), and its end-point INL was 0.012
LSB at typ and slow_cold (1.6 minutes at slow_cold). The CI run of commit ba2b43d gave
the same figures to every printed digit, with 0.0115 LSB of INL at fast_hot.

## Planted faults

Each fault is a patch that signoff applies to a copy of the project, and each must fail
its row.

| Fault | Row | Seen |
|---|---|---|
| the buffer's Miller capacitor at a tenth (tests/faults/buffer_small_miller.patch) | buffer_stability | in CI, every run |
| Cs's plate wires swapped in the layout (tests/faults/cs_plates_swapped.patch, ramp_core configuration) | LVS | in CI, every run |
| ph2e waits only for ph1e's gate feedback (tests/faults/ph2e_early.patch) | logic_bench | 27,102 failed checks of 831,360 (tb/logic.py on a patched copy, 2026-12-25); the overlap shows where ph1's shifter is slower than ph2e's |
| the OTA's triode foot XMB3 at 20 um instead of 2 um (tests/faults/ota_cascode_foot.patch) | ota_gain | gain_min_db 42.3, 42.6 and 41.8 dB against 69.3, 70.5 and 66.5 (typ, slow_cold, fast_hot; signoff sim of ota_loop on a patched copy) |

The OTA fault moves the model as the row expects. On a patched copy with ramp_core drawn
and extracted again, the model bench at slow_cold gave Vos 1.85 mV at 0.40 V (65 uV
before) and -7.89 mV over the range (-0.29 mV), code 127 18.7 mV low (5.6 mV), and an
end-point INL of 0.32 LSB (0.012). S5's opening step and the trim's step moved by less
than 0.01 mV and VREF_eff by 0.16 mV (signoff sim of 2026-12-25). The other rows were not
run on the patched copy.

## Run-time history

With bias and buffer drawn and the core strapped, the CI run of commit 7b06753 on a clean
clone took 54.0 minutes (README), with five configurations side by side. Its supply
jobs took 31.0 to 36.8 minutes and its ramp jobs 30.7 to 34.8, against 24.8 to 29.4 and
24.5 to 28.7 on the schematic bias and buffer, and ramp_core's sign-off on one job slot
took 49 minutes, its step job at typ 32.5 of them. Its kit-rule script took 9.8 minutes
on the strapped core, and the strap script 2 to 4 minutes a run.

The CI run of commit ba2b43d on a clean clone took 48.3 minutes (README), with the model,
logic and flow benches added and the power deck on KLU. The model bench at typ started
after the block benches, 29 minutes in, and ended at 39 minutes, before match, so it did
not lengthen the run; the power bench took 16.9 minutes against 22.1. The CI run of
commit af012ff (the trim bench's offset readings added) took 45.9 minutes and gave every
row the same figure.

The supply bench ran as one deck of 2.86 ms (both conversions and the sag) until commit
cf58b76, which split it into two decks run side by side by one command bench. The CI run
of that commit took 50.7 minutes and failed on the power bench's operating point
(doc/failures/convergence.md); that of commit 62eade6 took 53.2 minutes (README). Its
supply jobs took 27.4 to 33.3 minutes, against 36.9 to 44.0 as one deck, but the ramp
jobs 26.3 to 31.0 minutes against 19.2 to 22.5, with 12 ngspice runs on 8 cores in the
first half hour.

With the core extracted, the CI run of commit 717be8a on a clean clone took 44.4 minutes
(2,666 s), with both configurations run side by side and the drawn core's sign-off given
one job slot (`-j 1`). Its job times, from the times of each run's files:

| Bench (extracted core) | typ | slow_cold | fast_hot |
|---|---|---|---|
| supply | 38.5 min | 44.0 min | 36.9 min |
| ramp | 20.3 min | 22.5 min | 19.2 min |
| match | 21.9 min | 21.8 min | 21.7 min |
| power | 20.4 min | | |
| droop | 11.3 min | 13.4 min | 11.4 min |
| step (ramp_core configuration; its sign-off ended after 28.7 min) | 19.5 min | 10.7 min | 17.7 min |

The first CI run on the drawn core (commit 34da62e) had taken 83 minutes: its
level-shifter nets ran the width of the core, so the phase sequence slowed and ngspice
took 1.7 times the schematic's time points (doc/failures/shifter_wiring.md). The rest of
this section is of the schematic core.

The whole-circuit benches start with both rails up and EN low, from an operating point
that the fixture guides (doc/failures/convergence.md), and share one set of simulator
settings (tb/conversion.inc). ramp, supply, codes and power_cosim include
tb/ramp_ctrl_cosim.inc (now tb/logic_cosim.inc), which runs the mapped gate netlist in Icarus through ngspice's
d_cosim. Every line from the logic leaves a kit buffer at transistor level, every line
into it first drives a kit buffer's input, and the bridges and d_cosim's outputs are
set to 10 to 50 ps. match and power include the transistor netlist of the same mapped
netlist, because their rows judge the logic's own timing and current.

With the logic as 830 PSP transistors a 25-clock slice at slow_cold had taken 371 s of
CPU, so a code-127 conversion was close to an hour. Co-simulated, the same kind of slice
(code 127, 282 us, 26 clocks of which 20 transfers, schematic, slow_cold) took 240 s,
and 138 s once XSPICE's trtol of 1 was put back to 7 (doc/failures/cosim_start.md).
Scaled by the transfers, a code-127 conversion is about 13 minutes of CPU, under the
15-minute target for one co-simulated conversion. Earlier design runs of the ramp deck (then with
rshunt, see the convergence note) took 13.5 to 14.8 minutes of CPU at the three
corners, and the ramp jobs in CI 15.8 to 16.3 minutes of wall time on a full machine.

signoff starts the jobs of a configuration in the order of the rows of the locked limits
file, up to 8 at once (a configuration's own rows do not move them): ramp and supply
at three corners, the trim bench's 30 mismatch samples on the two slots left, then
droop, power and match as slots free, and the block benches last. In the CI run of
commit 549bcef (64 minutes) the longest chain was trim (about 17 minutes on its two slots),
droop (about 12.5 minutes) and match at slow_cold and fast_hot (34 to 36 minutes each). Two
changes shortened it:
- The trim search simulates each trim code once (the binary search reuses the levels it
  has taken, and the untrimmed run is skipped when the code found is the mid code), and
  starts from the step bench's defined state (tb/core_start.inc) instead of a power-up
  ramp: at typ, 42 s a sample instead of 69 s, same figures on two samples (signoff sim,
  schematic, 2026-12-25).
- The match bench runs on KLU at a relative tolerance of 3e-4, the others on ngspice's
  sparse solver at 1e-4: 16 to 17 minutes a corner instead of 34 to 36. Its deck gives
  what that moved on runs at all three corners: 85 steps as before, code 85 held within
  0.022, 0.016 and 0.026 LSB, phase gaps within 0.1 ns of before, and a wake peak of up to 0.18 LSB that is integration error (the wake rows
  are judged on the supply and power benches). At 2e-4 the slow_cold run stopped with
  'timestep too small'. KLU alone at 1e-4 took 2,007 s at slow_cold in a design run of
  2026-12-25, against 36.4 minutes for the sparse solver in CI. In CI match_level moved
  from 0.020 LSB (commit 549bcef) to 0.022 LSB at typ.

Each job below is one ngspice thread. The times are wall times of the jobs in the CI run
of commit d322615 (from the times of each run's command and log files), in which signoff ran up to 8
jobs at once on 8 cores with nothing else on the machine, so they are close to each
job's CPU time. The whole CI run took 35.3 minutes (2,118 s), of which the sign-off
2,112 s; its last job, match at fast_hot, ended 35.2 minutes after the first began.

| Bench | Logic | typ | slow_cold | fast_hot | Started after |
|---|---|---|---|---|---|
| supply (two code-127 conversions and a sag) | co-simulated | 25.0 min | 25.7 min | 25.2 min | 0 min |
| ramp (code 127) | co-simulated | 12.5 min | 13.0 min | 13.1 min | 0 min |
| trim, 10 mismatch samples a corner | none | 30 samples in 7.3 min on two slots | | | 0 min |
| droop (bench phases) | none | 9.5 min | 10.4 min | 9.6 min | 7.3 to 12.5 min |
| power (code 20 twice, sleep, stop) | transistors | 16.0 min | | | 13.0 min |
| match (code 85 and five clocks of hold) | transistors | 17.2 min | 17.3 min | 17.4 min | 13.1 to 17.7 min |
| ota_loop, buffer_loop, startup | none | 3 s or less | 3 s or less | 3 s or less | 22 min |

The CI run of commit 88459fe had taken 58 minutes (match 31.7 to 32.5 minutes a corner)
and that of commit 549bcef 64 minutes.

Design runs of this session, CPU time from `time`: power_cosim at typ 5.1 minutes,
the step bench about 10 minutes, and ota_trim and level_shift under a minute each.

The mode-change runs of 2026-12-24 took, in wall time with other jobs on the machine:
the wake run 29 to 30 minutes at each corner and 44 minutes with 10 ms of sleep, the
step bench 3 to 5 minutes a mismatch sample, the supply-order run 1.5 to 3 minutes a
case, and each crossing's bench under 3 minutes.

The first CI run with the driver in the top (commit 72d2180, clean clone, 8 cores, the
six configurations side by side) was stopped after 73 minutes. bias, buffer and the
crossings had passed within the first 15 minutes and the driver's sign-off had ended
(its cascode fault not counted as caught, see the driver's faults above). Of the whole
circuit's benches ramp, supply, droop, ota_loop, buffer_loop, startup and the trim's typ
samples had finished at typ and fast_hot, ramp and supply at slow_cold were still
running after 73 minutes (against about 35 before the driver), and match and power had
started about 10 minutes earlier. The load was 13 to 14 jobs on 8 cores for most of the
run.

The CI run of commit 9ca6723 was stopped by the CI's limit of 7,200 s. Timed slices of
the decks (doc/failures/ci_time_driver.md) put the cost in the sleeping driver (1.5 to
1.7 times every whole-circuit run) and in both controllers as transistors (2.5 times the
match bench). With ramp, supply and match on the DAC macro, the CI run of commit 776161c
on a clean clone passed in 104.2 minutes (6,254 s); the README has its job times. bias,
buffer and the crossings ended within 3 minutes, the driver's sign-off after 55 minutes
(spec 2,239 s, faults 1,085 s, on two job slots), ramp_core's after 66 minutes and the
whole circuit's after 104 minutes, its power bench (61.5 minutes alone, started 41
minutes in) last. The power bench then became two decks run side by side
(tb/power_pair.py). The CI run of commit a6452a4 on a clean clone passed in 82.5 minutes
(4,947 s) with every row's figure as in that of commit 776161c; the power bench's decks
took 39.5 and 29 minutes side by side from 43 minutes in and ended last, and
ivdda_stopped_na read 0.174 nA 50 us after the stop (0.154 nA in the single deck, where
the stop followed the second conversion).
