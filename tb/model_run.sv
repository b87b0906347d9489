// Model bench driver: one conversion to code 127 at 100 kHz, OUT printed at each code
`timescale 1ns/1ps

module model_run;
    logic       clk;
    logic       en;
    logic [6:0] code;
    logic [3:0] trim;
    logic       done;
    real        out;

    gadwall_ramp_model model (.clk, .en, .code, .trim, .done, .out);

    always #5000 clk = !clk;

    // Each level is read halfway through ph1, where the transistor run reads it too
    initial begin
        clk = 1'b0;
        en = 1'b0;
        code = 7'd127;
        trim = 4'd8;
        #32000 en = 1'b1;
        @(negedge model.rst_gate);
        #4800 $display("level 0 %.9f", out);
        repeat (127) begin
            @(posedge model.transfer_closed);
            #9800 $display("level %0d %.9f", model.transfers, out);
        end
        #20000;
        if (!done) begin
            $display("model_run: DONE low after 127 transfers");
            $fatal(1);
        end
        $finish;
    end
endmodule
