# gadwall-ramp

gadwall-ramp is a 7-bit amplitude DAC for the stimulation channel of a wearable
neurostimulator, on IHP SG13G2 with sg13_hv devices on a 3.0 to 3.6 V cell supply and
sg13g2 logic on a 1.08 to 1.32 V rail. Each clock, a 250 fF sampling capacitor moves
Cs x VREF = 250 fF x 0.320 V of charge into an 8 pF integrator, so the output climbs from
0.400 V in 10.0 mV steps until a counter matches the code, and then holds. Because the
step is a packet of charge and not a fraction of the supply, the code-127 level
(1.670 V) should move by less than 1 LSB as the battery sags from 3.6 to 3.0 V.

```
            VDDD domain                           VDDA domain
           +-----------+  ph1 ph1e ph2 ph2e    +------------------------------------------+
 CLK ----->|           |  rst sleep sleep_buf  | ramp_core            Cf, 32 x 250 fF     |
 EN ------>| ramp_ctrl |---------------------->| level           +--------||---------+    |
 CODE[6:0]>| sg13g2    |<----------------------| shifters        |                   |    |
 DONE <----| cells     |  gate feedback (4)    |        Cs       |     |\            |    |
           +-----------+                       | VREF-S1-+-||-+-S4-+-vg--|-\           |    |
 TRIM[3:0] ----------------------------------->| VSS -S2-+    +-S3-VRST  |  >---------+-int-+--> buffer --> OUT
                                               |                   VRST--|+/ ota            |    (Miller)    2 pF
                                               |        S5, a T-switch on rst, from vg to int    |
                                               +------------------------------------------+
                 bias: beta multiplier, start-up, sleep ----> ota, buffer
```

The blocks are hand-written SPICE in `ip/`, one a file, with the reason for each size
beside the device. The logic is `rtl/ramp_ctrl.sv`, mapped onto sg13g2 cells by Yosys
in the build and written out as SPICE by `scripts/logic_to_spice.py`.

## Results

No layout exists yet, so every figure is from the schematic, with ngspice 45 and the
kit's models, at the corners typ (tt, 3.3 V, 1.2 V, 27 C), slow_cold (ss, 3.0 V, 1.08 V,
-20 C) and fast_hot (ff, 3.6 V, 1.32 V, 70 C). Every row below is run by `.ci/run` at
every landing, and its figures are from that script's `signoff run` on a clean clone on
this machine (commit 88459fe, 58 minutes of wall time on 8 cores).

| Row | Limit | typ | slow_cold | fast_hot | Bench |
|---|---|---|---|---|---|
| ota_stability | at least 60 deg | 86.5 | 86.6 | 86.3 | ota_loop |
| buffer_stability | at least 60 deg | 75.0 | 74.9 | 74.4 | buffer_loop |
| bias_startup | at most 15 us | 0.48 | 0.51 | 0.45 | startup |
| zero_trimmed, worst of 10 samples | at most 1 LSB | 0.13 | 0.20 | 0.17 | trim |
| zero_untrimmed, worst of 10 samples (stretch) | at most 1 LSB | 0.67 | 0.66 | 0.68 | trim |
| droop, change over 1 ms of hold at code 127 | at most 0.5 LSB | 0.0002 | 0.001 | 0.0001 | droop |
| conversion_power (whole circuit) | at most 100 uW | 49.9 | | | power |
| sleep_power (whole circuit) | at most 100 nW | 19.8 | | | power |
| match_level, code 85 against 1.250 V (typ only) | at most 2 LSB | 0.020 | | | match |
| match_steps | exactly 85 | 85 | 85 | 85 | match |
| dnl, codes 0 to 127 | at most 0.5 LSB | 0.012 | 0.009 | 0.016 | ramp |
| ramp_time, first reset edge to within 0.25 LSB of code 127 | at most 1.35 ms | 1.2956 | 1.2957 | 1.2955 | ramp |
| supply_shift | at most 1 LSB | 0.009 | 0.009 | 0.011 | supply |
| model_agreement, model_inl, logic_bench, logic_reset, flow_slack, flow_violations | | not built | | | |

The ramp and supply benches co-simulate the logic (next section), and match and power
simulate it as the kit's cell transistors. The match bench held 1.2498 V (typ), 1.2498 V
(slow_cold) and 1.2497 V (fast_hot) after exactly 85 transfers. The match bench also
prints the smallest gap between overlapping phase gates on the transistor logic; that
figure was added after the CI run, and the same measurement on that run's waveforms
gives 6.4 ns (typ), 7.3 ns (slow_cold) and 5.8 ns (fast_hot). The ramp bench reached
1.6693 V (typ), 1.6695 V (slow_cold) and 1.6692 V (fast_hot) with mean steps of 9.992,
9.994 and 9.990 mV, and the smallest gap between overlapping phase gates was 6.4, 7.3
and 5.8 ns. In the supply bench the two code-127 conversions, at VDDA 3.0 and 3.6 V,
differed by 0.09 to 0.11 mV at the three corners, with mean steps within 0.001 mV of
each other, and the sag from 3.6 to 3.0 V in hold moved OUT by at most 0.015 mV. The
larger of the two is the figure. In the power bench both conversions to code 20 made
exactly 20 transfers and raised DONE, and VDDA drew 41 pA 50 us after EN fell with CLK
stopped. The droop bench held the code-127 level at 1.6698 V (typ), 1.6680 V (slow_cold)
and 1.6701 V (fast_hot). Every row that CI does not meet, and every part not built yet,
stands in `signoff/pending` with its reason.

### Two views of the logic

The power bench's first conversion (code 20, typ) was run with the two commands of
`make views`, once with the logic as transistors and once co-simulated, from the same
deck. Schematic. The transistor figures are also those of the CI run above, and the
co-simulated ones are from a design run of this session (it set rshunt to 1e30 Ohm,
a conductance of 1e-30 S, which the committed deck leaves out).

| Figure | Transistor logic | Co-simulated logic |
|---|---|---|
| transfers | 20 | 20 |
| held level | 0.600323 V | 0.600324 V |
| held level against 0.600 V | 0.0323 LSB | 0.0324 LSB |
| smallest gap between overlapping phase gates | 6.385 ns | 6.393 ns |

The held levels differ by 0.0001 LSB. The gaps differ by 8 ps. At the boundary the
co-simulated phase lines leave kit buffers (sg13g2_buf_1), where the transistor
netlist has the mapped gates, so the edges that reach the level shifters are not the
same.

### Codes

`make codes` converts a list of codes at typ with the co-simulated logic and prints
the transfers counted through five clocks of hold and the held level's error against
0.400 V plus the code in LSB. Schematic, this session's design run:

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

Design runs with no row, schematic, at typ. They are benches of the sign-off
configuration, but `signoff run` runs only benches that a row needs, so they run by
`make bench BENCH=step CORNER=typ` (likewise ota_trim and level_shift):

| Run | Figure |
|---|---|
| step (tb/step.sp, run before the trim-net fix in doc/failures): mean step over 16 transfers at VDDA 3.0, 3.3, 3.6 V | 10.031, 10.035, 10.035 mV |
| step: change from 3.0 to 3.6 V, scaled to 127 steps | 0.052 LSB |
| ota_trim: offset at TRIM 1000, and at 0000 and 1111 | 0.05 mV, -18.9 mV, +16.6 mV |
| ota_trim: change of the code-1000 offset from VDDA 3.0 to 3.6 V | 0.012 mV |
| level_shift: delay up and down, static VDDA current | 0.69 ns, 4.6 ns, 1.3 pA |

![A co-simulated conversion at typ](doc/conversion.png)

The plot is from `make conversion` (schematic, typ): OUT over the whole code-127
conversion, DONE and the reset line, and the four switch gates at the third transfer's
falling CLK edge and the rising edge after it.

## Commands

Run the tests (the measurement code's tests, after building the logic netlist and its
Icarus image):

    make test

Run one co-simulated conversion of the whole circuit at typical and plot OUT, DONE and
the switch gates to `doc/conversion.png`:

    make conversion

The sign-off is `signoff run signoff/gadwall_ramp.toml` (also `make signoff`). The
project needs the `signoff` command installed on the machine. Only a run whose last
line is SIGNOFF PASS is signed off; SIGNOFF OPEN means that every failure is on the
pending list. CI (`.ci/run`) builds the logic, runs `make test` and then the sign-off.

Other targets: `make bench BENCH=ota_loop CORNER=typ` runs one bench of the sign-off
configuration at one corner, `make codes CODES=0,1,127` converts a list of codes at
typ, `make views` runs the power bench's conversion with both views of the logic, and
`make long BENCH=supply_order CORNER=typ` runs the supply-order run, which is kept out
of CI (tb/long_benches.toml).

## Run time

The whole-circuit benches start with both rails up and EN low, from an operating point
that the fixture guides (doc/failures/convergence.md), and share one set of simulator
settings (tb/conversion.inc). ramp, supply, codes and power_cosim include
tb/ramp_ctrl_cosim.inc, which runs the mapped gate netlist in Icarus through ngspice's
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

Each job below is one ngspice thread. The times are wall times of the jobs in the CI run
named above, in which signoff ran up to 8 jobs at once on 8 cores (for part of it two
to four design runs of this session shared the machine), so they are close to, and
not below, each job's CPU time. The whole CI run took 58 minutes, and its jobs 311 CPU
minutes.

| Bench | Logic | typ | slow_cold | fast_hot |
|---|---|---|---|---|
| match (code 85 and five clocks of hold) | transistors | 31.7 min | 32.5 min | 31.9 min |
| supply (two code-127 conversions and a sag) | co-simulated | 27.9 min | 29.7 min | 29.1 min |
| power (code 20 twice, sleep, stop) | transistors | 18.2 min | | |
| ramp (code 127) | co-simulated | 15.9 min | 15.8 min | 16.3 min |
| droop (bench phases) | none | 9.7 min | 10.4 min | 9.8 min |
| trim, one mismatch sample | none | 1 to 2 min | 1 to 2 min | 1 to 2 min |
| ota_loop, buffer_loop, startup | none | under 1 min | under 1 min | under 1 min |

Design runs of this session, CPU time from `time`: power_cosim at typ 5.1 minutes,
the step bench about 10 minutes, and ota_trim and level_shift under a minute each.

## Tools

ngspice 45 with its d_cosim code model and ivlng, Icarus Verilog 13, Yosys with
read_slang, Python 3 with pytest, the IHP SG13G2 kit under `$PDK_ROOT`, and `signoff`. `make conversion` also installs matplotlib from PyPI.
