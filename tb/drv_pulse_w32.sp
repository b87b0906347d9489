gadwall-ramp driver: one pulse of WIDTH 32 at codes 10 and 127
.param width = 31
.include $ROOT/tb/drv_pulse.inc
.end
