// --------------------------------------------------------------------------
// model_tb.sv    Controller and core model on an input record
// --------------------------------------------------------------------------

`timescale 1ns/1ps

module model_tb;

    localparam real SLOW_PERIOD   = 1.0e3 / 1.024;   // ns
    localparam real FAST_PERIOD   = 50.0;
    localparam real COMMON_MODE   = 0.75;
    localparam int  RESET_CLOCKS  = 3;

    // ----------------------------------------------------------------------
    // Input record
    // ----------------------------------------------------------------------

    real    samples [$];
    logic   fast_mode;
    string  input_path, output_path, vcd_path;

    task automatic read_record(input string path);
        integer file, fields;
        string  line, mark, key, setting;
        real    number;
        bit     mode_given;
        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "model_tb: cannot open %s", path);
        mode_given = 1'b0;
        while ($fgets(line, file) > 0) begin
            fields = $sscanf(line, "%s", mark);
            if (fields != 1)
                continue;
            if (mark.substr(0, 0) == "#") begin
                fields = $sscanf(line, "# %s = %s", key, setting);
                if (fields == 2 && key == "mode") begin
                    if (setting == "slow")
                        fast_mode = 1'b0;
                    else if (setting == "fast")
                        fast_mode = 1'b1;
                    else
                        $fatal(1, "model_tb: unknown mode %s in %s", setting, path);
                    mode_given = 1'b1;
                end
                continue;
            end
            fields = $sscanf(line, "%f", number);
            if (fields != 1)
                $fatal(1, "model_tb: unexpected line in %s: %s", path, line);
            samples.push_back(number);
        end
        $fclose(file);
        if (!mode_given)
            $fatal(1, "model_tb: %s gives no mode", path);
        if (samples.size() == 0)
            $fatal(1, "model_tb: %s holds no samples", path);
    endtask

    // ----------------------------------------------------------------------
    // Controller and core
    // ----------------------------------------------------------------------

    logic       clk, rst_n, speed, order;
    logic       track, fire, valid, speed_q, decision;
    logic [9:0] dac_code, data;
    real        vinp, vinn;

    cietrak_ctrl ctrl (
        .clk      (clk),
        .rst_n    (rst_n),
        .speed    (speed),
        .order    (order),
        .decision (decision),
        .track    (track),
        .fire     (fire),
        .dac_code (dac_code),
        .data     (data),
        .valid    (valid),
        .speed_q  (speed_q)
    );

    cietrak_core_model core (
        .vinp     (vinp),
        .vinn     (vinn),
        .clk      (clk),
        .track    (track),
        .fire     (fire),
        .speed    (speed_q),
        .code     (dac_code),
        .decision (decision)
    );

    task automatic apply(input real difference);
        vinp = COMMON_MODE + difference / 2.0;
        vinn = COMMON_MODE - difference / 2.0;
    endtask

    // ----------------------------------------------------------------------
    // Stimulus
    // ----------------------------------------------------------------------

    real    period;
    integer order_setting;
    integer output_file;
    integer frames = 0;                 // sample instants so far
    integer cycles = 0;                 // bit cycles of the current frame

    initial begin
        if (!$value$plusargs("input=%s", input_path))
            $fatal(1, "model_tb: no +input=FILE");
        if (!$value$plusargs("output=%s", output_path))
            $fatal(1, "model_tb: no +output=FILE");
        read_record(input_path);
        if (!$value$plusargs("order=%d", order_setting))
            order_setting = 0;
        if (order_setting != 0 && order_setting != 1)
            $fatal(1, "model_tb: +order=%0d, expected 0 or 1", order_setting);

        // Depth 2 reaches the pins of a netlist's cells, where OpenSTA reads
        // the activity; from depth 1 it annotates the controller's ports alone.
        if ($value$plusargs("vcd=%s", vcd_path)) begin
            $dumpfile(vcd_path);
            $dumpvars(2, model_tb.ctrl);
        end

        output_file = $fopen(output_path, "w");
        if (output_file == 0)
            $fatal(1, "model_tb: cannot write %s", output_path);
        $fdisplay(output_file, "# input = %s", input_path);
        $fdisplay(output_file, "# mode = %s", fast_mode ? "fast" : "slow");
        $fdisplay(output_file, "# order = %0d", order_setting + 1);
        $fdisplay(output_file, "# frame vin_v code comparisons miss valid");

        period = fast_mode ? FAST_PERIOD : SLOW_PERIOD;
        speed  = fast_mode;
        order  = order_setting[0];
        clk    = 1'b0;
        rst_n  = 1'b0;
        apply(samples[0]);

        // The watchdog allows every frame twice its own length.
        fork
            forever #(period / 2.0) clk = ~clk;
            begin
                repeat (RESET_CLOCKS) @(negedge clk);
                rst_n = 1'b1;
            end
            begin
                #(2.0 * (samples.size() + 4) * 32 * period);
                $fatal(1, "model_tb: %0d of %0d frames converted in time", frames, samples.size());
            end
        join
    end

    // ----------------------------------------------------------------------
    // Record
    // ----------------------------------------------------------------------
    // A frame's comparisons are its bit cycles: the rising edges from the
    // sample instant to the end of the conversion.

    always @(posedge clk)
        if (rst_n && !track)
            cycles++;

    // Edges that find VALID high: one a converted frame for a one-clock
    // strobe, and the same count from the RTL and the netlist.
    integer valid_edges = 0;

    always @(posedge clk)
        if (valid === 1'b1)
            valid_edges++;

    // The first TRACK low pulse after the release is the wake, which samples
    // nothing; the frames start at the sample instant after it.
    bit woken = 1'b0;

    always @(negedge track) if (woken) begin
        cycles = 0;
        frames++;
        if (frames < samples.size())
            #1 apply(samples[frames]);
    end

    // A gate-level netlist keeps no restarted flag by name, so its miss
    // column reads -1.

`ifdef GATE_LEVEL
    wire signed [1:0] miss = -2'sd1;
`else
    wire signed [1:0] miss = $signed({1'b0, ctrl.restarted});
`endif

    always @(posedge track) begin
        if (rst_n === 1'b1 && !woken)
            woken = 1'b1;
        else if (frames > 0) begin
            #0.1;
            $fdisplay(output_file, "%0d %.6f %0d %0d %0d %0d", frames - 1, samples[frames - 1],
                      data, cycles, miss, valid);
            if (frames == samples.size()) begin
                $fdisplay(output_file, "# late_decisions = %0d", core.late_decisions);
                $fdisplay(output_file, "# valid_edges = %0d", valid_edges);
                $fclose(output_file);
                $finish;
            end
        end
    end

endmodule
