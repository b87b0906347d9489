gadwall-ramp power bench, second run: a conversion to code 20, hold, then EN and CLK stopped together (CLK low), logic as transistors
* Run by tb/power_pair.py beside tb/power_sleep.sp; the two are one bench. This run is the
* second conversion and stop of the single power deck of commit 776161c, moved to the
* deck's start: EN rises at 32 us instead of 612 us and falls with the clock's stop 395.5
* us later, as there, and VDDA's current is read 50 us after the stop (ivdda_stopped_na).
* In that deck the second conversion woke from 312 us of sleep after the first; sleep
* leaves int and OUT where the fixture's start holds them (0.400 V and VSS at 611 us, its
* CI run), and that wake is judged in the first run.
.param code = 20
.param trim = 8
.param tmax = 1u
.param tstop = 490u
.include $ROOT/build/logic/gadwall_logic.sp
.include $ROOT/tb/top_fixture.inc

.param vdda_start = {vdd}
VVDDA vdda 0 dc {vdd}
VVDDD vddd 0 dc {vddd}
.include $ROOT/tb/clock_power_stop.inc
VEN  en_s 0 pwl(0 0 32u 0 32.0005u {vddd} 427.5u {vddd} 427.5005u 0)

* KLU, as in tb/power_sleep.sp
.options klu

.include $ROOT/tb/conversion.inc
.include $ROOT/tb/driver_start.inc
.end
