gadwall-ramp driver: EN falls in the middle of phase A
.param abort_at = 5.30m
.include $ROOT/tb/drv_abort.inc
.end
