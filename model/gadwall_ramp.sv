// Real-number model of gadwall-ramp. ramp_ctrl runs as it is; its phase, reset and sleep
// lines reach the switch gates through the level shifters' delays, and the phase gates
// return to it through the down-shifters'. The analog path follows the integrator's
// charge equations, with the OTA's offset at the level int has reached, S5's opening step
// and the buffer's offset and gain read from a parameter file that the model bench writes
// from its block runs at the corner (+params=FILE). Without one the model is ideal.

`timescale 1ns/1ps

module gadwall_ramp_model #(
    // level shifter (up) and down-shifter (back) delays of each line, ns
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
) (
    input  logic       clk,
    input  logic       en,
    input  logic [6:0] code,
    input  logic [3:0] trim,
    output logic       done,
    output real        out
);

    localparam int TABLE_SIZE = 64;

    // controller
    logic ph1, ph1e, ph2, ph2e, rst, sleep, sleep_buf;
    logic ph1_fb, ph1e_fb, ph2_fb, ph2e_fb;

    ramp_ctrl control (
        .clk, .en, .code,
        .ph1_fb, .ph1e_fb, .ph2_fb, .ph2e_fb,
        .ph1, .ph1e, .ph2, .ph2e, .rst, .sleep, .sleep_buf, .done
    );

    // switch gates in the VDDA domain, and the feedback to the controller
    logic ph1_gate, ph1e_gate, ph2_gate, ph2e_gate, rst_gate, sleep_gate, sleep_buf_gate;

    assign #(UP_PH1)   ph1_gate       = ph1;
    assign #(UP_PH1E)  ph1e_gate      = ph1e;
    assign #(UP_PH2)   ph2_gate       = ph2;
    assign #(UP_PH2E)  ph2e_gate      = ph2e;
    assign #(UP_RST)   rst_gate       = rst;
    assign #(UP_SLEEP) sleep_gate     = sleep;
    assign #(UP_SLEEP) sleep_buf_gate = sleep_buf;

    assign #(BACK_PH1)  ph1_fb  = ph1_gate;
    assign #(BACK_PH1E) ph1e_fb = ph1e_gate;
    assign #(BACK_PH2)  ph2_fb  = ph2_gate;
    assign #(BACK_PH2E) ph2e_fb = ph2e_gate;

    // parameters, ideal until a file is read
    real vrst = 0.400;
    real vref = 0.320;
    real cs_over_cf = 250.0e-15 / 8.0e-12;
    real vref_effective = 0.320;   // VREF plus the switches' charge per transfer, over Cs
    real s5_step = 0.0;            // int's jump as S5 opens
    real buffer_offset = 0.0;      // at VRST
    real buffer_gain = 1.0;
    real offset_level [TABLE_SIZE];
    real offset_volts [TABLE_SIZE];
    int  offset_points = 0;
    real trim_volts [16];          // OTA offset change against code 1000

    initial begin : read_parameters
        string path, line, name;
        int file, fields;
        real first, second;
        bit known;

        foreach (trim_volts[i]) trim_volts[i] = 0.0;
        if ($value$plusargs("params=%s", path)) begin
            file = $fopen(path, "r");
            if (file == 0) begin
                $display("model: cannot open %s", path);
                $fatal(1);
            end
            while ($fgets(line, file) != 0) begin
                fields = $sscanf(line, "%s %f %f", name, first, second);
                if (fields < 1 || name.substr(0, 0) == "#") continue;
                known = 1'b1;
                if (fields == 2 && name == "vrst") vrst = first;
                else if (fields == 2 && name == "vref") vref = first;
                else if (fields == 2 && name == "cs_over_cf") cs_over_cf = first;
                else if (fields == 2 && name == "vref_effective") vref_effective = first;
                else if (fields == 2 && name == "s5_step") s5_step = first;
                else if (fields == 2 && name == "buffer_offset") buffer_offset = first;
                else if (fields == 2 && name == "buffer_gain") buffer_gain = first;
                else if (fields == 3 && name == "ota_offset" && offset_points < TABLE_SIZE) begin
                    offset_level[offset_points] = first;
                    offset_volts[offset_points] = second;
                    offset_points++;
                end
                else if (fields == 3 && name == "trim_offset" && first >= 0 && first <= 15)
                    trim_volts[int'(first)] = second;
                else known = 1'b0;
                if (!known) begin
                    $display("model: bad parameter line in %s: %s", path, line);
                    $fatal(1);
                end
            end
            $fclose(file);
        end
    end

    // Input the OTA needs, vg - VRST, to hold int at a level, with the trim's share. The
    // table is read off a DC run at the corner; between its points we interpolate.
    function automatic real ota_offset(real level);
        int i;
        real fraction;
        real at_level;
        if (offset_points == 0)
            at_level = 0.0;
        else if (offset_points == 1 || level <= offset_level[0])
            at_level = offset_volts[0];
        else if (level >= offset_level[offset_points - 1])
            at_level = offset_volts[offset_points - 1];
        else begin
            i = 0;
            while (offset_level[i + 1] < level) i++;
            fraction = (level - offset_level[i]) / (offset_level[i + 1] - offset_level[i]);
            at_level = offset_volts[i] + fraction * (offset_volts[i + 1] - offset_volts[i]);
        end
        return at_level + trim_volts[trim] - trim_volts[8];
    endfunction

    function automatic real buffer(real level);
        return level + buffer_offset + (buffer_gain - 1.0) * (level - vrst);
    endfunction

    // One transfer: Cs brings VREF plus the OTA's input offset at the new level, and int
    // follows vg as that offset moves.
    function automatic real transfer(real level);
        real next;
        next = level + cs_over_cf * (vref_effective + ota_offset(level));
        next = level + cs_over_cf * (vref_effective + ota_offset(next))
               + ota_offset(next) - ota_offset(level);
        return next;
    endfunction

    // integrator
    real integrator = 0.4;
    int  transfers = 0;
    logic transfer_closed;
    logic phases_overlap;

    assign transfer_closed = ph2_gate && ph2e_gate && !sleep_gate;
    assign phases_overlap = (ph1_gate || ph1e_gate) && (ph2_gate || ph2e_gate);

    always @(posedge sleep_gate or posedge rst_gate) begin
        if (sleep_gate)
            integrator = vrst;
        else
            integrator = vrst + ota_offset(vrst);
        transfers = 0;
    end

    always @(negedge rst_gate)
        if (!sleep_gate) integrator = integrator + s5_step;

    always @(posedge transfer_closed) begin
        integrator = transfer(integrator);
        transfers++;
    end

    // buffer, with OUT held at VSS while it sleeps
    always @(integrator or sleep_buf_gate)
        out = (sleep_buf_gate === 1'b0) ? buffer(integrator) : 0.0;

endmodule
