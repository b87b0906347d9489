gadwall-ramp driver: EN falls in the middle of phase B
.param abort_in = 2
.include $ROOT/tb/drv_abort.inc
.end
