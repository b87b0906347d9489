Design review
=============

The plan was reviewed before any circuit existed, again for two cases found later by
reading the plan and the specification (S1, S2), and a second time once the first
transistor version had run (R12 to R18), a third time on the whole circuit at three
corners (R19 to R23), and a fourth time on the drawn core and the plan beyond the
specification (R24 to R26, and R27 to R32 for the stimulation driver). Each fault below has a failing case, a
severity, the fix taken and the bench or test that covers it. The last column says
whether that coverage has been run, and how.

.. list-table::
   :header-rows: 1
   :widths: 5 32 12 25 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by, and status
   * - R1
     - A half-size dummy for S3 on the top plate and one for S4 on vg break the
       cancellation between S3 and S4. With 0.5/0.45 um switches the residual is about
       0.14 mV a step, so code 85 lands 1.2 LSB low and the supply shift grows to
       0.5 LSB.
     - margin on supply_shift and match_level
     - S3 and S4 are the same 0.6/0.45 um NMOS with the same gate swing. The two
       dummies (0.3/0.45 um) sit on the top plate of Cs, on the complements of ph1e
       and ph2e. None on vg or S2.
     - Step bench at typ (signoff sim, schematic, 2026-12-25): mean steps 10.033, 10.037
       and 10.042 mV at VDDA 3.0, 3.3 and 3.6 V, a change of 0.118 LSB over 127 steps.
       In the CI run of commit d322615 (schematic): match_level 0.022 LSB at typ and
       supply_shift at most 0.011 LSB at the three corners.
   * - R2
     - A droop run through the logic at 1 MHz with CLK running in hold is about 1,130
       clocks, and its 3 us reset is shorter than the bias start-up.
     - blocks CI
     - The controller's clock is gated in HOLD. The droop bench drives bias, ramp_core
       and buffer with bench phases through the level shifters, resets at 100 kHz,
       steps at 1 MHz and then holds statically for 1 ms.
     - tb/droop.sp, row droop, in the CI run of commit d322615 at every corner
       (schematic): at most 0.001 LSB, held level 1.6679 to 1.6703 V, 9.5 to 10.4
       minutes a corner.
   * - R3
     - A whole conversion on transistors may not fit the per-job and CI time.
     - blocks CI
     - No delay line, logic of 82 cells (13 flip-flops). A slice of the whole circuit
       at slow_cold is timed first.
     - A 25-clock slice at slow_cold took 371 s of CPU (README). It confirmed the fault:
       a code-127 conversion on transistor logic is close to an hour. Followed up by
       R12.
   * - R4
     - A delay line for dead time leaks more than the whole logic budget.
     - blocks sleep_power
     - Break-before-make through the gate feedback: each phase gate returns through a
       down-shifter, and a phase rises only after the opposite gates are seen low.
     - The ramp bench prints the smallest gap between overlapping gates, in CI at every
       corner: 6.4 ns (typ), 7.3 ns (slow_cold), 5.8 ns (fast_hot), co-simulated logic.
       On transistor logic the match bench prints it too: 6.3 ns (typ), 7.2 ns
       (slow_cold) and 5.8 ns (fast_hot). Both from the CI run of commit d322615,
       schematic.
   * - R5
     - With VDDA up and VDDD absent, every shifter latch powers up at random, which can
       wake the analog or tie VREF to VSS through S1 and S2.
     - breaks a function
     - The sleep shifters come up asleep (capacitive preset), and sleep forces every
       switch into its SLEEP position in the VDDA domain.
     - tb/level_shift.sp prints sleep_out_v after a VDDA ramp with VDDD at 0 V; run at
       typ, slow_cold, fast_hot and the sf and fs crossings, all asleep. `make
       supply_order` at the three corners with 2 us and 1 ms VDDA ramps: VDDA at most
       1.43 nA without VDDD, S1 to S4 open, S5 closed, OUT at VSS, then code 3 within
       0.052 LSB (README). Run once, outside CI, with the logic co-simulated.
   * - R6
     - EN seen only through the synchroniser: with CLK stopped after EN falls the part
       stays awake, and at power-up the state is unknown.
     - breaks a function
     - EN low clears ramp_ctrl asynchronously. Only its release is synchronised.
     - Logic bench (tb/logic_bench.sv, row logic_bench): EN falls in STEP, RESET and
       HOLD with CLK parked high or low and no clock edge after it; within 2 us every
       phase gate and rst are low, sleep and sleep_buf high, DONE low, OUT at 0 V, and
       they stay so for three periods. EN pulses of 100 ns, 3 us and 6 us in mid-step each
       give a fresh RESET and exactly CODE transfers. The reset test on the mapped netlist
       (tb/reset_test.sv, row logic_reset): from unknown inputs, with EN driven low and
       CLK held low or high from time zero, all eight outputs are known. signoff sim of
       2026-12-25: 822,472 checks, 0 failures, 0 unknown outputs. The power bench, in CI
       at typ, stops CLK low as EN falls: VDDA draws 39 pA 50 us later (CI run of commit
       d322615, schematic).
   * - R7
     - Waking after a code-127 hold dumps Cf's charge onto OUT before the OTA is biased.
     - margin now, a stimulus artefact later
     - All three S5 devices close in SLEEP, so int and vg rest at VRST. The buffer wakes
       one clock after the OTA.
     - `make wake` (code-127 hold, two clocks of EN low, wake, code 127 again,
       co-simulated) at typ, slow_cold and fast_hot, and after 10 ms of sleep at
       fast_hot: OUT never above 0.40039 V in RESET, held levels within 0.0002 LSB
       (README). Run once, outside CI.
   * - R8
     - Trim added 0 to 15 units on one side only, so mid code carried 16 mV of offset.
     - blocks match_level
     - TRIM steers 0 to 15 units into one folding node against a fixed 8 in the other.
     - tb/ota_trim.sp, with the OTA at its final 2 uA: code 1000 gives 0.05 mV at typ,
       the ends -18.9 and +16.6 mV, within 20% of -16 and +14 mV. At fast_hot the ends
       are -20.8 and +18.2 mV, 30% out. Run at all three corners.
   * - R9
     - The model had no block run for its step, so an offset put in the wrong block
       moves code 127 by 0.8 LSB.
     - blocks model_agreement
     - The model bench runs its own block runs at the corner: the OTA's input offset
       over int from 0.40 to 1.76 V and over the trim code, the buffer's offset and gain
       (tb/model_blocks.sp), and RESET then 8 transfers at 100 kHz, which give S5's
       opening and the charge a transfer brings (tb/model_step.sp), at VDDA 3.0 and
       3.6 V and the corner's own.
     - Model bench (tb/model_bench.py, row model_agreement): at typ the model lies within
       0.005 LSB of the bench's own transistor ramp at every code, and its end-point INL
       is 0.012 LSB at every corner (CI run of commit ba2b43d, extracted core).
   * - R10
     - Stepping VDDA only in hold sees coupling, not the shift built over 127 transfers.
     - a binding row could pass wrongly
     - Two conversions from SLEEP at 3.0 and 3.6 V, then a sag in hold. The larger
       shift is the figure.
     - The supply bench prints both levels and both mean steps, in CI at every corner
       (since commit cf58b76 as two decks, tb/supply_low.sp and tb/supply_high.sp, run
       side by side by tb/supply_pair.py, each conversion from SLEEP). Before that: the
       conversions differ by 0.009 to 0.011 LSB and the mean steps by at most 0.001 mV
       (CI run of commit d322615, schematic). At typ its mean steps, 9.993 mV at 3.0 V
       and 9.992 mV at 3.6 V, are within 0.005 LSB of the step bench's 10.033 and
       10.042 mV (signoff sim, 2026-12-25). Scaled to 127 steps, though, the step
       bench's change from 3.0 to 3.6 V is 0.118 LSB against the supply bench's
       0.010 LSB, the other way round. The step bench runs at 1 MHz with int below
       0.57 V; why the two differ in their change was not found.
   * - R11
     - Headroom checked at 1.67 V, while full trim reaches 1.74 V.
     - margin
     - Margins are printed with the output at 1.74 V.
     - tb/buffer_loop.sp prints tail_margin_v at 1.74 V (0.46 V at slow_cold). Run at
       every corner.
   * - S1
     - CODE is latched at the first RESET edge, two to three clocks after EN rises, and
       DONE is low through SLEEP and RESET. A CODE write that meets that edge can be
       taken as any mix of bits (63 to 64 can give 127).
     - breaks a function
     - The pin table requires CODE stable from before EN rises until DONE is high.
     - Logic bench (row logic_bench): CODE changed after the first RESET edge (in
       RESET's first and last clock, and after ten transfers) leaves the conversion at the
       old code, and the next conversion takes the new one; CODE changed one clock before
       the first RESET edge is taken. At ten sets of shifter delays, signoff sim of
       2026-12-25, 0 failures. A CODE change at the edge itself is not simulated (the RTL
       bench has no metastability), so the pin table's rule stands.
   * - S2
     - Every row uses the schematic core, so stray capacitance from ph1 to Cs's top plate
       in the drawn core (1 fF more than ph2's gives 0.95 LSB over 127 steps) is never
       judged.
     - a binding row could pass wrongly
     - A kind-analog configuration for ramp_core with DRC and LVS, and the step bench on
       its extraction, held with the buffer's shift to 1 LSB.
     - Layout and extraction not built, listed pending.
   * - R12
     - A whole conversion with the logic as 830 PSP transistors takes 31 to 43 minutes,
       so dnl, ramp_time, supply_shift and the match rows ran only by hand at typ.
     - blocks CI and every corner of the defining rows
     - ramp and supply co-simulate the mapped netlist in Icarus through d_cosim, with kit
       buffers at transistor level on every line at the boundary. match and power keep
       the transistor logic (R16).
     - A co-simulated 26-clock slice at slow_cold took 138 s of CPU (README). ramp,
       supply and match run in CI at all three corners: met in the CI run of commit 88459fe (README).
   * - R13
     - The conversion decks stopped with 'timestep too small' during their power-up ramp
       depending on the code and stop time, so a user could not simulate most codes.
     - a row can go unmeasured
     - Conversion decks start with both rails up and EN low. The fixture holds, for the
       operating point only, the nodes that SLEEP leaves floating and the switch gates.
     - `make codes` at typ: codes 0, 1, 2, 85 and 127 each made exactly
       their transfers and held within 0.07 LSB (README). doc/failures/convergence.md lists the operating
       points tried alone.
   * - R14
     - OUT jumps to about 0.71 V for under 1 us when the buffer wakes.
     - a stimulus artefact once the current driver follows OUT
     - The buffer is biased one clock before it is released, with OUT held at VSS and
       n1 tied to the mirror's diode, and its tail is halved so that XM5 conducts through
       the rising slew (doc/failures/buffer_wake.md).
     - The wake run at every corner (R7): highest OUT in RESET 0.024, 0.039 and 0.013 LSB
       above VRST. In CI, the own rows wake_peak (supply bench, three corners) and
       wake_peak_power (power bench, typ) held it to 1 LSB: 0.024 LSB in the power bench
       and 0.025, 0.042 and 0.013 LSB in the supply bench at typ, slow_cold and fast_hot
       in the CI run of commit d322615. That figure could not see the bias start-up's
       pulse below VRST (R23), and the wake rows of R23 replace it.
   * - R15
     - buffer_loop's operating point converges only through the transient fallback.
     - a stability row could pass wrongly
     - The deck guesses every node of the bias and the buffer with .nodeset
       (doc/failures/buffer_loop_op.md).
     - No fallback at typ, slow_cold, fast_hot and the six crossings of tb/crossings.toml
       (signoff sim), and no fallback note in the CI runs of commits 549bcef and d322615.
   * - R16
     - With zero-delay co-simulated cells, match_steps at slow_cold can't fail on the
       logic's timing.
     - a main-function row could pass wrongly
     - The match bench keeps the logic as transistors at all three corners.
     - match in CI on the transistor logic: 85 steps at all three corners, and code 85
       within 0.022 LSB at typ, in the CI run of commit d322615 (KLU at a relative
       tolerance of 3e-4; 0.020 LSB at 1e-4 in that of commit 88459fe).
   * - R17
     - One CI run holds about 360 CPU minutes once every whole-circuit row runs at three
       corners.
     - blocks CI
     - CI aims at 30 minutes and is held under 60, the longest job under 45.
     - The README's run-time table. The CI run of commit 88459fe took
       58 minutes and 311 CPU minutes; its longest job, match at slow_cold, 32.5 minutes.
       The CI run of commit 549bcef took 64 minutes and 317 CPU minutes, over the aim.
       With a shorter trim search and the match bench on KLU at 3e-4, the CI run of
       commit d322615 took 35.3 minutes; its longest job, supply at slow_cold, 25.7
       minutes. Met under 60 minutes, not at the 30-minute aim. With the drawn core
       extracted in every bench, the CI run of commit 34da62e took 83 minutes (supply
       at slow_cold 83 minutes), because the level shifters' inner nets ran the width
       of the core (doc/failures/shifter_wiring.md). With them drawn as columns, the CI
       run of commit 717be8a on a clean clone took 44.4 minutes; its longest job,
       supply at slow_cold, 44.0 minutes. Met under 60 minutes, not at the 30-minute
       aim, and the longest job is just under 45. With the supply bench as two
       ngspice processes of one command bench, as the plan allows, the CI
       run of commit 62eade6 on a clean clone took 53.2 minutes; its longest job,
       supply at slow_cold, 33.3 minutes against 44.0. The two processes of each supply
       job put 12 ngspice runs on the 8 cores for the first half hour, which delayed
       match and power, so the whole run took longer. Met under 60 minutes, 23 minutes
       over the 30-minute aim; the run is bound by the benches' CPU time (README). With
       the model, logic and flow benches added and the power deck on KLU, the CI run of
       commit ba2b43d on a clean clone took 48.3 minutes, its longest job supply at
       slow_cold 29.4 minutes. Met under 60, 18 minutes over the aim. With the driver in
       the top, the CI runs of commits 72d2180 and 9ca6723 did not end (the sleeping
       driver made every whole-circuit run 1.5 to 1.7 times longer, and both controllers
       as transistors the match bench 2.5 times; doc/failures/ci_time_driver.md). With
       the specification's rows but power judged on the DAC macro, the CI run of commit
       776161c took 104.2 minutes; its longest job, power on the top level, 61.5 minutes.
       With the power bench as two decks side by side, the CI run of commit a6452a4
       took 82.5 minutes; its longest job, the power bench's first deck, 39.5 minutes.
       Not met under 60 with the driver: ci_wall_time stands in signoff/pending.
   * - R18
     - The plan named the wrong strays on Cs's top plate; the drawn core could fail
       match_level or pass its own row with a bad layout.
     - a binding row could pass wrongly
     - The three kinds of stray are printed for the drawn core, and match_level runs on
       its extraction.
     - ``make strays`` in CI on the extraction of commit 717be8a (Magic, capacitance
       only): lines swinging while the plate floats -0.005 fF (-0.017 LSB at code 85),
       S3 against S4 gate wire 0.0001 fF, plate to plate 1.08 fF (0.37 LSB at code 85,
       mostly the unit's own fringe, which each unit of Cf has too). match_level and
       core_supply_shift run on the extraction in CI (README). Cs sits at the grid's
       inner corner nearest the switches with dummies on all four sides, and its plate
       wires leave west and south.
   * - R19
     - The step bench's change from VDDA 3.0 to 3.6 V, scaled to 127 steps (0.118 LSB on
       the schematic), and the supply bench's change of code 127 (0.009 LSB) disagree,
       and the drawn core's own row core_supply_shift rests on the step bench.
     - a row's figure is not understood
     - Carried by the model: its block runs take the step over the level int has
       reached and over VDDA, and predict both benches' change.
     - Model bench: from 3.0 to 3.6 V the model predicts a change of the low step,
       scaled to 127 steps, of 0.104, 0.093 and 0.126 LSB, and a code-127 change of
       0.091, 0.081 and 0.112 LSB (typ, slow_cold, fast_hot). The supply bench gave
       0.096, 0.086 and 0.114 LSB, within 0.006 LSB of the prediction (both from the CI
       run of commit ba2b43d, extracted core). The code-127 change is smaller than 127 low
       steps' because the zero level rises with VDDA by about 0.1 mV and so takes back
       part of the steps' fall. On the drawn core the step bench (1 MHz) gives
       core_supply_shift 0.085, 0.057 and 0.116 LSB; the schematic's old disagreement
       (0.118 against 0.009 LSB) was not traced further.
   * - R20
     - Every whole-circuit deck started with a jump: as the fixture's holds released, int
       fell from 0.40 to 0.15 V and OUT to -0.10 V within 2 ns.
     - a figure could be taken over a non-physical event
     - The buffer's tail is held where SLEEP leaves it, and the holds at VDDA at the
       deck's starting VDDA. With the OTA's holds at their sleep levels too the power
       deck's operating point failed, so they stay, and tb/conversion.inc states the
       settle that every figure skips (the first 1 us).
     - First 20 us of the ramp, match, power and both supply decks at their corners
       (slices by hand, extracted core): int dips by 57 to 76 mV and is back within
       1 mV within 0.08 us, OUT within 0.96 mV of VSS (before: int down by up to 320 mV
       and OUT to -0.11 V for about 1 us). doc/verification.md. Met by the stated
       settle; int is not within 1 mV over the whole 20 us.
   * - R21
     - Sleep power is a row at typical only (19.8 nW), but at fast_hot the logic's
       leakage puts it near 519 nW.
     - a user-facing figure is missing
     - Carried by the datasheet: conversion and sleep power at all three corners, from
       the power bench, with the rail that carries the sleep current.
     - Datasheet, Power: 48.23, 34.00 and 67.18 uW and 19.74, 4.50 and 517.23 nW (typ,
       slow_cold, fast_hot); VDDD carries 99% or more of the sleep current (16.4, 4.1
       and 389 nA). typ from the CI run of commit 62eade6, fast_hot signoff sim of
       2026-12-25, slow_cold the power deck on KLU by hand, because its operating point
       failed on the sparse solver there; the deck has run on KLU since. Written.
   * - R22
     - The README was 360 lines, with the commands after the run logs.
     - a new user can't find how to run it
     - The README keeps what the IP is, its block diagram, the results table, the
       commands, the run time and the tools; the verification runs and the run-time
       history are in doc/verification.md and the layout's description in
       doc/layout.md.
     - README 182 lines. Read at the next review.
   * - R23
     - The bias start-up overshot at every wake: VDDA drew about 0.6 mA for 30 ns at
       the first RESET edge and OUT rose to 0.087 to 0.167 V against the preset, unseen
       by the row wake_peak.
     - a stimulus artefact, and a pulse on the battery rail at every conversion
     - The start-up injects a bounded current: four 0.3/10 um devices in series (2.2 to
       3.0 uA where a 1/1 um device gave 51 to 69 uA), and XMK, four units, ends it
       within about 0.2 us (doc/failures/wake_pulse.md). bias_startup 0.74, 0.38 and
       0.48 us (slow_cold, typ, fast_hot) from 0.51, 0.48 and 0.45 us.
     - Own rows wake_departure and wake_current (supply bench, both conversions, every
       corner) and wake_departure_power and wake_current_power (power bench, typ): in
       the CI run of commit 62eade6, departure 0.56, 0.46 and 0.66 LSB and current 57.9,
       54.6 and 62.5 uA (typ, slow_cold, fast_hot), 0.46 LSB and 50.3 uA in the power
       bench; before the fix, wake slices by hand gave 8.6 to 16.8 LSB and 157 to 245 uA.
       Met. The level shifters' edges (385 to 580 uA for a few nanoseconds, printed as
       wake_ivdda_edge_ua) are not judged and stand in signoff/pending.
   * - R24
     - ramp_core's VDDA and VSS were single 0.20 um Metal4 trunks with single-cut vias,
       207 and 286 ohms from the pins to the farthest tap, with the level shifters' and
       gating's returns on the trunk that S2's source sits on.
     - a binding row could fail on silicon while every run passes
     - Every drawn block has supply straps (tie strips stacked up to TopMetal1, TopMetal2
       spines, supply source strips brought down to the ties on Metal1). In ramp_core the
       shifters and HV gating have their own VDDA and VSS spines, which meet the
       analog ones only at the pins. The four phase shifters lost their unused OUT
       drivers (level_shifter_outb).
     - Own rows vdda_strap and vss_strap in each block's configuration
       (layout/supply_resistance.py): ramp_core 1.849 and 1.763 ohms, bias 0.813 and
       0.927, buffer 0.680 and 1.001, in the CI run of commit 7b06753. Supply bench at
       typ through the worst strap resistances (design run, doc/layout.md): code-127
       shift 0.129 LSB through the old trunks' 207 and 286 ohms, 0.098 LSB through the
       straps'. The shifters' edges at wake fell from 407, 259 and 580 uA to 338, 253 and
       439 uA (wake runs, doc/verification.md), not enough to mend them, so
       shifter_edge_current stays in signoff/pending.
   * - R25
     - Trim nulls OUT in RESET, so the trimmed OTA carries the opposite of the buffer's
       offset into every step, and code 127 moved by up to 1.26 LSB after trim. The
       datasheet said trim nulls S5's charge, which arrives after the reading.
     - a user-facing accuracy figure is unbounded
     - Own stretch row full_scale_trimmed on the trim bench. One attempt, a search that
       also reads the codes either side and keeps the one whose larger error is least,
       met it in a design run (0.61, 0.63 and 0.58 LSB, zero at most 0.34 LSB) but reads
       int, which is no pin, so it was not adopted (doc/failures/full_scale_trim.md). The
       datasheet's sentence is corrected.
     - full_scale_trimmed printed at every corner in CI, unmet and in signoff/pending.
   * - R26
     - The crossings, the supply order and the wake after a hold had last run on the
       schematic core before the bias start-up was bounded.
     - a mode change is vouched for by runs of an older circuit
     - signoff/crossings.toml runs startup, ota_loop, buffer_loop and level_shift at the
       six crossings in CI, with bias and buffer extracted. Supply order and the wake
       after a code-127 hold were rerun on the extracted macro.
     - Crossings in the CI run of commit 7b06753: phase margins at least 81.6 degrees,
       start-up within 0.67 us, shifter loop within 6.5 ns, all met. Supply order: code 3
       within 0.028 LSB, VDDA at most 0.87 nA without VDDD. Wake after the hold: 127
       transfers at every corner, departures 0.28 to 0.68 LSB (doc/verification.md).

   * - R27
     - VREF and VRST have no specification: each transfer draws 80 fC from VREF and
       returns it into VRST, SLEEP from code 127 dumps about 1.4 pC into VRST, and the
       hold's time limit (0.5 LSB in about 0.7 s at fast_hot) is stated nowhere.
     - a user-facing figure is missing
     - Carried by the driver's datasheet, which states each reference pin's charge and
       allowed source impedance and the hold time at each corner.
     - Open: waits for the datasheet. v2i adds no load to VRST (gates only).
   * - R28
     - A driver that takes the next STIM a few clocks after phase B, with WIDTH and POL
       unlatched, builds DC on the electrodes (0.13 V from back-to-back pulses at 1%
       imbalance, 0.41 V left by an abort) and can give two phases of one sign.
     - tissue safety: DC on the electrodes
     - stim_ctrl latches WIDTH and POL at the pulse's start and holds dis for 500 clocks
       after every pulse and every EN low, with BUSY high and STIM ignored.
     - drv_residual (drv_train: ten pulses at the minimum spacing, then an abort 32 us
       before phase A's end), signoff run of signoff/driver.toml of 2026-12-26: 2.92,
       2.65 and 3.26 mV (typ, slow_cold, fast_hot) 5 ms after the abort, under 0.0002 mV
       at the train's pulses. Met. The stim_ctrl bench changes WIDTH and POL in
       mid-pulse and checks the hold after every pulse and abort (552,845 checks, no
       failure, tb/logic.py).
   * - R29
     - Headroom was worked at nominal current into 1.5 kohm; at full trim and G 20% high
       the source clipped, phase A harder than B.
     - breaks the promised current
     - The promised load is 1 kohm + 1 uF. v2i's output pair and cascode are 2400 um
       wide, with 0.3 V each at 1.6 mA, and SA and SB drop 0.10 V.
     - drv_compliance (drv_supply, full trim, VDDA 3.0 V, WIDTH 32): 0.018, 0.010 and
       0.028 code; E1 at phase A's end 1.79, 1.63 and 1.98 V with 1.09, 1.21 and 0.92 V
       left across the source (same run as R28). Met. G is 0.999, 0.910 and 1.105 mS,
       so full trim reached 1.48 mA at fast_hot, not the plan's 1.61 mA.
   * - R30
     - A source that pushes one way clips a negative net offset, so code 1 can go
       missing.
     - breaks the smallest stimulus steps
     - v2i takes VRST as its reference with no trim of its own in this first cut, its
       input amplifier's first stage sized at the second stage's density so that it has
       no systematic offset.
     - drv_zero (code 0 with OUT 0.17 code high, code 1 with OUT 0.17 code low, the
       DAC's trimmed zero error): 0.248, 0.236 and 0.266 code; drv_dnl 0.042, 0.035 and
       0.032 code (same run). Met without mismatch. Under mismatch it waits for the
       driver's drawing.
   * - R31
     - The idle-leak row measured the current through the electrode capacitor, which is
       zero at any leakage, and the driver's lines had no HV gating to hold them
       without VDDD.
     - tissue safety: a row that proves nothing
     - hbridge's sleep line (level_shifter_sleep) closes SC and SD and opens SA, SB and
       SX by itself, and comes up asleep without VDDD.
     - drv_idle_leak at fast_hot: 1.82 nA from the driver's supply into a pin, 0.03 nA
       of whole pin current at 0 V (same run). Met. The pin's whole current forced to
       0.5 V is dis's own discharge, 491 uA, and that case stands in signoff/pending
       (drv_idle_leak_half_volt).
   * - R32
     - A driver biased through every conversion breaks conversion_power, a 1:1 mirror
       doubles its current, and the dump's clocks cost over 10% of I at small WIDTH.
     - breaks a locked row
     - The driver sleeps but from STIM to the end of phase B, including the bias's
       IDRV branch. v2i's mirror is 1:50 and its reference branches take 4% of I.
     - drv_overhead 0.716 and drv_overhead_w1 0.718 of their budget at typ, with 35 nC
       of dump charge a pulse at code 127 (same run). conversion_power 48.2 uW and
       sleep_power 51.8 nW with the driver in the top (power bench, typ, signoff sim of
       2026-12-26; 48.2 uW and 51.8 nW in the CI run of commit 776161c), both met. The
       other rows of the specification are judged on the DAC macro, whose figures the
       sleeping driver moved by at most 0.001 LSB (doc/verification.md). drv_sleep 32.2 nW against 10 nW is unmet: the mapped
       stim_ctrl leaks 22 nA from VDDD (doc/failures/driver_sleep.md), and it stands in
       signoff/pending.
