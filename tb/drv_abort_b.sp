gadwall-ramp driver: EN falls in the middle of phase B
.param abort_at = 5.63m
.include $ROOT/tb/drv_abort.inc
.end
