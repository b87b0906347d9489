// Self-checking bench of ramp_ctrl inside the real-number model, at several shifter skews

`timescale 1ns/1ps

module skew_case #(
    parameter NAME = "equal",
    parameter realtime UP_PH1 = 6.0,
    parameter realtime UP_PH1E = 6.0,
    parameter realtime UP_PH2 = 6.0,
    parameter realtime UP_PH2E = 6.0,
    parameter realtime UP_RST = 6.0,
    parameter realtime UP_SLEEP = 6.0,
    parameter realtime BACK_PH1 = 2.0,
    parameter realtime BACK_PH1E = 2.0,
    parameter realtime BACK_PH2 = 2.0,
    parameter realtime BACK_PH2E = 2.0
) ();

    localparam realtime PERIOD = 10000.0;
    localparam realtime HALF = PERIOD / 2.0;
    localparam realtime QUARTER = PERIOD / 4.0;
    localparam real LEVEL_ZERO = 0.400;
    localparam real STEP = 0.010;
    localparam real TOLERANCE = 1.0e-6;

    // Longer than the slowest path through the shifters in any case of the top (about 1.2 us)
    localparam realtime SETTLE = 2000.0;

    logic       clk = 1'b0;
    logic       en;
    logic [6:0] code = 7'd0;
    logic [3:0] trim = 4'd8;
    logic       done;
    real        out;

    gadwall_ramp_model #(
        .UP_PH1(UP_PH1), .UP_PH1E(UP_PH1E), .UP_PH2(UP_PH2), .UP_PH2E(UP_PH2E),
        .UP_RST(UP_RST), .UP_SLEEP(UP_SLEEP),
        .BACK_PH1(BACK_PH1), .BACK_PH1E(BACK_PH1E), .BACK_PH2(BACK_PH2), .BACK_PH2E(BACK_PH2E)
    ) model (.clk, .en, .code, .trim, .done, .out);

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

    function automatic real distance(input real a, input real b);
        return (a > b) ? a - b : b - a;
    endfunction

    // clock on a fixed grid of half periods, stopped at whatever level it has
    bit clock_on = 1'b0;
    always #(HALF) if (clock_on) clk = ~clk;

    // monitors
    int      rising_edges = 0;
    int      clock_moves = 0;
    int      ph2_pulses = 0;
    int      moves = 0;
    int      overlap_flags = 0;
    int      en_edge;
    int      en_overlaps;
    int      rst_edge;
    realtime en_rose, rst_rose, rst_fell, done_rose;
    realtime sleep_fell, sleep_buf_fell, sleep_gate_fell, sleep_buf_gate_fell;

    always @(posedge clk) rising_edges++;
    always @(clk) clock_moves++;
    always @(posedge model.ph2_gate) ph2_pulses++;
    always @(posedge model.phases_overlap) if (armed) overlap_flags++;

    always @(posedge en) begin
        en_rose = $realtime;
        en_edge = rising_edges;
        en_overlaps = overlap_flags;
    end

    always @(posedge model.control.rst) begin
        rst_rose = $realtime;
        rst_edge = rising_edges;
    end

    always @(negedge model.control.rst) rst_fell = $realtime;
    always @(posedge done) done_rose = $realtime;
    always @(negedge model.control.sleep) sleep_fell = $realtime;
    always @(negedge model.control.sleep_buf) sleep_buf_fell = $realtime;
    always @(negedge model.sleep_gate) sleep_gate_fell = $realtime;
    always @(negedge model.sleep_buf_gate) sleep_buf_gate_fell = $realtime;

    always @(model.ph1_gate or model.ph1e_gate or model.ph2_gate or model.ph2e_gate
             or model.rst_gate or model.sleep_gate or model.sleep_buf_gate or done or out)
        moves++;

    // break-before-make at the gates, at every edge of any phase gate
    always @(model.ph1_gate or model.ph1e_gate or model.ph2_gate or model.ph2e_gate)
        if (armed)
            check(((model.ph1_gate | model.ph1e_gate) & (model.ph2_gate | model.ph2e_gate)) === 1'b0,
                  $sformatf("no overlap of ph1/ph1e and ph2/ph2e gates (ph1 %b ph1e %b ph2 %b ph2e %b)",
                            model.ph1_gate, model.ph1e_gate, model.ph2_gate, model.ph2e_gate));

    always @(negedge model.ph1_gate)
        if (armed) check(model.ph1e_gate === 1'b0, "ph1e's gate low before ph1's gate falls");

    always @(negedge model.ph2_gate)
        if (armed) check(model.ph2e_gate === 1'b0, "ph2e's gate low before ph2's gate falls");

    // OUT held at VSS through the first RESET clock, while the buffer is still asleep
    always @(posedge model.control.rst) begin
        #(HALF);
        if (armed && en === 1'b1 && model.control.rst === 1'b1)
            check(model.sleep_gate === 1'b0 && model.sleep_buf_gate === 1'b1 && out == 0.0,
                  $sformatf("OTA awake, buffer asleep and OUT 0 V half a clock into RESET (sleep %b sleep_buf %b OUT %0.6f V)",
                            model.sleep_gate, model.sleep_buf_gate, out));
    end

    // Checks of SLEEP
    task automatic check_sleep(input string what);
        check(model.ph1_gate === 1'b0 && model.ph1e_gate === 1'b0 && model.ph2_gate === 1'b0
              && model.ph2e_gate === 1'b0,
              $sformatf("%0s: every phase gate low (ph1 %b ph1e %b ph2 %b ph2e %b)", what,
                        model.ph1_gate, model.ph1e_gate, model.ph2_gate, model.ph2e_gate));
        check(model.rst_gate === 1'b0, $sformatf("%0s: rst's gate low, is %b", what, model.rst_gate));
        check(model.sleep_gate === 1'b1 && model.sleep_buf_gate === 1'b1,
              $sformatf("%0s: sleep and sleep_buf gates high (%b %b)", what,
                        model.sleep_gate, model.sleep_buf_gate));
        check(model.ph1 === 1'b0 && model.ph1e === 1'b0 && model.ph2 === 1'b0 && model.ph2e === 1'b0
              && model.rst === 1'b0 && model.sleep === 1'b1 && model.sleep_buf === 1'b1,
              $sformatf("%0s: controller in SLEEP (ph1 %b ph1e %b ph2 %b ph2e %b rst %b sleep %b sleep_buf %b)",
                        what, model.ph1, model.ph1e, model.ph2, model.ph2e, model.rst,
                        model.sleep, model.sleep_buf));
        check(done === 1'b0, $sformatf("%0s: DONE low, is %b", what, done));
        check(out == 0.0, $sformatf("%0s: OUT 0 V, is %0.6f V", what, out));
        check(model.transfers == 0, $sformatf("%0s: transfers cleared, is %0d", what, model.transfers));
    endtask

    // Rising edges until DONE, at most the code and eight
    task automatic wait_done(input int value, output bit seen);
        seen = 1'b0;
        for (int i = 0; i < value + 8 && !seen; i++) begin
            @(posedge clk);
            #1;
            seen = (done === 1'b1);
        end
    endtask

    // EN rises a quarter period after a falling edge, with CODE set just before
    task automatic start(input int value);
        @(negedge clk);
        #(QUARTER);
        code = value;
        ph2_pulses = 0;
        #1;
        en = 1'b1;
    endtask

    task automatic stop(input int low_clocks);
        @(negedge clk);
        #(QUARTER);
        en = 1'b0;
        repeat (low_clocks) @(negedge clk);
    endtask

    // A conversion from EN's rise to HOLD, the clock running
    task automatic finish(input int value, input string what);
        bit seen;
        int moved;
        real level;

        wait_done(value, seen);
        check(seen, $sformatf("%0s: DONE within %0d clocks of EN's rise", what, value + 8));
        if (!seen) return;

        check(ph2_pulses == value,
              $sformatf("%0s: %0d ph2 gate pulses at DONE, counted %0d", what, value, ph2_pulses));
        check(rst_edge - en_edge == 2 || rst_edge - en_edge == 3,
              $sformatf("%0s: RESET from the second or third rising edge after EN's rise, was the %0d",
                        what, rst_edge - en_edge));
        check(rst_rose > en_rose, $sformatf("%0s: a fresh RESET after EN's rise", what));
        check(distance(rst_fell - rst_rose, 3 * PERIOD) < 0.001,
              $sformatf("%0s: rst high for 3 clocks, was %0.3f us", what, (rst_fell - rst_rose) / 1000.0));
        check(distance(done_rose - rst_rose, (3 + value) * PERIOD) < 0.001,
              $sformatf("%0s: DONE %0d clocks after the first RESET edge, was %0.3f us", what, 3 + value,
                        (done_rose - rst_rose) / 1000.0));
        check(rst_rose == sleep_fell, $sformatf("%0s: rst rises with sleep's fall", what));
        check(distance(sleep_buf_fell - sleep_fell, PERIOD) < 0.001,
              $sformatf("%0s: sleep_buf falls one clock after sleep, was %0.3f us", what,
                        (sleep_buf_fell - sleep_fell) / 1000.0));
        check(distance(sleep_buf_gate_fell - sleep_gate_fell, PERIOD) < 0.001,
              $sformatf("%0s: sleep_buf's gate falls one clock after sleep's, was %0.3f us", what,
                        (sleep_buf_gate_fell - sleep_gate_fell) / 1000.0));

        // settled in HOLD
        repeat (2) @(posedge clk);
        #(QUARTER);
        level = LEVEL_ZERO + value * STEP;
        check(model.transfers == value,
              $sformatf("%0s: model's transfers %0d, is %0d", what, value, model.transfers));
        check(distance(out, level) <= TOLERANCE,
              $sformatf("%0s: OUT %0.6f V, is %0.6f V", what, level, out));
        check(done === 1'b1 && model.ph1_gate === 1'b1 && model.ph1e_gate === 1'b1
              && model.ph2_gate === 1'b0 && model.ph2e_gate === 1'b0 && model.rst_gate === 1'b0
              && model.sleep_gate === 1'b0 && model.sleep_buf_gate === 1'b0,
              $sformatf("%0s: HOLD with ph1 and ph1e closed (done %b ph1 %b ph1e %b ph2 %b ph2e %b rst %b sleep %b sleep_buf %b)",
                        what, done, model.ph1_gate, model.ph1e_gate, model.ph2_gate, model.ph2e_gate,
                        model.rst_gate, model.sleep_gate, model.sleep_buf_gate));
        check(overlap_flags == en_overlaps, $sformatf("%0s: model's phases_overlap low through the conversion", what));

        // nothing moves over three held clocks
        moved = moves;
        repeat (3) @(posedge clk);
        #(QUARTER);
        check(moves == moved, $sformatf("%0s: no gate, DONE or OUT change in HOLD, saw %0d", what,
                                        moves - moved));
        check(ph2_pulses == value && model.transfers == value && distance(out, level) <= TOLERANCE,
              $sformatf("%0s: still %0d transfers and OUT %0.6f V after three held clocks", what, value, level));
    endtask

    task automatic convert(input int value, input string what);
        start(value);
        finish(value, what);
    endtask

    // Clock parked at a level, then EN falls with no further clock edge
    task automatic sleep_parked(input logic level, input string what);
        int edges;
        if (level) @(posedge clk);
        else @(negedge clk);
        clock_on = 1'b0;
        #(QUARTER);
        edges = clock_moves;
        en = 1'b0;
        #(SETTLE);
        check_sleep(what);
        #(3 * PERIOD);
        check_sleep({what, ", three periods later"});
        check(clock_moves == edges && clk === level,
              $sformatf("%0s: CLK parked at %b with no edge, saw %0d", what, level, clock_moves - edges));
        clock_on = 1'b1;
    endtask

    // Steps into a conversion: wait for RESET to end, then a number of transfer clocks
    // EN low for width, from offset after a CLK edge ten transfers into code 25, checked
    // 2.5 us in; then the next conversion must make all 25 transfers
    task automatic en_pulse(input bit after_rising, input realtime offset, input realtime width,
                            input string what);
        start(25);
        into_steps(10);
        if (after_rising) @(posedge clk);
        else @(negedge clk);
        #(offset);
        en = 1'b0;
        #2500;
        check_sleep({"SLEEP 2.5 us into ", what});
        #(width - 2500);
        ph2_pulses = 0;
        en = 1'b1;
        finish(25, {"code 25 after ", what});
        stop(1);
    endtask

    task automatic into_steps(input int count);
        for (int i = 0; i < 8 && model.control.rst !== 1'b1; i++) begin
            @(posedge clk);
            #1;
        end
        for (int i = 0; i < 4 && model.control.rst !== 1'b0; i++) begin
            @(posedge clk);
            #1;
        end
        repeat (count - 1) @(posedge clk);
    endtask

    initial begin : stimulus
        // power-up, EN driven from X to low with the clock parked low
        #100;
        en = 1'b0;
        #(SETTLE);
        armed = 1'b1;
        check_sleep("power-up, EN low, no clock");
        clock_on = 1'b1;

        // every code, one conversion each with a clock of EN low between them
        for (int value = 0; value < 128; value++) begin
            convert(value, $sformatf("code %0d", value));
            stop(1);
        end

        // CODE changed after the first RESET edge waits for the next conversion
        start(42);
        @(posedge model.control.rst);
        #(QUARTER);
        code = 21;
        finish(42, "CODE 42 to 21 in RESET's first clock");
        stop(1);
        convert(21, "CODE 21, the conversion after");
        stop(1);

        start(21);
        @(posedge model.control.rst);
        repeat (2) @(posedge clk);
        #(QUARTER);
        code = 42;
        finish(21, "CODE 21 to 42 in RESET's last clock");
        stop(1);
        convert(42, "CODE 42, the conversion after");
        stop(1);

        start(85);
        into_steps(10);
        #(QUARTER);
        code = 3;
        finish(85, "CODE 85 to 3 in STEP");
        stop(1);
        convert(3, "CODE 3, the conversion after");
        stop(1);

        // before the first RESET edge CODE is not yet taken
        start(21);
        @(posedge clk);
        #(QUARTER);
        check(model.control.sleep === 1'b1, "still in SLEEP one edge after EN's rise");
        code = 42;
        finish(42, "CODE 21 to 42 between EN's rise and the first RESET edge");
        stop(1);

        // EN low with the clock parked, in STEP, in RESET and in HOLD
        start(30);
        into_steps(10);
        sleep_parked(1'b1, "EN low in STEP, CLK parked high");
        convert(30, "code 30 after EN low with CLK parked high");
        stop(1);

        start(30);
        into_steps(10);
        sleep_parked(1'b0, "EN low in STEP, CLK parked low");
        convert(30, "code 30 after EN low with CLK parked low");
        stop(1);

        start(30);
        @(posedge model.control.rst);
        sleep_parked(1'b1, "EN low in RESET, CLK parked high");
        convert(30, "code 30 after EN low in RESET");
        stop(1);

        convert(12, "code 12 before EN low in HOLD");
        sleep_parked(1'b0, "EN low in HOLD, CLK parked low");
        convert(12, "code 12 after EN low in HOLD");
        stop(1);

        // EN low for less than a clock in the middle of STEP
        en_pulse(1'b0, 1000, 3000, "a 3 us EN low pulse with ph2 closed");
        en_pulse(1'b1, 1000, 3000, "a 3 us EN low pulse with ph1 closed");

        // A 100 ns pulse is shorter than the slowest shifter of some cases, but the
        // controller stays in SLEEP until the synchroniser lets EN's release through.
        start(25);
        into_steps(10);
        @(negedge clk);
        #1000;
        en = 1'b0;
        #100;
        ph2_pulses = 0;
        en = 1'b1;
        #1900;
        check_sleep("EN low 100 ns, 1.9 us after its release");
        finish(25, "code 25 after a 100 ns EN low pulse with ph2 closed");
        stop(1);

        en_pulse(1'b0, HALF - 3000, 6000, "a 6 us EN low pulse across a rising edge");

        // wake from HOLD after one and two clocks of EN low
        convert(127, "code 127 before a wake");
        @(negedge clk);
        #(QUARTER);
        en = 1'b0;
        @(negedge clk);
        check_sleep("one clock of EN low after code 127");
        code = 3;
        #(QUARTER);
        ph2_pulses = 0;
        en = 1'b1;
        finish(3, "wake to code 3 after one clock of EN low");

        stop(1);
        check_sleep("two clocks of EN low after code 3");
        convert(100, "wake to code 100 after two clocks of EN low");
        stop(1);

        finished = 1'b1;
    end

endmodule


module logic_bench;

    // the feedback at several skews between the four phase lines
    skew_case #(.NAME("equal")) equal ();
    skew_case #(.NAME("slow ph1"), .UP_PH1(150.0), .BACK_PH1(60.0)) slow_ph1 ();
    skew_case #(.NAME("slow ph1e"), .UP_PH1E(150.0), .BACK_PH1E(60.0)) slow_ph1e ();
    skew_case #(.NAME("slow ph2"), .UP_PH2(150.0), .BACK_PH2(60.0)) slow_ph2 ();
    skew_case #(.NAME("slow ph2e"), .UP_PH2E(150.0), .BACK_PH2E(60.0)) slow_ph2e ();
    skew_case #(.NAME("early lines slow"), .UP_PH1E(40.0), .UP_PH2E(40.0),
                .BACK_PH1E(20.0), .BACK_PH2E(20.0)) early_slow ();
    skew_case #(.NAME("late lines slow"), .UP_PH1(40.0), .UP_PH2(40.0),
                .BACK_PH1(20.0), .BACK_PH2(20.0)) late_slow ();
    skew_case #(.NAME("ph1 shifter 500 ns"), .UP_PH1(500.0)) ph1_500 ();
    skew_case #(.NAME("ph2e down-shifter 500 ns"), .BACK_PH2E(500.0)) ph2e_back_500 ();
    skew_case #(.NAME("sleep and rst shifters 300 ns"), .UP_SLEEP(300.0), .UP_RST(300.0)) slow_sleep ();

    int checks;
    int failures;
    int unfinished;

    task automatic report();
        checks = equal.checks + slow_ph1.checks + slow_ph1e.checks + slow_ph2.checks + slow_ph2e.checks
                 + early_slow.checks + late_slow.checks + ph1_500.checks + ph2e_back_500.checks
                 + slow_sleep.checks;
        failures = equal.failures + slow_ph1.failures + slow_ph1e.failures + slow_ph2.failures
                   + slow_ph2e.failures + early_slow.failures + late_slow.failures + ph1_500.failures
                   + ph2e_back_500.failures + slow_sleep.failures;
        unfinished = !equal.finished + !slow_ph1.finished + !slow_ph1e.finished + !slow_ph2.finished
                     + !slow_ph2e.finished + !early_slow.finished + !late_slow.finished
                     + !ph1_500.finished + !ph2e_back_500.finished + !slow_sleep.finished;
        $display("checks = %0d", checks + unfinished);
        $display("failures = %0d", failures + unfinished);
        $finish;
    endtask

    initial begin
        wait (equal.finished && slow_ph1.finished && slow_ph1e.finished && slow_ph2.finished
              && slow_ph2e.finished && early_slow.finished && late_slow.finished
              && ph1_500.finished && ph2e_back_500.finished && slow_sleep.finished);
        report();
    end

    // The sequence takes about 0.11 s of simulated time. A case still waiting at 1 s (for an
    // edge that never comes) counts as one failed check.
    initial begin
        #1.0e9;
        $display("FAIL %0.3f us [bench] expected every case to finish its sequence", $realtime / 1000.0);
        report();
    end

endmodule
