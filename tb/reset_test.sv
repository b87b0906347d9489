// Reset of the mapped ramp_ctrl and stim_ctrl from power-up, EN low and no clock edge

`timescale 1ns/1ps

module reset_test;

    // Each CLK is held at its level from time zero, so it makes no edge at all. Every other
    // input starts unknown until EN is driven low, with CODE and the sleeping shifters'
    // feedback at 0.
    logic       clk_low = 1'b0;
    logic       clk_high = 1'b1;
    logic       en;
    logic [6:0] code;
    logic       ph1_fb, ph1e_fb, ph2_fb, ph2e_fb;
    logic       done, stim, pol;
    logic [4:0] width;
    logic       pha_fb, phb_fb, dump_fb, dis_fb;

    wire [7:0] low_outputs;
    wire [7:0] high_outputs;
    wire [5:0] stim_low_outputs;
    wire [5:0] stim_high_outputs;

    ramp_ctrl held_low (
        .clk(clk_low), .en(en),
        .code_0(code[0]), .code_1(code[1]), .code_2(code[2]), .code_3(code[3]),
        .code_4(code[4]), .code_5(code[5]), .code_6(code[6]),
        .ph1_fb(ph1_fb), .ph1e_fb(ph1e_fb), .ph2_fb(ph2_fb), .ph2e_fb(ph2e_fb),
        .ph1(low_outputs[7]), .ph1e(low_outputs[6]), .ph2(low_outputs[5]), .ph2e(low_outputs[4]),
        .rst(low_outputs[3]), .sleep(low_outputs[2]), .sleep_buf(low_outputs[1]), .done(low_outputs[0])
    );

    ramp_ctrl held_high (
        .clk(clk_high), .en(en),
        .code_0(code[0]), .code_1(code[1]), .code_2(code[2]), .code_3(code[3]),
        .code_4(code[4]), .code_5(code[5]), .code_6(code[6]),
        .ph1_fb(ph1_fb), .ph1e_fb(ph1e_fb), .ph2_fb(ph2_fb), .ph2e_fb(ph2e_fb),
        .ph1(high_outputs[7]), .ph1e(high_outputs[6]), .ph2(high_outputs[5]), .ph2e(high_outputs[4]),
        .rst(high_outputs[3]), .sleep(high_outputs[2]), .sleep_buf(high_outputs[1]), .done(high_outputs[0])
    );

    // stim_ctrl, with DONE low, STIM, WIDTH and POL unknown and the feedback at 0
    stim_ctrl stim_held_low (
        .clk(clk_low), .en(en), .done(done), .stim(stim),
        .width_0(width[0]), .width_1(width[1]), .width_2(width[2]), .width_3(width[3]), .width_4(width[4]),
        .pol(pol), .pha_fb(pha_fb), .phb_fb(phb_fb), .dump_fb(dump_fb), .dis_fb(dis_fb),
        .pha(stim_low_outputs[5]), .phb(stim_low_outputs[4]), .dump(stim_low_outputs[3]),
        .dis(stim_low_outputs[2]), .dsleep(stim_low_outputs[1]), .busy(stim_low_outputs[0])
    );

    stim_ctrl stim_held_high (
        .clk(clk_high), .en(en), .done(done), .stim(stim),
        .width_0(width[0]), .width_1(width[1]), .width_2(width[2]), .width_3(width[3]), .width_4(width[4]),
        .pol(pol), .pha_fb(pha_fb), .phb_fb(phb_fb), .dump_fb(dump_fb), .dis_fb(dis_fb),
        .pha(stim_high_outputs[5]), .phb(stim_high_outputs[4]), .dump(stim_high_outputs[3]),
        .dis(stim_high_outputs[2]), .dsleep(stim_high_outputs[1]), .busy(stim_high_outputs[0])
    );

    string names [8] = '{"done", "sleep_buf", "sleep", "rst", "ph2e", "ph2", "ph1e", "ph1"};
    string stim_names [6] = '{"busy", "dsleep", "dis", "dump", "phb", "pha"};
    int unknowns = 0;

    task automatic count(input logic [7:0] outputs, input string clock);
        for (int i = 7; i >= 0; i--)
            if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) begin
                unknowns++;
                $display("unknown output %0s with CLK held %0s: %b", names[i], clock, outputs[i]);
            end
    endtask

    task automatic count_stim(input logic [5:0] outputs, input string clock);
        for (int i = 5; i >= 0; i--)
            if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) begin
                unknowns++;
                $display("unknown output stim_ctrl %0s with CLK held %0s: %b", stim_names[i], clock, outputs[i]);
            end
    endtask

    initial begin
        #10;
        en = 1'b0;
        code = 7'd0;
        {ph1_fb, ph1e_fb, ph2_fb, ph2e_fb} = 4'b0000;
        done = 1'b0;
        {pha_fb, phb_fb, dump_fb, dis_fb} = 4'b0000;
        #100;
        count(low_outputs, "low");
        count(high_outputs, "high");
        count_stim(stim_low_outputs, "low");
        count_stim(stim_high_outputs, "high");
        $display("outputs with CLK held low: ph1 ph1e ph2 ph2e rst sleep sleep_buf done %b", low_outputs);
        $display("outputs with CLK held high: ph1 ph1e ph2 ph2e rst sleep sleep_buf done %b", high_outputs);
        $display("stim_ctrl outputs with CLK held low: pha phb dump dis dsleep busy %b", stim_low_outputs);
        $display("stim_ctrl outputs with CLK held high: pha phb dump dis dsleep busy %b", stim_high_outputs);
        $display("unknowns = %0d", unknowns);
        $finish;
    end

endmodule
