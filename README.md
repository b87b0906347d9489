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

All figures are from the schematic (no layout exists yet), from `signoff sim` runs of
the named bench on this machine, with ngspice 45 and the kit's typical, ss and ff
models. Corners: typ (tt, 3.3 V, 1.2 V, 27 C), slow_cold (ss, 3.0 V, 1.08 V, -20 C),
fast_hot (ff, 3.6 V, 1.32 V, 70 C).

| Row | Limit | typ | slow_cold | fast_hot | Bench |
|---|---|---|---|---|---|
| ota_stability | at least 60 deg | 75.6 | 74.8 | 76.1 | ota_loop |
| buffer_stability | at least 60 deg | 75.0 | 74.9 | 74.4 | buffer_loop |
| bias_startup | at most 15 us | 0.39 | 0.37 | 0.37 | startup |
| droop | at most 0.5 LSB | see below | not run | see below | droop |
| zero_trimmed | at most 1 LSB, 10 samples | see below | see below | see below | trim |
| zero_untrimmed (stretch) | at most 1 LSB | see below | see below | see below | trim |
| dnl, ramp_time, supply_shift, match_level, match_steps, conversion_power, sleep_power | | not run in CI | | | ramp, supply, match, power |
| model_agreement, model_inl, logic_bench, logic_reset, flow_slack, flow_violations | | not built | | | |

Every row not met stands in `signoff/pending` with its reason.

## Commands

Run the tests (the measurement code's tests, after building the logic netlist):

    make test

Run one conversion of the whole circuit at typical and plot OUT to `build/plots/out.png`:

    make conversion

The sign-off is `signoff run signoff/gadwall_ramp.toml` (also `make signoff`). The
project needs the `signoff` command installed on the machine. Only a run whose last
line is SIGNOFF PASS is signed off; SIGNOFF OPEN means that every failure is on the
pending list. CI (`.ci/run`) builds the logic, runs `make test` and then the sign-off.

Other targets: `make bench BENCH=ota_loop CORNER=typ` runs one bench of the sign-off
configuration at one corner, and `make whole BENCH=ramp CORNER=typ` one of the
whole-circuit benches, which are kept out of CI (next section).

## Run time

The whole-circuit benches (ramp, supply, match, power) simulate the logic as the kit's
cell transistors. Before they were written, a 20-clock slice of the whole circuit was
timed at slow_cold. Its CPU time and the other benches' are in the table below.

| Run | Corner | CPU time |
|---|---|---|
| whole-circuit slice, 25 clocks (code 10, 250 us) | slow_cold | see below |
| ota_loop, buffer_loop, startup | each corner | under 1 minute each |

## Tools

ngspice 45, Yosys with read_slang, Python 3 with pytest, the IHP SG13G2 kit under
`$PDK_ROOT`, and `signoff`. `make conversion` also installs matplotlib from PyPI.
