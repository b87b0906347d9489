gadwall-ramp power bench, first run: a conversion to code 20, sleep with CLK running, and the wake after it, logic as transistors
* Run by tb/power_pair.py beside tb/power_stop.sp; the two are one bench, the single power
* deck of commit 776161c cut in two so that its halves run side by side. This run is that
* deck up to the end of its second RESET: conversion_uw, sleep_nw (400 to 600 us) and both
* wakes.
.param code = 20
.param trim = 8
.param tmax = 1u
.param tstop = 670u
.include $ROOT/build/logic/gadwall_logic.sp
.include $ROOT/tb/top_fixture.inc

.param vdda_start = {vdd}
VVDDA vdda 0 dc {vdd}
VVDDD vddd 0 dc {vddd}
.include $ROOT/tb/clock_power.inc
VEN  en_s 0 pwl(0 0 32u 0 32.0005u {vddd} 300u {vddd} 300.0005u 0 612u 0 612.0005u {vddd})

* KLU, as in the match bench. On the sparse solver the operating point failed at slow_cold
* ('timestep too small' on vref). At typ KLU gave the figures of the sparse solver's CI run
* (48.2304 uW, 19.7426 against 19.7425 nW, wake 0.462 LSB and 50.30 uA) in 15.0 minutes,
* before the driver was in the top.
.options klu

.include $ROOT/tb/conversion.inc
.include $ROOT/tb/driver_start.inc
.end
