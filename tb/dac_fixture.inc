* gadwall-ramp DAC macro fixture, included by the benches of the specification's rows but
* power (ramp, supply, match). The deck includes one view of ramp_ctrl
* (tb/ramp_ctrl_cosim.inc or build/logic/ramp_ctrl.sp), sets code and trim, and drives
* VDDA, VDDD, clk_s and en_s.
.include $ROOT/ip/gadwall_dac.sp
.include $ROOT/tb/fixture_pins.inc

XDUT vdda vddd 0 clk en code0 code1 code2 code3 code4 code5 code6
+ trim0 trim1 trim2 trim3 vref vrst out done idrv 0 gadwall_dac

* the driver asleep, as the top level has it in these benches: the bias's driver branch
* switched off (DSLEEPB at VSS) and IDRV held at VDDA, where v2i's sleep switch XSB holds it
RIDRV idrv vdda 10k

* loads
XLOAD out 0 cap_cmim w=36.5u l=36.5u
CDONE done 0 10f
