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
                 bias: beta multiplier, start-up, sleep ----> ota, buffer, v2i (IDRV)

                              biphasic current driver, behind OUT
           +-----------+  pha phb dump dis     +-----------------------------------+
 STIM ---->| stim_ctrl |  dsleep               | v2i: I = G (OUT - VRST), G 1 mS   |
 WIDTH[4:0]| (in the   |---------------------->|   amplifiers, Rset 50 kohm, 1:50  |
 POL ----->| logic,    |<----------------------|          |  ISRC                  |
 BUSY <----| DONE, EN) |  gate feedback (4)    | hbridge: SA  SB  SX (to VSS)       |
           +-----------+                       |          E1          E2            |
                                               |          SC  SD (to VSS, also dis) |
                                               +----------|-----------|------------+
                                                          E1 -[1 kohm + 1 uF]- E2
```

The blocks are hand-written SPICE in `ip/`, one a file, with the reason for each size
beside the device. The logic is `rtl/ramp_ctrl.sv` and the driver's sequencer
`rtl/stim_ctrl.sv`, held together by `rtl/gadwall_logic.sv` and mapped onto sg13g2 cells
by Yosys in the build, then written out as SPICE by `scripts/logic_to_spice.py`. ramp_core is drawn
by `layout/ramp_core.py` (doc/layout.md). The top level is `ip/gadwall_ramp.sp`; `ip/gadwall_dac.sp` is
the DAC macro, the same DAC blocks wired alike without the driver, with ramp_ctrl as its
logic.

## Results

Every row below is run by `.ci/run` at every landing, on ngspice 45 with the kit's
models, at typ (tt, 3.3 V, 1.2 V, 27 C), slow_cold (ss, 3.0 V, 1.08 V, -20 C) and
fast_hot (ff, 3.6 V, 1.32 V, 70 C). ramp_core, bias and buffer are drawn, and every bench
that holds them simulates their extractions (capacitance only), with the logic around
them as transistors or co-simulated. The OTA's and the level shifters' own block benches
simulate their schematics, because those blocks are drawn only inside the core. The
rows on ramp, supply and match are judged on the DAC macro (ip/gadwall_dac.sp, the top
level's DAC blocks wired alike, with ramp_ctrl alone as the logic and the driver left
out), the power rows on the top level with the driver asleep; the sleeping driver moved
supply_shift by 0.001 LSB and nothing else (doc/verification.md), and it had made each
whole-circuit run 1.5 to 1.7 times longer (doc/failures/ci_time_driver.md). The
figures are from the CI runs of commits 776161c and a6452a4 on clean clones (the same
figures in both), which ended SIGNOFF PASS
for the whole circuit, each drawn block and the crossings. The stretch row
full_scale_trimmed is unmet, gates nothing and stands in `signoff/pending`.

| Row | Limit | typ | slow_cold | fast_hot | View | Bench |
|---|---|---|---|---|---|---|
| ota_stability | at least 60 deg | 86.5 | 86.6 | 86.3 | schematic | ota_loop |
| buffer_stability | at least 60 deg | 82.7 | 83.0 | 82.2 | extracted | buffer_loop |
| bias_startup | at most 15 us | 0.78 | 0.68 | 0.73 | extracted | startup |
| zero_trimmed, worst of 10 samples | at most 1 LSB | 0.142 | 0.126 | 0.248 | extracted | trim |
| zero_untrimmed, worst of 10 samples (stretch) | at most 1 LSB | 0.755 | 0.738 | 0.771 | extracted | trim |
| full_scale_trimmed, worst of 10 samples (own stretch row, unmet) | at most 1 LSB | 2.267 | 2.105 | 2.427 | extracted | trim |
| droop, change over 1 ms of hold at code 127 | at most 0.5 LSB | 0.0004 | 0.0004 | 0.0004 | extracted | droop |
| conversion_power (top level, driver asleep) | at most 100 uW | 48.2 | | | extracted | power |
| sleep_power (top level, driver asleep) | at most 100 nW | 51.8 | | | extracted | power |
| match_level, code 85 against 1.250 V (typ only) | at most 2 LSB | 0.438 | | | extracted, DAC macro | match |
| match_steps | exactly 85 | 85 | 85 | 85 | extracted, DAC macro | match |
| dnl, codes 0 to 127 | at most 0.5 LSB | 0.009 | 0.006 | 0.012 | extracted, DAC macro | ramp |
| ramp_time, first reset edge to within 0.25 LSB of code 127 | at most 1.35 ms | 1.2959 | 1.2961 | 1.2958 | extracted, DAC macro | ramp |
| supply_shift | at most 1 LSB | 0.098 | 0.091 | 0.116 | extracted, DAC macro | supply |
| wake_departure (own row) | at most 1 LSB | 0.59 | 0.47 | 0.68 | extracted, DAC macro | supply |
| wake_current (own row) | at most 100 uA | 61.5 | 57.2 | 66.9 | extracted, DAC macro | supply |
| wake_departure_power, wake_current_power (own rows, typ only) | at most 1 LSB, 100 uA | 0.48, 53.5 | | | extracted, top level | power |
| core_supply_shift (ramp_core) | at most 1 LSB | 0.094 | 0.084 | 0.112 | extracted | step |
| vdda_strap, vss_strap (own rows): ramp_core, bias, buffer | at most 2 ohm | 1.849, 1.763; 0.813, 0.934; 0.680, 1.001 | | | layout | straps |
| lu_b_margin (own row): ramp_core, bias, buffer | at least 0 um | 13.39, 8.70, 13.70 | | | layout | kit_rules |
| wide_space_margin (own row): ramp_core, bias, buffer | at least 0 um | 0.00, 0.08, 0.06 | | | layout | kit_rules |
| ota_gain, lower of int at 0.40 and 1.74 V (own row) | at least 60 dB | 69.3 | 70.5 | 66.5 | schematic | ota_loop |
| model_agreement, codes 0 to 127 (typ only) | at most 0.25 LSB | 0.007 | | | model, extracted | model |
| model_inl, end-point (stretch) | at most 0.5 LSB | 0.012 | 0.012 | 0.012 | model | model |
| logic_bench, logic_reset (typ only) | 0 failures, 0 outputs | 0, 0 | | | RTL, mapped netlist | logic |
| flow_slack, setup and hold at slow and fast, 5% derate (typ only) | at least 0 ns | 0.146 | | | routed layout | flow |
| flow_violations, routing DRC and antennas (typ only) | at most 0 | 0 | | | routed layout | flow |

signoff/crossings.toml runs ota_stability, buffer_stability and bias_startup, and the
project's own shifter_loop (at most 50 ns), at six crossings of process, temperature,
supply and passives; every figure is met (doc/verification.md). The strap rows are the
largest resistance from each supply pin to a device's tap, from the project's own
`layout/supply_resistance.py` (doc/layout.md). Both trim stretch rows moved with the
mismatch draws when bias and buffer became extractions: zero_untrimmed was 0.637, 0.625
and 0.642 LSB and code 127's move 0.95, 0.84 and 1.26 LSB on the schematic bias and
buffer (doc/failures/full_scale_trim.md). They moved again when the bias gained its
driver branch, which changed its netlist and so the draws: zero_untrimmed from 1.03, 1.01
and 1.05 LSB to 0.755, 0.738 and 0.771 (met), code 127's move from 1.66, 1.20 and 2.26 LSB
to 2.27, 2.10 and 2.43 (CI run of commit 776161c).

The wake rows are the project's own: OUT's largest excursion in RESET (from VSS while the
buffer holds it there, above VRST after the release) and VDDA's current averaged over
100 ns in RESET's first microsecond (doc/failures/wake_pulse.md). The level shifters'
own edges of a few nanoseconds (up to 440 uA) are printed beside it, judged by no row,
and stand in `signoff/pending`.

The extracted core is about 0.5% lower in gain than the schematic (code 127 at 1.6632 V
at typ and 3.0 V in the supply bench). doc/verification.md gives that comparison, the decks' start, both views of the
logic, other codes, the mode changes, the trim rows' samples, the model's block runs,
the planted faults and the run-time history, each with its run.

## Biphasic current driver

Behind OUT, the driver turns the held amplitude into a charge-balanced biphasic current
pulse between two electrodes. v2i (ip/v2i.sp) makes I = G (OUT - VRST): a two-stage
amplifier forces OUT onto the top of a 50 kohm rppd resistor, a second one holds its foot
at VRST and sinks the current, and a cascoded PMOS mirror of 1:50 delivers 50 times that
current to ISRC, so G is 1.000 mS and the reference branches cost 4% of I. Neither OUT nor
VRST sees more than a gate. hbridge (ip/hbridge.sp) steers ISRC: SA and SB (PMOS, 160 um)
to E1 or E2, SC and SD (NMOS, 80 um) from E1 or E2 to VSS, and SX (NMOS, 20 um) to VSS.
Its lines come through the project's level shifters, its gates are fed back to the logic
for break-before-make, and its sleep line (level_shifter_sleep, which comes up asleep
without VDDD) holds SC and SD closed and SA, SB and SX open. stim_ctrl (rtl/stim_ctrl.sv)
sequences a pulse on CLK: STIM's rising edge, taken only while DONE is high and BUSY low,
latches WIDTH and POL, wakes the driver for two clocks of lead-in into SX, then runs phase
A for WIDTH + 1 clocks, one clock of gap on SX and phase B for as long, and then holds dis
(SC and SD closed) for 500 clocks with BUSY high. EN low ends a pulse at once into dis and
restarts the 500 clocks. The driver sleeps (v2i, its bias branch IDRV and the switches'
drive) except from STIM to the end of phase B.

| Pin | Direction | Function |
|---|---|---|
| STIM | in, VDDD | a rising edge starts one pulse, taken while DONE is high and BUSY low |
| WIDTH[4:0] | in, VDDD | phase length, WIDTH + 1 clocks (10 to 320 us), taken two clock edges after STIM rises |
| POL | in, VDDD | low: E1 leads (current from E1 to E2 first); high: E2 leads |
| BUSY | out, VDDD | high from the accepted STIM to the end of the 500-clock hold, and for 500 clocks after EN rises |
| E1, E2 | analog | the electrodes; held at VSS while the driver is idle or asleep, and without VDDD |

The rows below are the driver's own (signoff/driver.toml), on its blocks' schematics with
bias drawn, OUT as a source at the DAC's levels, stim_ctrl co-simulated and the electrode
model (1 kohm in series with 1 uF) as the load. The figures are from `signoff run
signoff/driver.toml` of 2026-12-26; G, the gain at each corner, follows the rppd resistor
and is reported, not held: 0.999, 0.910 and 1.105 mS (typ, slow_cold, fast_hot).

| Row | Limit | typ | slow_cold | fast_hot | View | Bench |
|---|---|---|---|---|---|---|
| drv_supply_shift, code 127 at VDDA 3.0 against 3.6 V | at most 1 code | 0.209 | 0.243 | 0.203 | schematic | drv_supply |
| drv_compliance, full trim at 3.0 V, 1 kohm against 100 ohm | at most 1 code | 0.018 | 0.010 | 0.028 | schematic | drv_supply |
| drv_balance, codes 10 and 127, WIDTH 32 | at most 1% | 0.0028 | 0.0017 | 0.0045 | schematic | drv_pulse_w32 |
| drv_balance_w1, as drv_balance, WIDTH 1 | at most 1% | 0.016 | 0.0011 | 0.022 | schematic | drv_pulse_w1 |
| drv_residual, ten pulses at the minimum spacing and 5 ms after an abort | at most 20 mV | 2.92 | 2.65 | 3.26 | schematic | drv_train |
| drv_dnl, codes 0 to 127 | at most 0.5 code | 0.042 | 0.035 | 0.032 | schematic | drv_dnl |
| drv_zero, code 0 and code 1 with the DAC's 0.17-code zero error | at most 0.5 code | 0.248 | 0.236 | 0.266 | schematic | drv_dnl |
| drv_idle_leak, from the driver's supply into a pin, dis, SLEEP, no VDDD | at most 10 nA | | | 1.82 | schematic | drv_leak |
| drv_edge, 10 to 90% of the current at code 127 | at most 5 us | 0.0005 | 0.0005 | 0.0004 | schematic | drv_pulse_w32 |
| drv_overhead, drv_overhead_w1 (typ), of 20 uA + 5% of I | at most 1 | 0.716, 0.718 | | | schematic | drv_pulse_w32, _w1 |
| drv_sleep (typ, unmet) | at most 10 nW | 32.2 | | | schematic, logic as transistors | drv_sleep |
| conversion_power, sleep_power with the driver in the top (typ) | at most 100 uW, 100 nW | 48.2, 51.8 | | | extracted core, bias and buffer | power |

drv_sleep is unmet and stands in `signoff/pending`: the mapped stim_ctrl (140 cells, 24
flip-flops) leaks 22 nA from VDDD at typ with EN low, and its clock adds about 4 nA
(doc/failures/driver_sleep.md). drv_idle_leak takes the current that reaches each pin
from the driver's supply (SA's or SB's drain), with the pin forced to 0 and 0.5 V through
1 kohm, and the pin's whole current at 0 V (0.03 nA). A pin forced to 0.5 V draws 491 uA
through SC or SD, which dis closes by design, and that case of the plan's wording is in
`signoff/pending` too. At code 127 the pulse draws 60 uA from VDDA beyond the load's and
dumps 35 nC into SX in its three dump clocks (typ). doc/verification.md has the mode
changes, the faults at the pins and the whole chain.

![The whole chain at typ](doc/chain.png)

The plot is from `make chain` (typ, extracted core, bias and buffer, logic
co-simulated): a code-127 conversion, the 500-clock hold that EN's rise starts, and one
pulse of WIDTH 10 into the electrode model. OUT held 1.663 V when the driver woke and
moved by 0.0005 mV during the pulse. The current was 1264.5 uA at the start and 1262.2 uA
at the end of each phase (G 0.999 mS), and the net charge -0.79 pC against 126.2 nC in
phase A (0.0006%). The spikes at each phase's start are the charge parked on ISRC
during the 8 ns of break-before-make, about 3 pC, equal in both phases.

## Model, logic and flow

model/gadwall_ramp.sv is a real-number model of the whole IP: ramp_ctrl as it is, each
line delayed by its shifters, and int moved by each transfer's charge equation with the
OTA's input offset at the level int has reached, S5's opening and the buffer's offset and
gain. The model bench (tb/model_bench.py) takes these from its own block runs at the
corner, at VDDA 3.0 and 3.6 V and the corner's own, runs the model in Icarus, and at typ
runs a transistor ramp of its own (bench phases at 100 kHz) to judge it. From 3.0 to
3.6 V the model predicts the supply bench's code-127 change within 0.006 LSB (R19). These
figures and those below are from the CI run above (model, extracted core and RTL).

![Model against transistors at typ](doc/model.png)

The logic bench (tb/logic_bench.sv) runs ramp_ctrl inside the model in Icarus with ten
sets of shifter delays and checks every code, the phases' non-overlap at the gates, CODE
capture, EN low with the clock parked, short EN pulses and the wake from hold (822,472
checks). The driver's pulse sequencer, stim_ctrl, has a bench of its own
(tb/stim_bench.sv) with nine sets of shifter delays on its switch and sleep lines. It
checks every WIDTH with both POL clock by clock, WIDTH and POL changed in mid-pulse, STIM
while DONE is low and while BUSY, the 500-clock hold after every pulse and every abort,
EN low in each part of a pulse with the clock parked high, parked low and running, the
gates' non-overlap and that the sequencer's clock stops when idle or with EN low
(552,845 checks). Both benches add into the same figures. The reset test maps
rtl/ramp_ctrl.sv and rtl/stim_ctrl.sv with Yosys and holds every output of both netlists
known after EN falls with no clock edge. The flow bench (flow/run.py) takes each block
through the kit's stock OpenROAD flow on its own floorplan with the slow and fast
Liberty, keeping the RTL's state encoding, and times the routed layout one corner at a
time in OpenSTA with a 5% derate. Its figures are the worst slack and the summed
violations over both blocks.

| Block | Die | Cells besides fill | Setup slack | Hold slack | Violations |
|---|---|---|---|---|---|
| ramp_ctrl | 95.0 x 95.0 um (9,028 um2) | 139 | 39.0 ns | 0.16 ns | none |
| stim_ctrl | 117.6 x 117.6 um (13,836 um2) | 206 | 39.1 ns | 0.15 ns | none |

![A co-simulated conversion at typ](doc/conversion.png)

The plot is from `make conversion` (schematic core, typ): OUT over the whole code-127
conversion, DONE and the reset line, and the four switch gates at the third transfer's
falling CLK edge and the rising edge after it.

The datasheet (doc/datasheet.md) gives the trim procedure, power at all three corners
and a .noise estimate; `scripts/plot_datasheet.py RUN --label NAME` draws its plots.

## Layout

![ramp_core as drawn](doc/ramp_core.png)

ramp_core (the OTA, the switch array with its level shifters and gating, the capacitor
grid and the 1 pF on int), bias and buffer are each placed one device at a time from the
kit's PCells by a short script of their own (`layout/ramp_core.py`, `layout/bias.py`,
`layout/buffer.py`) with the shared helpers of `layout/draw.py`, in rows of one device
kind with a channel of Metal3 tracks each and a Metal4 trunk for a net that leaves its
channel. There is no router. Cs sits at the grid's inner corner nearest the switches
with dummies on all four sides, the bias's 1:8 pair is common-centroid and the buffer's
input pair interdigitated, each with dummies. VDDA and VSS run on straps within 2 ohms of
every tap, and in ramp_core the level shifters' and gating's supplies meet the analog
ones only at the pins (doc/layout.md, with bias.png and buffer.png). From the CI run of
commit aa0ccd6 (the blocks' configurations, and `make strays`):

| Figure | ramp_core | bias | buffer |
|---|---|---|---|
| size (bounding box) | 262.6 x 489.5 um (128,523 um2) | 48.3 x 100.3 um (4,843 um2) | 130.2 x 52.7 um (6,866 um2) |
| DRC (kit deck), LVS (Magic and netgen) | clean | clean | clean |
| LU.b margin, wide-metal spacing margin (own script) | 13.39 um, 0.00 um | 8.70 um, 0.08 um | 13.70 um, 0.06 um |
| largest pin-to-tap resistance, VDDA and VSS (own script) | 1.849, 1.763 ohm | 0.813, 0.927 ohm | 0.680, 1.001 ohm |

The strays on Cs's top plate are 0.0004 fF from the lines that swing while it floats,
-0.0001 fF between S3's and S4's gate wires, and 1.08 fF to its own bottom plate.

## Commands

Run the tests (the measurement code's tests, after building the logic netlist and its
Icarus image):

    make test

Run one co-simulated conversion of the whole circuit at typical and plot OUT, DONE and
the switch gates to `doc/conversion.png`. It takes about 20 minutes on an idle machine
(each run of the supply bench, a conversion of the same length, took 20.5 minutes at
fast_hot, signoff sim of 2026-12-25), and says so before it starts:

    make conversion

Draw ramp_core, bias and buffer to `build/layout/`, extract the core and print the
strays on Cs's top plate:

    make layout
    make strays

The sign-off is `signoff run signoff/gadwall_ramp.toml` for the whole circuit,
`signoff run signoff/NAME.toml` for each drawn block (ramp_core, bias, buffer) and
`signoff run signoff/crossings.toml` for the blocks' short benches at six crossings of
process, temperature, supply and passives (all six, with the driver's, by `make signoff`). The project
needs the `signoff` command installed on the machine. Only a run whose last line is
SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure is on the pending
list. CI (`.ci/run`) builds the logic and the layouts, runs `make test`, prints the
strays and then runs the six sign-offs side by side.

`signoff run signoff/driver.toml` is the driver's sign-off, which CI runs beside the
others. `make chain` runs the whole chain at typ and plots it to `doc/chain.png` (about
45 minutes of one core), and `signoff sim tb/driver_runs.toml BENCH --corner typ` runs
one of the driver's mode-change runs (drv_abort_a, drv_abort_b, drv_sag, drv_loads) or
its blocks' own benches (v2i_dc, v2i_wake, hbridge_switch, hbridge_leak).

Other targets: `make bench BENCH=ota_loop CORNER=typ` runs one bench of the sign-off
configuration at one corner, `make codes CODES=0,1,127` converts a list of codes at
typ, `make views` runs the power bench's conversion with both views of the logic, and
`make long BENCH=supply_order CORNER=typ` runs one bench of tb/long_benches.toml at one
corner. The mode-change runs are `make wake`, `make supply_order`, `make step_mismatch`
and `make crossings` (the design runs at the crossings: the trim search, the OTA's trim
sweep and code 1). The first three run their corners or samples in parallel on up to
six cores, and wake and supply_order take about half an hour each. crossings runs one
bench at a time. `make flow` and `make logic_bench` run the flow and
the logic bench in build/, in about 2 minutes and 5 seconds.

## Run time

The CI run of commit 7b06753 on a clean clone took 54.0 minutes (3,240 s) on 8 cores,
with the five configurations side by side, the drawn core's sign-off given one job slot
(`-j 1`) and the blocks' and crossings' two each. One design run of the wake bench shared
the machine for its first 9 minutes. The longest job was the supply bench at slow_cold,
36.8 minutes. Job times from the times of each run's files:

| Bench (three extractions) | typ | slow_cold | fast_hot |
|---|---|---|---|
| supply (two ngspice processes, side by side) | 31.0 min | 36.8 min | 31.2 min |
| ramp | 31.0 min | 34.8 min | 30.7 min |
| step (ramp_core's configuration) | 32.5 min | 17.8 min | 24.6 min |
| match | 21.3 min | 21.6 min | 22.0 min |
| droop | 19.8 min | stopped at 0.1 min | 20.4 min |
| power (KLU) | 18.5 min | | |
| model (the transistor ramp at typ only) | 12.2 min | 2.3 min | 2.0 min |

That run stopped in the droop bench at slow_cold (doc/failures/droop_start_stop.md).
The CI run of its fix, commit aa0ccd6, took 63.1 minutes (3,788 s) and passed, with two
design runs of the droop bench on the machine for its first 27 minutes. Each bench now
simulates three extractions and the core's strapped netlist, which is larger, so the
supply and ramp jobs take 20 to 25% longer than on the schematic bias and buffer (48.3
minutes for the CI run of commit ba2b43d). Under 60 minutes on an idle machine is not
shown by either run, and stands in `signoff/pending` (doc/verification.md keeps the
history).

The driver adds its own sign-off and, in the top, made every whole-circuit run longer:
the sleeping driver's 180 devices 1.5 to 1.7 times, and both controllers as transistors
2.5 times for the match bench (doc/failures/ci_time_driver.md). The CI run of commit
72d2180 was stopped after 73 minutes and that of commit 9ca6723 by the CI's own limit of
7,200 s. Since then the specification's rows but power run on the DAC macro, and the CI
run of commit 776161c on a clean clone passed in 104.2 minutes (6,254 s) with the six
configurations side by side. Its job times, wall times from the jobs' start and end
(load 11 to 14 on 8 cores for the first 50 minutes):

| Job | typ | slow_cold | fast_hot | Started after |
|---|---|---|---|---|
| supply (DAC macro, two ngspice processes) | 43 min | 48 min | 41 min | 0 min |
| ramp (DAC macro) | 41 min | 47 min | 41 min | 0 min |
| droop | 25.5 min | 28.9 min | 18 min | 21 to 41 min |
| power (top level, both controllers as transistors, one deck) | 61.5 min | | | 43 min |
| power, two decks side by side (commit a6452a4) | 39.5 and 29 min | | | 43 min |
| match (DAC macro, ramp_ctrl as transistors) | 29 min | 30 min | 28 min | 42 to 47 min |
| step (ramp_core's configuration, one job slot) | 20 min | 23 min | 22 min | 1 to 44 min |
| the driver's configuration, whole | 55 min on two job slots | | | 0 min |

The power bench was the last job, so it now runs as two decks side by side (the
conversion, sleep and the wake after it; a conversion, hold and the stop), and the CI run
of commit a6452a4 on a clean clone passed in 82.5 minutes (4,947 s) with the same figures.
Its power decks took 39.5 and 29 minutes side by side from 43 minutes in and ended last,
at 82 minutes; ramp_core's sign-off ended at 69 minutes and the driver's at 57.
Under 60 minutes is not met and stands in `signoff/pending` (ci_wall_time).

## Tools

ngspice 45 with its d_cosim code model and ivlng, Icarus Verilog 13, Yosys with
read_slang, the machine's python3 with its venv module, the IHP SG13G2 kit under
`$PDK_ROOT` with its KLayout PCells, and `signoff`. The Python packages that the project
imports (requirements.txt: klayout, psutil for the kit's PCells, pytest, matplotlib,
numpy and scipy) are installed from PyPI into `build/venv` by `make venv`, which every
target that runs Python asks for first, because the machine's python3 refuses pip
installs. make puts that environment first on PATH, so the benches' `python3` is its
own. CI passes with an empty HOME and PATH=/usr/local/bin:/usr/bin:/bin.
