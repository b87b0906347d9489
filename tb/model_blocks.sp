gadwall-ramp model block runs: the OTA's input offset over int and trim, the buffer's transfer
.param vsupply = {vdd}

* The levels are stepped in a transient and read at the end of each step. At DC the bias
* has a second solution with no current, because its start-up acts through a capacitor,
* and the buffer one with OUT near VSS; operating points landed there for some trim codes.

* supplies and levels, VDDA up in 5 us as at power-up
VDD vdda 0 pwl(0 0 5u {vsupply})
VRSTS vrst_s 0 0.4
RRST vrst_s vrst 1k
VSLEEP sleep 0 0
ESLEEPB sleepb 0 vdda 0 1
VPRESET preset 0 0

XBIAS vdda 0 sleep sleepb 0 iota ibuf vdda bias

* trim code: 0 to 15, 5 us each from 20 us, then 1000
VCODE code 0 pwl(0 0 20u 0
+ 25u 0 25.01u 1 30u 1 30.01u 2 35u 2 35.01u 3 40u 3 40.01u 4 45u 4 45.01u 5 50u 5 50.01u 6
+ 55u 6 55.01u 7 60u 7 60.01u 8 65u 8 65.01u 9 70u 9 70.01u 10 75u 10 75.01u 11 80u 11 80.01u 12
+ 85u 12 85.01u 13 90u 13 90.01u 14 95u 14 95.01u 15 100u 15 100.01u 8)
BT0 t0 0 V = v(vdda) * (floor(v(code) + 0.5) - 2 * floor((v(code) + 0.5) / 2))
BT1 t1 0 V = v(vdda) * (floor((v(code) + 0.5) / 2) - 2 * floor((v(code) + 0.5) / 4))
BT2 t2 0 V = v(vdda) * (floor((v(code) + 0.5) / 4) - 2 * floor((v(code) + 0.5) / 8))
BT3 t3 0 V = v(vdda) * floor((v(code) + 0.5) / 8)
BT0B t0b 0 V = v(vdda) - v(t0)
BT1B t1b 0 V = v(vdda) - v(t1)
BT2B t2b 0 V = v(vdda) - v(t2)
BT3B t3b 0 V = v(vdda) - v(t3)

* OTA held by a servo: vg follows int less the shift, so int sits at VRST + shift plus the
* OTA's input offset; Cf and the 1 pF on int load it
XOTA vdda 0 vrst vg int iota sleep sleepb t0 t1 t2 t3 t0b t1b t2b t3b ota
EDC vg 0 int shift 1
CINT int 0 9p
VSHIFT shift 0 pwl(0 0 100u 0
+ 110u 0 110.01u 0.1 120u 0.1 120.01u 0.2 130u 0.2 130.01u 0.3 140u 0.3 140.01u 0.4
+ 150u 0.4 150.01u 0.5 160u 0.5 160.01u 0.6 170u 0.6 170.01u 0.7 180u 0.7 180.01u 0.8
+ 190u 0.8 190.01u 0.9 200u 0.9 200.01u 1.0 210u 1.0 210.01u 1.1 220u 1.1 220.01u 1.2
+ 230u 1.2 230.01u 1.3 240u 1.3 240.01u 1.36)

* buffer in unity gain with its 2 pF load, stepped with the shift
VIN in 0 pwl(0 0.4 100u 0.4
+ 110u 0.4 110.01u 0.5 120u 0.5 120.01u 0.6 130u 0.6 130.01u 0.7 140u 0.7 140.01u 0.8
+ 150u 0.8 150.01u 0.9 160u 0.9 160.01u 1.0 170u 1.0 170.01u 1.1 180u 1.1 180.01u 1.2
+ 190u 1.2 190.01u 1.3 200u 1.3 200.01u 1.4 210u 1.4 210.01u 1.5 220u 1.5 220.01u 1.6
+ 230u 1.6 230.01u 1.7 240u 1.7 240.01u 1.76)
XBUF vdda 0 in out out ibuf sleep sleepb preset buffer
XLOAD out 0 cap_cmim w=36.5u l=36.5u

.options method=gear reltol=1e-4
.tran 10n 250u 0 0.2u

.control
set num_threads=1
save v(int) v(vg) v(vrst) v(in) v(out) v(code)
run

* each trim code at int = VRST, read 0.1 us before the code changes
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let at = 24.9e-6 + $code * 5e-6
  meas tran level find v(int) at=$&at
  meas tran gate find v(vg) at=$&at
  let offset = gate - 0.4
  echo "trim_offset $code $&offset"
end

* offset over int at 1000, and the buffer, at the end of each 10 us level
foreach index 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14
  let at = 109.9e-6 + $index * 10e-6
  meas tran level find v(int) at=$&at
  meas tran gate find v(vg) at=$&at
  meas tran input find v(in) at=$&at
  meas tran output find v(out) at=$&at
  let offset = gate - 0.4
  let buffer_offset = output - input
  echo "ota_offset $&level $&offset"
  echo "buffer $&input $&buffer_offset"
end
.endc
.end
