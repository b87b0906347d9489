# CI ran out of time with the driver in the top

**Seen in** the CI runs of commits 72d2180 (stopped by hand after 73 minutes) and 9ca6723
(stopped by the CI's own limit of 7,200 s): with the driver in the top, ramp and supply at
slow_cold were still running after 73 minutes, against about 35 before, and match and
power had barely started.

**Cause.** Two costs, timed on the first 60 and 150 us of the decks at typ (ngspice run
by hand on decks that `signoff sim` wrote, with the extracted core, bias and buffer, one
thread each, 2026-12-26; `rusage all`):
- The sleeping driver. v2i and hbridge add about 180 devices (hbridge 143, mostly its
  five level shifters, four down-shifters and HV gates) to the DAC's 550 or so. The
  ramp deck's first 150 us took 141 s with them and 85 s without, over the same number
  of time points (7,006 against 6,960) and Newton iterations: every iteration simply
  evaluates more PSP devices. Its operating point also took 1,328 iterations against
  166. perf put a fifth of the ramp deck's first 60 us in a loop that searches the
  matrix once for each node of the circuit; ngspice runs such a loop for each .ic node
  while it solves the operating point, and the driver added about 40 holds (a reading of
  the profile of a stripped binary, not checked against ngspice's source).
- Both controllers as transistors. The match deck's first 150 us took 402 s with
  gadwall_logic as transistors (223 cells) and 157 s with ramp_ctrl alone (82 cells) and
  the driver still in.
With 13 to 14 ngspice jobs on 8 cores for most of the run, the whole-circuit jobs then
took two to three times their old wall time.

**Fix.** The specification's rows but power are judged on the DAC macro
(ip/gadwall_dac.sp): the top level's DAC blocks, wired alike (tests/test_tops.py holds
the two netlists to that), with ramp_ctrl alone as its logic, the bias's driver branch
switched off and IDRV held at VDDA as v2i's sleep switch holds it in the top. The
driver asleep touches the DAC only through a gate on OUT, its leakage on VDDA and the
bias's branch switch, so ramp, supply and match run on the macro (tb/dac_fixture.inc),
and ramp_ctrl is co-simulated (tb/ramp_ctrl_cosim.inc) or as transistors in match. The
power rows, which must count the driver's sleep and its sequencer's leakage, stay on the
top level with both controllers as transistors, as do the whole chain and the design
runs on the top level (codes, wake, supply order, power_cosim). The driver's holds moved
from tb/top_start.inc to tb/driver_start.inc, which the top-level decks include.
On the DAC macro the ramp deck's first 60 us at slow_cold took 13.7 s, against 35.7 s
for the top level at typ.

**Then.** The CI run of commit 776161c, the first with the macro, passed in 104.2
minutes (6,254 s), within the CI's limit but not the 60 minutes aimed at. Its last job was
the power bench: the top level with both controllers as transistors, 61.5 minutes on
its own, which started only when the first ramp job ended, 43 minutes into the run, because
signoff starts a configuration's jobs in the order of the locked rows. The power bench
is now two decks run side by side by one command bench (tb/power_pair.py), as the supply
bench is: tb/power_sleep.sp runs the old deck's conversion, its sleep with CLK running and
the wake after it (to 670 us), and tb/power_stop.sp a conversion, its hold and the stop
of EN and CLK together (to 490 us). The old deck's second conversion woke from a sleep
that had left int at 0.400 V and OUT at VSS (611 us, same CI run), which is where the
fixture's start holds them, so the stop deck begins with its conversion; its wake and the
first deck's second wake are both judged. The single deck, tb/power.sp, is gone.
The CI run of commit a6452a4 on a clean clone then passed in 82.5 minutes, with the same
figures; its power decks took 39.5 and 29 minutes side by side.
