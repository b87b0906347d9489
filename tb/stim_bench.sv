// Self-checking bench of stim_ctrl, its lines through shifters of several delays

`timescale 1ns/1ps

module stim_case #(
    parameter NAME = "equal",
    parameter realtime UP_PHA = 6.0,
    parameter realtime UP_PHB = 6.0,
    parameter realtime UP_DUMP = 6.0,
    parameter realtime UP_DIS = 6.0,
    parameter realtime UP_SLEEP = 6.0,
    parameter realtime BACK_PHA = 2.0,
    parameter realtime BACK_PHB = 2.0,
    parameter realtime BACK_DUMP = 2.0,
    parameter realtime BACK_DIS = 2.0
) ();

    localparam realtime PERIOD = 10000.0;
    localparam realtime HALF = PERIOD / 2.0;
    localparam realtime QUARTER = PERIOD / 4.0;
    localparam int HOLD_CLOCKS = 500;

    // Longer than the slowest round trip through the shifters of any case
    localparam realtime SETTLE = 2000.0;

    // gate patterns: sleep dis dump pha phb, then BUSY
    localparam logic [5:0] LEAD_IN = 6'b011001;
    localparam logic [5:0] ON_PHA = 6'b000101;
    localparam logic [5:0] ON_PHB = 6'b000011;
    localparam logic [5:0] GAP = 6'b001001;
    localparam logic [5:0] HELD = 6'b110001;
    localparam logic [5:0] IDLE = 6'b110000;

    logic       clk = 1'b0;
    logic       en;
    logic       done = 1'b1;
    logic       stim = 1'b0;
    logic [4:0] width = 5'd0;
    logic       pol = 1'b0;
    logic       pha, phb, dump, dis, dsleep, busy;
    logic       pha_fb, phb_fb, dump_fb, dis_fb;

    stim_ctrl control (
        .clk, .en, .done, .stim, .width, .pol,
        .pha_fb, .phb_fb, .dump_fb, .dis_fb,
        .pha, .phb, .dump, .dis, .dsleep, .busy
    );

    // switch gates in the VDDA domain, and the feedback to the sequencer
    logic pha_gate, phb_gate, dump_gate, dis_gate, sleep_gate;

    assign #(UP_PHA)   pha_gate   = pha;
    assign #(UP_PHB)   phb_gate   = phb;
    assign #(UP_DUMP)  dump_gate  = dump;
    assign #(UP_DIS)   dis_gate   = dis;
    assign #(UP_SLEEP) sleep_gate = dsleep;

    assign #(BACK_PHA)  pha_fb  = pha_gate;
    assign #(BACK_PHB)  phb_fb  = phb_gate;
    assign #(BACK_DUMP) dump_fb = dump_gate;
    assign #(BACK_DIS)  dis_fb  = dis_gate;

    function automatic logic [5:0] gates();
        return {sleep_gate, dis_gate, dump_gate, pha_gate, phb_gate, busy};
    endfunction

    int checks = 0;
    int failures = 0;
    bit finished = 1'b0;
    bit armed = 1'b0;

    task automatic check(input bit ok, input string what);
        checks++;
        if (!ok) begin
            failures++;
            $display("FAIL %0.3f us [%0s] expected %0s", $realtime / 1000.0, NAME, what);
        end
    endtask

    // clock on a fixed grid of half periods, stopped at whatever level it has
    bit clock_on = 1'b0;
    always #(HALF) if (clock_on) clk = ~clk;

    // monitors
    int      clock_moves = 0;
    int      gated_edges = 0;
    int      moves = 0;
    realtime busy_rose = -1.0;

    always @(clk) clock_moves++;
    always @(posedge control.gated_clk) gated_edges++;
    always @(posedge busy) busy_rose = $realtime;
    always @(pha_gate or phb_gate or dump_gate or dis_gate or sleep_gate or busy) moves++;

    // no overlap at the gates but dump with dis
    always @(pha_gate or phb_gate or dump_gate or dis_gate)
        if (armed)
            check(((pha_gate & (phb_gate | dump_gate | dis_gate)) | (phb_gate & (dump_gate | dis_gate))) === 1'b0,
                  $sformatf("no overlap of the pha, phb, dump and dis gates but dump with dis (pha %b phb %b dump %b dis %b)",
                            pha_gate, phb_gate, dump_gate, dis_gate));

    // the sleep gate rises on open drive switches only
    always @(posedge sleep_gate)
        if (armed)
            check({pha_gate, phb_gate, dump_gate} === 3'b000,
                  $sformatf("pha, phb and dump gates low as the sleep gate rises (%b %b %b)",
                            pha_gate, phb_gate, dump_gate));

    // dsleep falls only at an accepted STIM, with BUSY's rise
    always @(negedge dsleep)
        if (armed) begin
            #1;
            check(busy === 1'b1 && $realtime - busy_rose < 2.0, "dsleep to fall only with BUSY's rise");
        end

    // Expected gates at the falling edge of clock k after the accepting edge
    function automatic logic [5:0] expected(input int k, input int value, input bit polarity);
        if (k < 2) return LEAD_IN;
        if (k <= value + 2) return polarity ? ON_PHB : ON_PHA;
        if (k == value + 3) return GAP;
        if (k <= 2 * value + 4) return polarity ? ON_PHA : ON_PHB;
        if (k <= 2 * value + 4 + HOLD_CLOCKS) return HELD;
        return IDLE;
    endfunction

    // STIM rises a quarter period after a falling edge and is taken on the second rising edge
    task automatic raise(input int value, input bit polarity, input string what, output bit seen);
        int edges;
        @(negedge clk);
        #(QUARTER);
        width = value;
        pol = polarity;
        stim = 1'b1;
        seen = 1'b0;
        for (edges = 0; edges < 4 && !seen; ) begin
            @(posedge clk);
            #1;
            edges++;
            seen = (busy === 1'b1);
        end
        check(seen && edges == 2, $sformatf("%0s: taken on the second rising edge after STIM, was %0d", what,
                                            seen ? edges : 0));
    endtask

    // One pulse, checked clock by clock to one clock after the hold. WIDTH and POL change at
    // clock change_at, STIM falls at low_at and pulses again at again_at, while BUSY.
    task automatic pulse(input int value, input bit polarity, input int change_at, input int low_at,
                         input int again_at, input string what);
        bit seen;
        int last;
        raise(value, polarity, what, seen);
        if (!seen) begin
            stim = 1'b0;
            return;
        end
        last = 2 * value + 5 + HOLD_CLOCKS;
        if (low_at > last) last = low_at;
        for (int k = 0; k <= last; k++) begin
            @(negedge clk);
            check(gates() === expected(k, value, polarity),
                  $sformatf("%0s: clock %0d of the pulse, sleep dis dump pha phb busy %b, is %b", what, k,
                            expected(k, value, polarity), gates()));
            #(QUARTER);
            if (k == change_at) begin
                width = ~width;
                pol = ~pol;
            end
            if (k == low_at) stim = 1'b0;
            if (k == again_at) stim = 1'b1;
            if (k == again_at + 2) stim = 1'b0;
        end
        stim = 1'b0;
    endtask

    task automatic quiet(input int clocks, input string what);
        for (int i = 0; i < clocks; i++) begin
            @(negedge clk);
            check(gates() === IDLE, $sformatf("%0s: idle, sleep dis dump pha phb busy %b, is %b", what, IDLE, gates()));
        end
    endtask

    // no gated clock edge for a number of clocks
    task automatic shut(input int clocks, input string what);
        int edges;
        edges = gated_edges;
        repeat (clocks) @(negedge clk);
        check(gated_edges == edges, $sformatf("%0s: sequencer's clock stopped, saw %0d edges", what,
                                              gated_edges - edges));
    endtask

    // EN rises a quarter period after a falling edge, and BUSY falls on the 502nd rising
    // edge after it (two to synchronise, 500 of hold), the gates held in discharge till then
    task automatic restart(input string what);
        int edges;
        bit fell;
        @(negedge clk);
        #(QUARTER);
        en = 1'b1;
        fell = 1'b0;
        for (edges = 0; edges < HOLD_CLOCKS + 10 && !fell; ) begin
            @(posedge clk);
            edges++;
            if (edges == 50) done = 1'b1;
            @(negedge clk);
            fell = (busy === 1'b0);
            if (!fell)
                check(gates() === HELD, $sformatf("%0s: held in discharge, clock %0d after EN's rise, is %b", what,
                                                  edges, gates()));
        end
        check(fell && edges == HOLD_CLOCKS + 2,
              $sformatf("%0s: BUSY low on the %0d rising edge after EN's rise, was %0d", what,
                        HOLD_CLOCKS + 2, fell ? edges : 0));
        check(gates() === IDLE, $sformatf("%0s: idle after the hold, is %b", what, gates()));
    endtask

    // EN falls at clock `at` of a pulse: clock parked high (mode 1), low (2) or running (0)
    task automatic abort(input int value, input int at, input int mode, input string what);
        bit seen;
        int edges;
        int moved;
        raise(value, 1'b0, what, seen);
        if (!seen) return;
        for (int k = 0; k < at; k++) begin
            @(negedge clk);
            check(gates() === expected(k, value, 1'b0),
                  $sformatf("%0s: clock %0d before EN falls, is %b", what, k, gates()));
            if (k == 0) begin
                #(QUARTER);
                stim = 1'b0;
            end
        end
        if (mode == 1) @(posedge clk);
        else @(negedge clk);
        if (mode != 0) clock_on = 1'b0;
        #(QUARTER);
        edges = clock_moves;
        en = 1'b0;
        done = 1'b0;
        #(SETTLE);
        check(gates() === HELD, $sformatf("%0s: discharge and sleep 2 us after EN falls, is %b", what, gates()));
        moved = moves;
        if (mode != 0) begin
            #(3 * PERIOD);
            check(moves == moved && gates() === HELD,
                  $sformatf("%0s: nothing moves over three periods, saw %0d changes", what, moves - moved));
            check(clock_moves == edges && clk === (mode == 1),
                  $sformatf("%0s: CLK parked with no edge, saw %0d", what, clock_moves - edges));
            clock_on = 1'b1;
        end else begin
            shut(3, {what, ", EN low"});
            check(moves == moved && gates() === HELD,
                  $sformatf("%0s: nothing moves over three clocks, saw %0d changes", what, moves - moved));
        end
        restart({what, ", EN released"});
    endtask

    initial begin : stimulus
        // power-up, EN driven from X to low with the clock parked low
        #100;
        en = 1'b0;
        #(SETTLE);
        armed = 1'b1;
        check(gates() === HELD, $sformatf("power-up, EN low: discharge, sleep and BUSY, is %b", gates()));
        clock_on = 1'b1;
        shut(5, "power-up, EN low");
        restart("power-up");
        quiet(2, "power-up");
        shut(20, "idle after power-up");

        // every WIDTH with both POL, back to back, STIM held one to three clocks
        for (int value = 0; value < 32; value++)
            for (int polarity = 0; polarity < 2; polarity++)
                pulse(value, polarity, -1, value % 3, -1, $sformatf("WIDTH %0d POL %0d", value, polarity));
        quiet(2, "after the sweep");
        shut(20, "idle after the sweep");

        // WIDTH and POL changed in the lead-in, each phase and the gap
        pulse(9, 1'b0, 0, 1, -1, "WIDTH 9 POL 0, changed in the lead-in");
        pulse(9, 1'b0, 5, 1, -1, "WIDTH 9 POL 0, changed in the first phase");
        pulse(20, 1'b1, 23, 1, -1, "WIDTH 20 POL 1, changed in the gap");
        pulse(20, 1'b1, 30, 1, -1, "WIDTH 20 POL 1, changed in the second phase");
        pulse(31, 1'b1, 1, 1, -1, "WIDTH 31 POL 1, changed at the end of the lead-in");
        quiet(3, "after the changes");

        // STIM while converting is dropped, also when it stays high until DONE
        @(negedge clk);
        #(QUARTER);
        done = 1'b0;
        stim = 1'b1;
        quiet(6, "STIM with DONE low");
        stim = 1'b0;
        quiet(3, "STIM fallen with DONE low");
        stim = 1'b1;
        quiet(3, "STIM held with DONE low");
        done = 1'b1;
        quiet(6, "STIM held as DONE rises");
        shut(10, "STIM held high, idle");
        stim = 1'b0;
        quiet(3, "STIM fallen after DONE");
        pulse(4, 1'b0, -1, 1, -1, "WIDTH 4 after STIM with DONE low");

        // STIM while BUSY is dropped: in the lead-in, each phase, the gap, the hold and its
        // last clock, and held high through the whole pulse
        pulse(6, 1'b0, -1, 0, 1, "STIM again in the lead-in");
        quiet(4, "after STIM in the lead-in");
        pulse(6, 1'b1, -1, 0, 4, "STIM again in the first phase");
        quiet(4, "after STIM in the first phase");
        pulse(6, 1'b0, -1, 0, 9, "STIM again in the gap");
        quiet(4, "after STIM in the gap");
        pulse(6, 1'b1, -1, 0, 12, "STIM again in the second phase");
        quiet(4, "after STIM in the second phase");
        pulse(6, 1'b0, -1, 0, 300, "STIM again in the hold");
        quiet(4, "after STIM in the hold");
        pulse(6, 1'b0, -1, 0, 2 * 6 + 4 + HOLD_CLOCKS, "STIM again at the hold's last clock");
        quiet(4, "after STIM at the hold's last clock");
        pulse(6, 1'b1, -1, 2 * 6 + 5 + HOLD_CLOCKS + 6, -1, "STIM held high past the hold");
        quiet(4, "after STIM held high");

        // STIM one clock after BUSY falls starts the next pulse
        pulse(2, 1'b0, -1, 0, -1, "WIDTH 2 before a pulse at the minimum spacing");
        pulse(2, 1'b1, -1, 0, -1, "WIDTH 2 at the minimum spacing");
        quiet(3, "after the minimum spacing");

        // EN low in the lead-in, each phase, the gap, the hold and idle, with CLK parked high,
        // parked low and running
        for (int mode = 0; mode < 3; mode++) begin
            string how;
            how = (mode == 1) ? "CLK parked high" : (mode == 2) ? "CLK parked low" : "CLK running";
            abort(6, 1, mode, {"EN low in the lead-in, ", how});
            pulse(6, 1'b0, -1, 1, -1, {"WIDTH 6 after EN low in the lead-in, ", how});
            abort(6, 5, mode, {"EN low in the first phase, ", how});
            pulse(7, 1'b1, -1, 1, -1, {"WIDTH 7 after EN low in the first phase, ", how});
            abort(6, 9, mode, {"EN low in the gap, ", how});
            pulse(6, 1'b0, -1, 1, -1, {"WIDTH 6 after EN low in the gap, ", how});
            abort(6, 13, mode, {"EN low in the second phase, ", how});
            pulse(6, 1'b1, -1, 1, -1, {"WIDTH 6 after EN low in the second phase, ", how});
            abort(6, 117, mode, {"EN low in the hold, ", how});
            pulse(6, 1'b0, -1, 1, -1, {"WIDTH 6 after EN low in the hold, ", how});
            quiet(3, {"idle before EN low, ", how});
            if (mode == 1) @(posedge clk);
            else @(negedge clk);
            if (mode != 0) clock_on = 1'b0;
            #(QUARTER);
            en = 1'b0;
            #(SETTLE);
            check(gates() === HELD, $sformatf("EN low in idle, %0s: discharge, sleep and BUSY, is %b", how, gates()));
            #(PERIOD);
            clock_on = 1'b1;
            restart({"EN low in idle, ", how});
            quiet(2, {"after EN low in idle, ", how});
        end

        finished = 1'b1;
    end

endmodule


module stim_bench;

    // the feedback at several skews between the four switch lines and the sleep line
    stim_case #(.NAME("equal")) equal ();
    stim_case #(.NAME("slow pha"), .UP_PHA(150.0), .BACK_PHA(60.0)) slow_pha ();
    stim_case #(.NAME("slow phb"), .UP_PHB(150.0), .BACK_PHB(60.0)) slow_phb ();
    stim_case #(.NAME("slow dump"), .UP_DUMP(150.0), .BACK_DUMP(60.0)) slow_dump ();
    stim_case #(.NAME("slow dis"), .UP_DIS(150.0), .BACK_DIS(60.0)) slow_dis ();
    stim_case #(.NAME("pha shifter 500 ns"), .UP_PHA(500.0)) pha_500 ();
    stim_case #(.NAME("dump down-shifter 500 ns"), .BACK_DUMP(500.0)) dump_back_500 ();
    stim_case #(.NAME("dis down-shifter 500 ns"), .BACK_DIS(500.0)) dis_back_500 ();
    stim_case #(.NAME("sleep shifter 300 ns"), .UP_SLEEP(300.0)) slow_sleep ();

    int checks;
    int failures;
    int unfinished;

    task automatic report();
        checks = equal.checks + slow_pha.checks + slow_phb.checks + slow_dump.checks + slow_dis.checks
                 + pha_500.checks + dump_back_500.checks + dis_back_500.checks + slow_sleep.checks;
        failures = equal.failures + slow_pha.failures + slow_phb.failures + slow_dump.failures
                   + slow_dis.failures + pha_500.failures + dump_back_500.failures + dis_back_500.failures
                   + slow_sleep.failures;
        unfinished = !equal.finished + !slow_pha.finished + !slow_phb.finished + !slow_dump.finished
                     + !slow_dis.finished + !pha_500.finished + !dump_back_500.finished
                     + !dis_back_500.finished + !slow_sleep.finished;
        $display("checks = %0d", checks + unfinished);
        $display("failures = %0d", failures + unfinished);
        $finish;
    endtask

    initial begin
        wait (equal.finished && slow_pha.finished && slow_phb.finished && slow_dump.finished
              && slow_dis.finished && pha_500.finished && dump_back_500.finished
              && dis_back_500.finished && slow_sleep.finished);
        report();
    end

    // The sequence takes about 0.6 s of simulated time. A case still waiting at 2 s counts
    // as one failed check.
    initial begin
        #2.0e9;
        $display("FAIL %0.3f us [bench] expected every case to finish its sequence", $realtime / 1000.0);
        report();
    end

endmodule
