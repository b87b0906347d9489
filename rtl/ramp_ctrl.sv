// Conversion control for gadwall-ramp. After EN's release has passed a two-stage
// synchroniser, the controller loads CODE into a down-counter, holds the integrator in
// reset for three clocks and then makes one charge transfer per clock until the
// counter has matched the code, after which it holds with its own clock stopped. The
// switch phases are closed through the level-shifted gate feedback, so a phase rises
// only after the opposite phases' gates have been seen low, whatever the shifters' skew.

module ramp_ctrl (
    input  logic       clk,
    input  logic       en,
    input  logic [6:0] code,
    input  logic       ph1_fb,
    input  logic       ph1e_fb,
    input  logic       ph2_fb,
    input  logic       ph2e_fb,
    output logic       ph1,
    output logic       ph1e,
    output logic       ph2,
    output logic       ph2e,
    output logic       rst,
    output logic       sleep,
    output logic       sleep_buf,
    output logic       done
);

    typedef enum logic [1:0] {
        SLEEP = 2'd0,
        RESET = 2'd1,
        STEP  = 2'd2,
        HOLD  = 2'd3
    } state_t;

    state_t     state;
    logic [1:0] reset_count;
    logic [6:0] remaining;
    logic       en_meta;
    logic       en_sync;
    logic       gate_enable;
    logic       gate_latched;
    logic       gated_clk;

    // EN release synchroniser on the free-running clock. The second stage takes the
    // falling edge so that the clock gate's enable settles while its latch is open,
    // never against the rising edge that closes it.
    always_ff @(posedge clk or negedge en) begin
        if (!en)
            en_meta <= 1'b0;
        else
            en_meta <= 1'b1;
    end

    always_ff @(negedge clk or negedge en) begin
        if (!en)
            en_sync <= 1'b0;
        else
            en_sync <= en_meta;
    end

    // Clock gate, closed in SLEEP until the release arrives and in HOLD
    assign gate_enable = (state == RESET) || (state == STEP) || (state == SLEEP && en_sync);

    always_latch begin
        if (!en)
            gate_latched = 1'b0;
        else if (!clk)
            gate_latched = gate_enable;
    end

    assign gated_clk = clk & gate_latched;

    // State machine. CODE is taken once, at the first RESET edge, into the counter of
    // transfers still to make, so a change of CODE waits for the next conversion.
    always_ff @(posedge gated_clk or negedge en) begin
        if (!en) begin
            state       <= SLEEP;
            reset_count <= 2'd0;
            remaining   <= 7'd0;
        end else begin
            case (state)
                SLEEP: begin
                    state       <= RESET;
                    reset_count <= 2'd0;
                    remaining   <= code;
                end
                RESET: begin
                    reset_count <= reset_count + 2'd1;
                    if (reset_count == 2'd2 && remaining == 7'd0)
                        state <= HOLD;
                    else if (reset_count == 2'd2)
                        state <= STEP;
                end
                STEP: begin
                    remaining <= remaining - 7'd1;
                    if (remaining == 7'd1)
                        state <= HOLD;
                end
                default: state <= HOLD;
            endcase
        end
    end

    // State outputs
    assign sleep     = (state == SLEEP);
    assign sleep_buf = sleep || (state == RESET && reset_count == 2'd0);
    assign rst       = (state == RESET);
    assign done      = (state == HOLD);

    // Phase requests. The state changes only on a rising edge, while CLK is high, so
    // ph1's request is already high and ph2's already low when it does.
    logic ph1_request;
    logic ph2_request;

    assign ph1_request = !sleep && (clk || state == RESET || state == HOLD);
    assign ph2_request = (state == STEP) && !clk;

    // Break-before-make through the gate feedback. The early phases fall first, and the
    // late ones follow once their early gate has been seen low.
    assign ph1e = ph1_request && !ph2_fb && !ph2e_fb;
    assign ph1  = (ph1_request || ph1e_fb) && !ph2_fb && !ph2e_fb;
    assign ph2e = ph2_request && !ph1_fb && !ph1e_fb;
    assign ph2  = (ph2_request || ph2e_fb) && !ph1_fb && !ph1e_fb;

endmodule
