gadwall-ramp driver: EN falls in the middle of phase A
.param abort_in = 1
.include $ROOT/tb/drv_abort.inc
.end
