// Pulse sequencer of the biphasic current driver. A rising STIM edge, taken only while
// DONE is high and BUSY is low, latches WIDTH and POL and runs a two-clock lead-in into
// the dump switch, the first phase, one clock of gap, the second phase and then at least
// 500 clocks of discharge with BUSY high, all on a clock that is gated off when idle.
// EN low clears the sequence into discharge and sleep at once and restarts the hold, and
// every switch line rises only after the lines it must not overlap are seen low at the
// gates through the down-shifted feedback.

module stim_ctrl (
    input  logic       clk,
    input  logic       en,
    input  logic       done,
    input  logic       stim,
    input  logic [4:0] width,
    input  logic       pol,
    input  logic       pha_fb,
    input  logic       phb_fb,
    input  logic       dump_fb,
    input  logic       dis_fb,
    output logic       pha,
    output logic       phb,
    output logic       dump,
    output logic       dis,
    output logic       dsleep,
    output logic       busy
);

    localparam int LEAD_CLOCKS = 2;
    localparam int HOLD_CLOCKS = 500;

    // Each output request is a state bit of its own, so none of them can glitch while
    // the state moves. The last bit only tells apart states with equal outputs.
    typedef enum logic [6:0] {
        //         busy asleep discharge dumping first second tag
        IDLE   = 7'b0_1_1_0_0_0_0,
        READY  = 7'b0_1_1_0_0_0_1,
        LEAD   = 7'b1_0_1_1_0_0_0,
        FIRST  = 7'b1_0_0_0_1_0_0,
        GAP    = 7'b1_0_0_1_0_0_0,
        SECOND = 7'b1_0_0_0_0_1_0,
        HOLD   = 7'b1_1_1_0_0_0_0,
        ABORT  = 7'b1_1_1_0_0_0_1
    } state_t;

    state_t     state;
    state_t     next;
    logic [8:0] remaining;
    logic [8:0] load;
    logic [4:0] width_held;
    logic       polarity;
    logic       stim_meta;
    logic       stim_sync;
    logic       gate_enable;
    logic       gate_latched;
    logic       gated_clk;

    // STIM synchroniser, the only flops on the free-running clock. In ABORT its input is
    // tied high, so it also carries EN's release to the clock gate, two edges late, and
    // the sequencer needs no EN synchroniser of its own. The second stage takes the
    // falling edge, as in ramp_ctrl, so the gate's enable settles while its latch is open.
    always_ff @(posedge clk or negedge en) begin
        if (!en)
            stim_meta <= 1'b0;
        else
            stim_meta <= stim || state == ABORT;
    end

    always_ff @(negedge clk or negedge en) begin
        if (!en)
            stim_sync <= 1'b0;
        else
            stim_sync <= stim_meta;
    end

    // Clock gate. Idle, it opens for one edge when STIM's level changes, and with EN low
    // it stays shut.
    always_comb begin
        case (state)
            IDLE:         gate_enable = !stim_sync;
            READY, ABORT: gate_enable = stim_sync;
            default:      gate_enable = 1'b1;
        endcase
    end

    always_latch begin
        if (!en)
            gate_latched = 1'b0;
        else if (!clk)
            gate_latched = gate_enable;
    end

    assign gated_clk = clk & gate_latched;

    // Next state. IDLE waits for STIM to fall, so only a fresh edge starts a pulse, and an
    // edge in READY without DONE is dropped.
    always_comb begin
        next = state;
        case (state)
            IDLE:   if (!stim_sync) next = READY;
            READY:  if (stim_sync && done) next = LEAD;
                    else if (stim_sync) next = IDLE;
            LEAD:   if (remaining == 9'd0) next = FIRST;
            FIRST:  if (remaining == 9'd0) next = GAP;
            GAP:    next = SECOND;
            SECOND: if (remaining == 9'd0) next = HOLD;
            HOLD:   if (remaining == 9'd0) next = IDLE;
            ABORT:  if (stim_sync) next = HOLD;
            default: next = HOLD;
        endcase
    end

    // clocks of the state entered, less one
    always_comb begin
        case (next)
            LEAD:          load = 9'(LEAD_CLOCKS - 1);
            FIRST, SECOND: load = {4'd0, width_held};
            HOLD:          load = 9'(HOLD_CLOCKS - 1);
            default:       load = 9'd0;
        endcase
    end

    // Sequencer
    always_ff @(posedge gated_clk or negedge en) begin
        if (!en) begin
            state      <= ABORT;
            remaining  <= 9'd0;
            width_held <= 5'd0;
            polarity   <= 1'b0;
        end else begin
            state <= next;
            if (next != state)
                remaining <= load;
            else
                remaining <= remaining - 9'd1;
            if (state == READY && next == LEAD) begin
                width_held <= width;
                polarity   <= pol;
            end
        end
    end

    // Requests
    logic asleep, discharge, dumping, first_phase, second_phase;
    logic pha_request, phb_request;

    assign {busy, asleep, discharge, dumping, first_phase, second_phase} = state[6:1];
    assign pha_request = polarity ? second_phase : first_phase;
    assign phb_request = polarity ? first_phase : second_phase;

    // Break-before-make through the gate feedback. Requests fall at once and rise only
    // once the lines they must not overlap are low at the gates. dump and dis may overlap.
    // dsleep forces the switches in the driver, so it waits for every drive gate too.
    assign pha    = pha_request && !phb_fb && !dump_fb && !dis_fb;
    assign phb    = phb_request && !pha_fb && !dump_fb && !dis_fb;
    assign dump   = dumping && !pha_fb && !phb_fb;
    assign dis    = discharge && !pha_fb && !phb_fb;
    assign dsleep = asleep && !pha_fb && !phb_fb && !dump_fb;

endmodule
