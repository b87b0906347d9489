# The supply-order run stops as VDDD comes up

**Seen in** tb/supply_order.sp, the one bench that brings the rails up from 0 V with the
logic as transistors: every run at typ and slow_cold stopped with 'timestep too small'
between 0.06 and 6.5 us into the VDDD ramp, with VDDD between 0.1 and 0.4 V, on clk or
vref. The run with VDDA ramped over 1 ms stopped at 213 us, with VDDA at 0.7 V, on vref.

**Cause.** Not found. At those rail levels the logic and the level shifters' input
stages run deep in weak inversion, and their latches resolve slowly. The stop did not
depend on the solver settings tried, but it did depend on the time-step history: a copy
cut to stop at 2.00035 ms passed the point where the full run stopped.

**Tried, in order:**
1. An earlier copy with gmin=1e-10 stopped as VDDD came up. With gmin at its default
   and VREF and VRST at their final level from t = 0: typ stopped at 2.0003 ms (vref),
   slow_cold at 2.00063 ms (clk), and typ with the 1 ms VDDA ramp at 213 us (vref).
2. VREF and VRST ramped 4 to 6 us after VDDA, as a reference would follow it, and VDDD rising in
   0.2, 2 or 20 us: stopped at 2.00006, 2.0003 and 2.00458 ms (clk), and at slow_cold
   with 2 and 20 us at 2.00046 and 2.0065 ms.
3. At typ, rshunt=1e12, gmin=1e-9, itl4=100 or trapezoidal integration: all stopped at
   2.0003 ms (clk or vref).
4. The maximum time step cut from 1 us to 0.2 us: finished at typ with the 2 us ramp, 21 pA from VDDA
   without VDDD, code 3 held at 0.43042 V, in about 11 minutes of CPU. The same cut
   still stopped at slow_cold with both VDDA ramps and at typ with the 1 ms ramp, and a
   0.1 us cut stopped at typ at 2.00051 ms (clk).

**Fix.** The run judges the VDDA domain without VDDD and the conversion after it, not
the logic, so it now co-simulates the logic like the other conversion runs. The logic's
lines still reach the shifters through kit buffers at transistor level powered from
VDDD. All six cases (three corners, two VDDA ramps) finish in 1.5 to 3 minutes. The
transistor run at typ that finished gave the same figures without VDDD and for code 3.
The deck also ran every analysis twice: in batch mode ngspice ran the netlist's .tran
again after the control block's run. It now runs one tran from the control block.
