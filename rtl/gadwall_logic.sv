// gadwall-ramp logic: the conversion controller and the pulse sequencer on one clock

module gadwall_logic (
    input  logic       clk,
    input  logic       en,
    input  logic [6:0] code,
    input  logic       ph1_fb,
    input  logic       ph1e_fb,
    input  logic       ph2_fb,
    input  logic       ph2e_fb,
    input  logic       stim,
    input  logic [4:0] width,
    input  logic       pol,
    input  logic       pha_fb,
    input  logic       phb_fb,
    input  logic       dump_fb,
    input  logic       dis_fb,
    output logic       ph1,
    output logic       ph1e,
    output logic       ph2,
    output logic       ph2e,
    output logic       rst,
    output logic       sleep,
    output logic       sleep_buf,
    output logic       done,
    output logic       pha,
    output logic       phb,
    output logic       dump,
    output logic       dis,
    output logic       dsleep,
    output logic       busy
);

    ramp_ctrl conversion (
        .clk, .en, .code, .ph1_fb, .ph1e_fb, .ph2_fb, .ph2e_fb,
        .ph1, .ph1e, .ph2, .ph2e, .rst, .sleep, .sleep_buf, .done
    );

    stim_ctrl pulses (
        .clk, .en, .done, .stim, .width, .pol, .pha_fb, .phb_fb, .dump_fb, .dis_fb,
        .pha, .phb, .dump, .dis, .dsleep, .busy
    );

endmodule
