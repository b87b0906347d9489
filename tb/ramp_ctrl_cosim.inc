* ramp_ctrl co-simulated: Yosys's mapped netlist in Icarus through d_cosim
* Same pins as the transistor netlist, so a deck includes one or the other. Every line
* from the logic passes a kit buffer at transistor level before it reaches the analog
* blocks, and every line into the logic is first seen by a kit buffer's input.
.subckt ramp_ctrl VDDD VSS clk en code_0 code_1 code_2 code_3 code_4 code_5 code_6
+ ph1_fb ph1e_fb ph2_fb ph2e_fb ph1 ph1e ph2 ph2e rst sleep sleep_buf done

* input cells
XI_CLK  clk_b  clk     VDDD VSS sg13g2_buf_1
XI_EN   en_b   en      VDDD VSS sg13g2_buf_1
XI_C0   c0_b   code_0  VDDD VSS sg13g2_buf_1
XI_C1   c1_b   code_1  VDDD VSS sg13g2_buf_1
XI_C2   c2_b   code_2  VDDD VSS sg13g2_buf_1
XI_C3   c3_b   code_3  VDDD VSS sg13g2_buf_1
XI_C4   c4_b   code_4  VDDD VSS sg13g2_buf_1
XI_C5   c5_b   code_5  VDDD VSS sg13g2_buf_1
XI_C6   c6_b   code_6  VDDD VSS sg13g2_buf_1
XI_F1   f1_b   ph1_fb  VDDD VSS sg13g2_buf_1
XI_F1E  f1e_b  ph1e_fb VDDD VSS sg13g2_buf_1
XI_F2   f2_b   ph2_fb  VDDD VSS sg13g2_buf_1
XI_F2E  f2e_b  ph2e_fb VDDD VSS sg13g2_buf_1

* bridges into the logic
* XSPICE bridges default to 1 ns and to thresholds that a 1.08 V rail may never cross,
* so both are set here.
.model to_logic adc_bridge(in_low={vddd/2} in_high={vddd/2} rise_delay=10p fall_delay=10p)
AI_CLK [clk_b] [d_clk] to_logic
AI_EN  [en_b]  [d_en]  to_logic
AI_C0  [c0_b]  [d_c0]  to_logic
AI_C1  [c1_b]  [d_c1]  to_logic
AI_C2  [c2_b]  [d_c2]  to_logic
AI_C3  [c3_b]  [d_c3]  to_logic
AI_C4  [c4_b]  [d_c4]  to_logic
AI_C5  [c5_b]  [d_c5]  to_logic
AI_C6  [c6_b]  [d_c6]  to_logic
AI_F1  [f1_b]  [d_f1]  to_logic
AI_F1E [f1e_b] [d_f1e] to_logic
AI_F2  [f2_b]  [d_f2]  to_logic
AI_F2E [f2e_b] [d_f2e] to_logic

* the mapped netlist, inputs then outputs in the module's port order
.model logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic/ramp_ctrl.vvp"] delay=10p
ALOGIC [d_clk d_en d_c0 d_c1 d_c2 d_c3 d_c4 d_c5 d_c6 d_f1 d_f1e d_f2 d_f2e]
+ [d_ph1 d_ph1e d_ph2 d_ph2e d_rst d_sleep d_sleep_buf d_done] logic

* SLEEP at the start
* d_cosim holds every output at 0 until Icarus's first event, which would wake the
* analog with every switch open and leave no operating point below 0 C. Both sleep
* lines are forced high for the first 20 ns, where EN is low and the logic says so too.
VINIT init 0 pwl(0 {vddd} 20n {vddd} 20.1n 0)
AI_INIT [init] [d_init] to_logic
.model either d_or(rise_delay=10p fall_delay=10p)
AS_SLP  [d_sleep d_init]     d_sleep_on     either
AS_SLPB [d_sleep_buf d_init] d_sleep_buf_on either

* bridges out of the logic
.model from_logic dac_bridge(out_low=0 out_high={vddd} out_undef={vddd/2} t_rise=50p t_fall=50p)
AO_PH1  [d_ph1]       [ph1_d]  from_logic
AO_PH1E [d_ph1e]      [ph1e_d] from_logic
AO_PH2  [d_ph2]       [ph2_d]  from_logic
AO_PH2E [d_ph2e]      [ph2e_d] from_logic
AO_RST  [d_rst]       [rst_d]  from_logic
AO_SLP  [d_sleep_on]     [slp_d]  from_logic
AO_SLPB [d_sleep_buf_on] [slpb_d] from_logic
AO_DONE [d_done]      [done_d] from_logic

* output cells
XO_PH1  ph1       ph1_d  VDDD VSS sg13g2_buf_1
XO_PH1E ph1e      ph1e_d VDDD VSS sg13g2_buf_1
XO_PH2  ph2       ph2_d  VDDD VSS sg13g2_buf_1
XO_PH2E ph2e      ph2e_d VDDD VSS sg13g2_buf_1
XO_RST  rst       rst_d  VDDD VSS sg13g2_buf_1
XO_SLP  sleep     slp_d  VDDD VSS sg13g2_buf_1
XO_SLPB sleep_buf slpb_d VDDD VSS sg13g2_buf_1
XO_DONE done      done_d VDDD VSS sg13g2_buf_1
.ends ramp_ctrl
