gadwall-ramp driver: one pulse of WIDTH 1 at codes 10 and 127
.param width = 0
.include $ROOT/tb/drv_pulse.inc
.end
