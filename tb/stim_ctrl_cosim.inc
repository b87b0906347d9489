* stim_ctrl co-simulated: Yosys's mapped netlist in Icarus through d_cosim, for the driver's benches
* Same pins as the transistor netlist. Every line from the logic passes a kit buffer at
* transistor level before it reaches the analog blocks, and every line into the logic but
* CLK is first seen by a kit buffer's input. CLK is a digital node, which the bench drives
* from a digital clock: an analog clock edge cost the driver's benches about 0.5 s of CPU,
* because the time step restarts from its floor at each one, and the 500 clocks of each
* hold made a one-pulse bench take ten minutes.
.subckt stim_ctrl VDDD VSS clk en done stim width_0 width_1 width_2 width_3 width_4 pol
+ pha_fb phb_fb dump_fb dis_fb pha phb dump dis dsleep busy

* input cells
XI_EN   en_b   en      VDDD VSS sg13g2_buf_1
XI_DONE done_b done    VDDD VSS sg13g2_buf_1
XI_STIM stim_b stim    VDDD VSS sg13g2_buf_1
XI_W0   w0_b   width_0 VDDD VSS sg13g2_buf_1
XI_W1   w1_b   width_1 VDDD VSS sg13g2_buf_1
XI_W2   w2_b   width_2 VDDD VSS sg13g2_buf_1
XI_W3   w3_b   width_3 VDDD VSS sg13g2_buf_1
XI_W4   w4_b   width_4 VDDD VSS sg13g2_buf_1
XI_POL  pol_b  pol     VDDD VSS sg13g2_buf_1
XI_FA   fa_b   pha_fb  VDDD VSS sg13g2_buf_1
XI_FB   fb_b   phb_fb  VDDD VSS sg13g2_buf_1
XI_FX   fx_b   dump_fb VDDD VSS sg13g2_buf_1
XI_FD   fd_b   dis_fb  VDDD VSS sg13g2_buf_1

* bridges into the logic
* XSPICE bridges default to 1 ns and to thresholds that a 1.08 V rail may never cross,
* so both are set here.
.model to_logic adc_bridge(in_low={vddd/2} in_high={vddd/2} rise_delay=10p fall_delay=10p)
AI_EN   [en_b]   [d_en]   to_logic
AI_DONE [done_b] [d_done] to_logic
AI_STIM [stim_b] [d_stim] to_logic
AI_W0   [w0_b]   [d_w0]   to_logic
AI_W1   [w1_b]   [d_w1]   to_logic
AI_W2   [w2_b]   [d_w2]   to_logic
AI_W3   [w3_b]   [d_w3]   to_logic
AI_W4   [w4_b]   [d_w4]   to_logic
AI_POL  [pol_b]  [d_pol]  to_logic
AI_FA   [fa_b]   [d_fa]   to_logic
AI_FB   [fb_b]   [d_fb]   to_logic
AI_FX   [fx_b]   [d_fx]   to_logic
AI_FD   [fd_b]   [d_fd]   to_logic

* the mapped netlist, inputs then outputs in the module's port order
.model stim_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic/stim_ctrl.vvp"] delay=10p
ASTIM [clk d_en d_done d_stim d_w0 d_w1 d_w2 d_w3 d_w4 d_pol d_fa d_fb d_fx d_fd]
+ [d_pha d_phb d_dump d_dis d_dsleep d_busy] stim_logic

* Discharge and sleep at the start
* d_cosim holds every output at 0 until Icarus's first event, which would leave the
* electrodes floating and the driver awake. dis and dsleep are forced high for the
* first 20 ns, where EN is low and the logic says so too.
VINIT init 0 pwl(0 {vddd} 20n {vddd} 20.1n 0)
AI_INIT [init] [d_init] to_logic
.model either d_or(rise_delay=10p fall_delay=10p)
AS_DIS  [d_dis d_init]    d_dis_on    either
AS_SLP  [d_dsleep d_init] d_dsleep_on either

* bridges out of the logic
.model from_logic dac_bridge(out_low=0 out_high={vddd} out_undef={vddd/2} t_rise=50p t_fall=50p)
AO_PHA  [d_pha]       [pha_d]  from_logic
AO_PHB  [d_phb]       [phb_d]  from_logic
AO_DUMP [d_dump]      [dump_d] from_logic
AO_DIS  [d_dis_on]    [dis_d]  from_logic
AO_SLP  [d_dsleep_on] [slp_d]  from_logic
AO_BUSY [d_busy]      [busy_d] from_logic

* output cells
XO_PHA  pha    pha_d  VDDD VSS sg13g2_buf_1
XO_PHB  phb    phb_d  VDDD VSS sg13g2_buf_1
XO_DUMP dump   dump_d VDDD VSS sg13g2_buf_1
XO_DIS  dis    dis_d  VDDD VSS sg13g2_buf_1
XO_SLP  dsleep slp_d  VDDD VSS sg13g2_buf_1
XO_BUSY busy   busy_d VDDD VSS sg13g2_buf_1
.ends stim_ctrl
