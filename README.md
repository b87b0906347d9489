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
-20 C) and fast_hot (ff, 3.6 V, 1.32 V, 70 C). Rows marked CI are run by `.ci/run` at
every landing, and their figures here are from its `signoff run` on a clean clone on
this machine. The design runs below are `signoff sim` runs of the named bench.

| Row | Limit | typ | slow_cold | fast_hot | Bench |
|---|---|---|---|---|---|
| ota_stability | at least 60 deg | 86.5 | 86.6 | 86.3 | ota_loop, CI |
| buffer_stability | at least 60 deg | 75.0 | 74.9 | 74.4 | buffer_loop, CI |
| bias_startup | at most 15 us | 0.48 | 0.51 | 0.45 | startup, CI |
| zero_trimmed, worst of 10 samples | at most 1 LSB | 0.13 | 0.20 | 0.17 | trim, CI |
| zero_untrimmed, worst of 10 samples (stretch) | at most 1 LSB | 0.67 | 0.66 | 0.68 | trim, CI |
| droop, change over 1 ms of hold at code 127 | at most 0.5 LSB | 0.0002 | 0.001 | 0.0001 | droop, CI |
| conversion_power (whole circuit) | at most 100 uW | 49.9 | | | power, CI |
| sleep_power (whole circuit) | at most 100 nW | 19.8 | | | power, CI |
| match_level, code 85 against 1.250 V (typ only) | at most 2 LSB | 0.020 | | | match, by make |
| match_steps | exactly 85 | 85 | not run | not run | match, by make |
| dnl, codes 0 to 127 | at most 0.5 LSB | 0.012 | not run | not run | ramp, by make |
| ramp_time, first reset edge to within 0.25 LSB of code 127 | at most 1.35 ms | 1.296 | not run | not run | ramp, by make |
| supply_shift | at most 1 LSB | no figure | no figure | no figure | supply, by make |
| model_agreement, model_inl, logic_bench, logic_reset, flow_slack, flow_violations | | not built | | | |

In the power bench both conversions to code 20 made exactly 20 transfers and raised
DONE, and VDDA drew 41 pA 50 us after EN fell with CLK stopped. The droop bench held the
code-127 level at 1.6698 V (typ), 1.6680 V (slow_cold) and
1.6701 V (fast_hot). The ramp, supply and match benches are kept out of CI because one
run takes longer than the 25-minute job limit (next section). The match bench's make
run at typ held 1.2498 V after exactly 85 steps, and the ramp bench's reached 1.6693 V
with a mean step of 9.992 mV and at least 6.4 ns between overlapping phase gates. No
supply run has finished yet; earlier whole-circuit runs stopped with ngspice's
'timestep too small' or ran with clock edges that ngspice skipped (doc/failures). Every row that CI does not meet stands in
`signoff/pending` with its reason.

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

## Commands

Run the tests (the measurement code's tests, after building the logic netlist):

    make test

Run one conversion of the whole circuit at typical and plot OUT to `build/plots/out.png`:

    make conversion

At present this run stops in ngspice with 'timestep too small' before the conversion
ends (doc/failures/convergence.md), so no plot is made.

The sign-off is `signoff run signoff/gadwall_ramp.toml` (also `make signoff`). The
project needs the `signoff` command installed on the machine. Only a run whose last
line is SIGNOFF PASS is signed off; SIGNOFF OPEN means that every failure is on the
pending list. CI (`.ci/run`) builds the logic, runs `make test` and then the sign-off.

Other targets: `make bench BENCH=ota_loop CORNER=typ` runs one bench of the sign-off
configuration at one corner, and `make long BENCH=ramp CORNER=typ` one of the benches
kept out of CI (tb/long_benches.toml: ramp, supply, match and the
supply-order run).

## Run time

The whole-circuit benches simulate the logic as the kit's cell transistors. Before they
were written, a 25-clock slice of the whole circuit (tb/ramp.sp cut to code 10 and
250 us) was timed at slow_cold: 371 s of CPU on one ngspice thread. A transfer clock
costs about 25 s there, almost all of it at the clock edges, where the logic, the level
shifters and the gate feedback switch in sequence; an idle clock costs 4 to 5 s. A
code-127 conversion therefore takes close to an hour, over the 25-minute limit for one
job, so ramp, supply and match run by `make long`, not in CI. The power bench (two
conversions to code 20) fits, and runs in CI at typ.

| Bench | Corner | CPU time of one run |
|---|---|---|
| whole-circuit slice, 25 clocks | slow_cold | 371 s |
| ota_loop, buffer_loop, startup, ota_trim, level_shift | each corner | under 1 minute |
| trim, one mismatch sample | each corner | 1 to 2 minutes |
| step | typ | about 10 minutes |
| droop | each corner | about 11 minutes |
| power (whole circuit, code 20 twice) | typ | about 20 minutes |
| match (whole circuit, code 85) | typ | 31.5 minutes of wall time on a loaded machine |
| ramp (whole circuit, code 127) | typ | 43 minutes of wall time on a loaded machine |

## Tools

ngspice 45, Yosys with read_slang, Python 3 with pytest, the IHP SG13G2 kit under
`$PDK_ROOT`, and `signoff`. `make conversion` also installs matplotlib from PyPI.
