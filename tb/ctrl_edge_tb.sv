// --------------------------------------------------------------------------
// ctrl_edge_tb.sv    Edge-case testbench for the tracking SAR controller
// --------------------------------------------------------------------------

`timescale 1ns/1ps

module ctrl_edge_tb;

    // ----------------------------------------------------------------------
    // Constants
    // ----------------------------------------------------------------------

    localparam int  UNITS     = 2;            // default SMIN and SMIN = 1
    localparam real LSB_VOLTS = 2.93e-3;
    localparam real SLOW_HALF = 488.28125;    // 1.024 MHz
    localparam real FAST_HALF = 25.0;         // 20 MHz
    localparam int  MAX_CYCLES = 21;
    localparam int  WAKE_CLOCKS  = 2;         // TRACK low after a release
    localparam int  TRACK_CLOCKS = 5;         // then tracking to the first sample

    function automatic int smin_of(input int unit);
        return (unit == 0) ? 2 : 1;
    endfunction

    // ----------------------------------------------------------------------
    // Devices under test
    // ----------------------------------------------------------------------

    logic                  clk;
    logic                  rst_n;
    logic                  speed;
    logic                  order;
    logic [UNITS-1:0]      decision;
    logic [UNITS-1:0]      track;
    logic [UNITS-1:0]      fire;
    logic [UNITS-1:0]      valid;
    logic [UNITS-1:0]      speed_q;
    logic [UNITS-1:0][9:0] dac_code;
    logic [UNITS-1:0][9:0] data;

    cietrak_ctrl dut_default (
        .clk      (clk),
        .rst_n    (rst_n),
        .speed    (speed),
        .order    (order),
        .decision (decision[0]),
        .track    (track[0]),
        .fire     (fire[0]),
        .dac_code (dac_code[0]),
        .data     (data[0]),
        .valid    (valid[0]),
        .speed_q  (speed_q[0])
    );

    cietrak_ctrl #(.SMIN(1)) dut_fine (
        .clk      (clk),
        .rst_n    (rst_n),
        .speed    (speed),
        .order    (order),
        .decision (decision[1]),
        .track    (track[1]),
        .fire     (fire[1]),
        .dac_code (dac_code[1]),
        .data     (data[1]),
        .valid    (valid[1]),
        .speed_q  (speed_q[1])
    );

    // ----------------------------------------------------------------------
    // Clock and comparator
    // ----------------------------------------------------------------------

    real half_period = FAST_HALF;

    initial begin
        clk = 1'b0;
        forever #(half_period) clk = ~clk;
    end

    real vin_lsb = 0.0;

    // While fire is low the comparator output is driven to the opposite of
    // the value the controller must assume near either rail, so a decision
    // that is used when it should not be shows up as a wrong code.
    always @(vin_lsb or fire or dac_code) begin
        for (int u = 0; u < UNITS; u++)
            if (fire[u])
                decision[u] = vin_lsb > ($itor(dac_code[u]) - 511.5);
            else
                decision[u] = dac_code[u] >= 10'd512;
    end

    // ----------------------------------------------------------------------
    // Output monitor
    // ----------------------------------------------------------------------

    bit monitor_on = 1'b0;
    int protocol_errors = 0;
    int cycles      [UNITS];
    int since_fall  [UNITS];
    int frame_len   [UNITS];
    int done_count  [UNITS];
    int done_cycles [UNITS];
    int done_data   [UNITS];
    bit done_valid  [UNITS];
    bit was_track   [UNITS];
    bit was_speed_q [UNITS];
    bit trace_fire  [UNITS][0:31];
    int trace_dac   [UNITS][0:31];

    // The first TRACK low pulse after each release is the wake, not a
    // sample: it lasts WAKE_CLOCKS with fire and valid low and dac_code at
    // mid-scale, and the first sample follows TRACK_CLOCKS after it.
    bit wake_due    [UNITS];
    bit first_due   [UNITS];
    int wake_len    [UNITS];
    bit wake_skip = 1'b0;               // start_sample passes over the wake

    initial
        for (int u = 0; u < UNITS; u++) begin
            cycles[u]     = 0;
            since_fall[u] = 0;
            frame_len[u]  = 0;
            done_count[u] = 0;
            was_track[u]  = 1'b1;
            was_speed_q[u] = 1'b0;
            wake_due[u]   = 1'b0;
            first_due[u]  = 1'b0;
            wake_len[u]   = 0;
        end

    task automatic release_reset;
        rst_n = 1'b1;
        wake_skip = 1'b1;
        for (int u = 0; u < UNITS; u++) begin
            wake_due[u]  = 1'b1;
            first_due[u] = 1'b0;
            wake_len[u]  = 0;
        end
    endtask

    always @(negedge clk) if (monitor_on) begin
        for (int u = 0; u < UNITS; u++) begin
            if ((^{track[u], fire[u], dac_code[u], data[u], valid[u], speed_q[u]}) === 1'bx) begin
                protocol_errors++;
                $display("  unit %0d: unknown output at %0t", u, $time);
            end
            if (fire[u] && track[u]) begin
                protocol_errors++;
                $display("  unit %0d: fire while tracking at %0t", u, $time);
            end

            // speed_q moves only at a sample instant
            if (rst_n && speed_q[u] != was_speed_q[u] && !(was_track[u] && !track[u])) begin
                protocol_errors++;
                $display("  unit %0d: speed_q changed inside a frame at %0t", u, $time);
            end
            was_speed_q[u] = speed_q[u];

            since_fall[u]++;
            if (wake_due[u]) begin
                if (!track[u]) begin
                    wake_len[u]++;
                    if (fire[u] || valid[u] || dac_code[u] != 10'd512) begin
                        protocol_errors++;
                        $display("  unit %0d: fire, valid or dac_code moved in the wake at %0t", u, $time);
                    end
                end else if (!was_track[u]) begin
                    if (wake_len[u] != WAKE_CLOCKS) begin
                        protocol_errors++;
                        $display("  unit %0d: wake of %0d clocks at %0t", u, wake_len[u], $time);
                    end
                    wake_due[u]   = 1'b0;
                    first_due[u]  = 1'b1;
                    since_fall[u] = 0;
                end
            end else if (!track[u]) begin
                if (first_due[u]) begin
                    if (since_fall[u] != TRACK_CLOCKS) begin
                        protocol_errors++;
                        $display("  unit %0d: first sample %0d clocks after the wake at %0t",
                                 u, since_fall[u], $time);
                    end
                    first_due[u] = 1'b0;
                end
                if (was_track[u]) begin
                    frame_len[u]  = since_fall[u];
                    since_fall[u] = 0;
                end
                if (cycles[u] < 32) begin
                    trace_fire[u][cycles[u]] = fire[u];
                    trace_dac[u][cycles[u]]  = dac_code[u];
                end
                cycles[u]++;
                if (valid[u]) begin
                    protocol_errors++;
                    $display("  unit %0d: valid during conversion at %0t", u, $time);
                end
            end else if (!was_track[u]) begin
                done_cycles[u] = cycles[u];
                done_data[u]   = data[u];
                done_valid[u]  = valid[u];
                cycles[u]      = 0;
                done_count[u]++;
            end else if (valid[u]) begin
                protocol_errors++;
                $display("  unit %0d: valid longer than one clock at %0t", u, $time);
            end
            was_track[u] = track[u];
        end
    end

    // ----------------------------------------------------------------------
    // Reference
    // ----------------------------------------------------------------------

    function automatic int ideal_code(input real v);
        int code;
        code = $rtoi($ceil(v + 511.5)) - 1;
        if (code < 0)    code = 0;
        if (code > 1023) code = 1023;
        return code;
    endfunction

    function automatic int rounded_step(input int difference, input int smin);
        int distance, step;
        distance = (difference < 0) ? -difference : difference;
        step = 0;
        if (distance > 0) begin
            step = 1;
            while (step < distance) step = step * 2;
        end
        if (step < smin) step = smin;
        if (step > 512)  step = 512;
        return step;
    endfunction

    function automatic int first_step(input int last, input int prior, input int smin);
        return rounded_step(last - prior, smin);
    endfunction

    function automatic int clamp(input int code);
        return (code < 0) ? 0 : (code > 1023) ? 1023 : code;
    endfunction

    function automatic int log2_of(input int value);
        int n;
        n = 0;
        while ((1 << n) < value) n++;
        return n;
    endfunction

    int model_code [0:31];

    // Arithmetic search from start with first step, plus the plain SAR
    // that follows a miss. The code of every bit cycle goes to model_code.
    task automatic model_search(input int start, input int step, input real v,
                                output int code, output int count, output bit missed);
        int d, s;
        bit b, ones, zeros;
        d = start; s = step; count = 0; ones = 1'b1; zeros = 1'b1;
        forever begin
            if (d <= 0)         b = 1'b1;
            else if (d >= 1024) b = 1'b0;
            else                b = v > (d - 511.5);
            model_code[count] = d;
            count++;
            ones  = ones & b;
            zeros = zeros & !b;
            if (s == 0) break;
            d = b ? d + s : d - s;
            s = s / 2;
        end
        code = b ? d : d - 1;
        if (code < 0)    code = 0;
        if (code > 1023) code = 1023;
        missed = (ones && code != 1023) || (zeros && code != 0);
        if (missed) begin
            d = 512;
            for (s = 256; count < 32; s = s / 2) begin
                model_code[count] = d;
                count++;
                if (s == 0) break;
                d = (v > (d - 511.5)) ? d + s : d - s;
            end
            code = ideal_code(v);
        end
    endtask

    // ----------------------------------------------------------------------
    // Sample sequencing and checks
    // ----------------------------------------------------------------------

    int  passed = 0;
    int  failed = 0;
    int  case_errors = 0;
    int  case_worst = 0;
    int  case_misses = 0;
    int  case_samples = 0;
    int  worst_cycles = 0;
    int  protocol_mark = 0;
    int  history_last = 0;
    int  history_prior = 0;
    int  history_older = 0;
    int  history_depth = 0;             // results since reset, up to 3
    bit  history_primed = 1'b0;
    bit  sample_order;                  // ORDER at the sample instant
    int  second_starts = 0;
    int  start_mark [UNITS];
    int  histogram [0:MAX_CYCLES];

    function automatic real volts_to_lsb(input real volts);
        return volts / LSB_VOLTS;
    endfunction

    function automatic real code_center(input int code);
        return code - 511.0;
    endfunction

    task automatic fail_note(input string text);
        case_errors++;
        if (case_errors <= 8) $display("  %s", text);
    endtask

    // Input changes only while both units track.
    task automatic start_sample(input real v);
        vin_lsb = v;
        for (int u = 0; u < UNITS; u++) start_mark[u] = done_count[u];
        @(negedge track[0]);
        if (wake_skip) begin
            wake_skip = 1'b0;
            @(negedge track[0]);
        end
        sample_order = order;
    endtask

    task automatic finish_sample(input bit expect_valid);
        int expected, start, step, code, count, cycles_now;
        bit missed, second;
        while (done_count[0] <= start_mark[0] || done_count[1] <= start_mark[1])
            @(negedge clk);
        expected = ideal_code(vin_lsb);
        second   = sample_order === 1'b1 && history_depth == 3;
        if (second) second_starts++;
        for (int u = 0; u < UNITS; u++) begin
            if (!history_primed) begin
                start = 512;
                step  = 256;
            end else if (second) begin
                start = clamp(2 * history_last - history_prior);
                step  = rounded_step(history_last - 2 * history_prior + history_older, smin_of(u));
            end else begin
                start = history_last;
                step  = first_step(history_last, history_prior, smin_of(u));
            end
            model_search(start, step, vin_lsb, code, count, missed);
            cycles_now = done_cycles[u];
            if (code != expected)
                fail_note($sformatf("unit %0d: model gave %0d for %0d", u, code, expected));
            if (done_data[u] != expected)
                fail_note($sformatf("unit %0d: code %0d, expected %0d (D0 %0d, S0 %0d, vin %.2f LSB)",
                                    u, done_data[u], expected, start, step, vin_lsb));
            if (cycles_now != count || count != log2_of(step) + 2 + (missed ? 10 : 0))
                fail_note($sformatf("unit %0d: %0d bit cycles, expected %0d (D0 %0d, S0 %0d, vin %.2f LSB)",
                                    u, cycles_now, count, start, step, vin_lsb));
            if (cycles_now == count)
                check_trace(u, count);
            if (done_valid[u] != expect_valid)
                fail_note($sformatf("unit %0d: valid %0b, expected %0b", u, done_valid[u], expect_valid));
            if (cycles_now > case_worst) case_worst = cycles_now;
            if (cycles_now > worst_cycles) worst_cycles = cycles_now;
            if (u == 0) begin
                if (missed) case_misses++;
                if (cycles_now <= MAX_CYCLES) histogram[cycles_now]++;
            end
        end
        case_samples++;
        history_older  = history_prior;
        history_prior  = history_last;
        history_last   = expected;
        history_primed = 1'b1;
        if (history_depth < 3) history_depth++;
    endtask

    // fire only for codes 1..1023, and dac_code holds otherwise
    task automatic check_trace(input int unit, input int count);
        bit legal;
        int held;
        for (int i = 0; i < count; i++) begin
            legal = model_code[i] >= 1 && model_code[i] <= 1023;
            if (legal)       held = model_code[i];
            else if (i == 0) held = trace_dac[unit][0];
            if (trace_fire[unit][i] != legal || trace_dac[unit][i] != held) begin
                fail_note($sformatf("unit %0d: bit cycle %0d has fire %0b, dac_code %0d, model D %0d",
                                    unit, i, trace_fire[unit][i], trace_dac[unit][i], model_code[i]));
                break;
            end
        end
    endtask

    task automatic sample(input real v);
        start_sample(v);
        finish_sample(1'b1);
    endtask

    task automatic clear_histogram;
        for (int i = 0; i <= MAX_CYCLES; i++) histogram[i] = 0;
    endtask

    task automatic open_case;
        case_errors   = 0;
        case_worst    = 0;
        case_misses   = 0;
        case_samples  = 0;
        protocol_mark = protocol_errors;
    endtask

    task automatic close_case(input string name);
        case_errors += protocol_errors - protocol_mark;
        if (case_errors == 0) passed++; else failed++;
        $display("%-44s %s  samples %0d, misses %0d, worst %0d bit cycles",
                 name, (case_errors == 0) ? "PASS" : "FAIL",
                 case_samples, case_misses, case_worst);
    endtask

    // ----------------------------------------------------------------------
    // Cases
    // ----------------------------------------------------------------------

    task automatic rail_case(input string name, input real target_volts);
        real target, source;
        open_case;
        target = volts_to_lsb(target_volts);
        source = -target;
        repeat (3) sample(source);
        repeat (4) sample(target);
        if (case_worst > MAX_CYCLES)
            fail_note($sformatf("%0d bit cycles, limit %0d", case_worst, MAX_CYCLES));
        close_case(name);
    endtask

    task automatic step_case(input int d0);
        int deltas [14] = '{0, 1, 2, 3, 4, 8, 16, 32, 64, 128, 256, 257, 512, 1021};
        int codes  [16];
        int setup, step, n;
        real extra [2];
        open_case;
        extra[0] = volts_to_lsb(1.5 + 0.02);
        extra[1] = volts_to_lsb(-1.5 - 0.02);
        foreach (deltas[i]) begin
            setup = (d0 + deltas[i] <= 1023) ? d0 + deltas[i] : d0 - deltas[i];
            step  = first_step(d0, setup, smin_of(0));
            codes = '{0, 1, 2, 3, 511, 512, 1020, 1021, 1022, 1023,
                      d0 - 1, d0 + 1,
                      d0 - 2 * step, d0 - 2 * step + 1,
                      d0 + 2 * step - 2, d0 + 2 * step - 1};
            for (int k = 0; k < 18; k++) begin
                sample(code_center(setup));
                sample(code_center(d0));
                if (k < 16) begin
                    n = codes[k];
                    if (n < 0)    n = 0;
                    if (n > 1023) n = 1023;
                    sample(code_center(n));
                end else begin
                    sample(extra[k - 16]);
                end
            end
        end
        close_case($sformatf("case 2  D0 = %0d, S0 = 1 .. 512", d0));
    endtask

    task automatic speed_case(input string name, input bit to_fast);
        int changed_len, next_len;
        open_case;

        // S0 = 256 and a miss gives the longest conversion
        sample(code_center(100));
        sample(code_center(300));
        start_sample(code_center(1023));
        if (to_fast) begin
            repeat (15) @(posedge clk);
            #1 speed = 1'b1;
            repeat (2) @(posedge clk);
            #1 half_period = FAST_HALF;
        end else begin
            repeat (11) @(posedge clk);
            #1 half_period = SLOW_HALF;
            repeat (2) @(posedge clk);
            #1 speed = 1'b0;
        end
        if (track[0] || track[1])
            fail_note("speed changed after the conversion ended");
        finish_sample(1'b0);

        // A frame's length is known once the next one has started
        sample(code_center(1020));
        changed_len = frame_len[0];
        if (frame_len[1] != changed_len)
            fail_note("units disagree on frame length");
        sample(code_center(1021));
        next_len = frame_len[0];

        if (changed_len != (to_fast ? 32 : 25))
            fail_note($sformatf("changed frame was %0d clocks", changed_len));
        if (next_len != (to_fast ? 25 : 32))
            fail_note($sformatf("next frame was %0d clocks", next_len));
        if (frame_len[1] != next_len)
            fail_note("units disagree on frame length");
        if (speed_q !== {UNITS{to_fast}})
            fail_note("speed_q not updated");
        close_case($sformatf("%s (frames %0d then %0d)", name, changed_len, next_len));
    endtask

    // The reset falls a quarter clock after a falling edge, away from the
    // monitor, and ORDER takes its new value while it is held.
    task automatic pulse_reset(input bit order_in_reset);
        @(negedge clk);
        #(half_period / 2.0) rst_n = 1'b0;
        @(negedge clk);
        order = order_in_reset;
        repeat (2) @(negedge clk);
        #(half_period / 2.0) release_reset;
        history_primed = 1'b0;
        history_depth  = 0;
        history_last   = 0;
        history_prior  = 0;
        history_older  = 0;
    endtask

    // Three setup codes (ADD, AD, A) put 2A - AD past a rail with the given
    // second difference, then the targets probe the search from that rail.
    task automatic clamp_case(input bit high);
        int curvatures [24] = '{0, 1, 2, 3, 4, 8, 16, 32, 64, 128, 256, 257, 512, 973,
                                -1, -2, -3, -4, -8, -32, -50, -1023, -1500, -2046};
        int setup [3];
        int codes [10];
        int rail, step, n;
        real extra [2];
        open_case;
        rail = high ? 1023 : 0;
        extra[0] = volts_to_lsb(1.5 + 0.02);
        extra[1] = volts_to_lsb(-1.5 - 0.02);
        foreach (curvatures[i]) begin
            if (curvatures[i] > -1023)
                setup = '{curvatures[i] + 50, 30, 10};
            else
                setup = '{curvatures[i] + 2046, 1023, 0};
            step  = rounded_step(curvatures[i], smin_of(0));
            codes = '{0, 1, 2, 3, 511, 512, 1020, 1023, 2 * step - 2, 2 * step - 1};
            for (int k = 0; k < 12; k++) begin
                for (int j = 0; j < 3; j++)
                    sample(code_center(high ? 1023 - setup[j] : setup[j]));
                if (k < 10) begin
                    n = clamp(codes[k]);
                    sample(code_center(high ? 1023 - n : n));
                end else begin
                    sample(extra[k - 10]);
                end
            end
        end
        close_case($sformatf("case 5  D0 = %0d from 2A - AD, S0 = 1 .. 512", rail));
    endtask

    // Second differences of 1033 and 1073 keep only 9 and 49 in 10 bits.
    task automatic curvature_case;
        int setups [4][3] = '{'{10, 0, 1023}, '{1013, 1023, 0}, '{50, 0, 1023}, '{973, 1023, 0}};
        int targets [6]   = '{0, 20, 500, 1000, 1023, 1022};
        open_case;
        for (int i = 0; i < 16; i++)
            sample(volts_to_lsb((i % 2 == 0) ? -1.6 : 1.6));
        for (int i = 0; i < 16; i++)
            sample(volts_to_lsb(((i / 2) % 2 == 0) ? -1.6 : 1.6));
        foreach (setups[i])
            foreach (targets[k]) begin
                for (int j = 0; j < 3; j++)
                    sample(code_center(setups[i][j]));
                sample(code_center(targets[k]));
            end
        close_case("case 6  second difference +-2046 and past 1023");
    endtask

    // Sine of 500 LSB around mid-scale, at the present speed and order
    task automatic sine_case(input string name, input int count, input int period);
        open_case;
        clear_histogram;
        for (int i = 0; i < count; i++)
            sample(500.0 * $sin(2.0 * 3.14159265358979 * i / period) + 0.37);
        close_case(name);
        print_histogram;
    endtask

    // Full-scale steps in slow mode, four samples each
    task automatic steps_case(input string name);
        speed = 1'b0;
        half_period = SLOW_HALF;
        open_case;
        clear_histogram;
        for (int i = 0; i < 64; i++)
            sample(((i / 4) % 2 == 0) ? volts_to_lsb(1.5) : volts_to_lsb(-1.5));
        close_case(name);
        print_histogram;
    endtask

    task automatic print_histogram;
        string line;
        line = "  bit cycles per sample:";
        for (int i = 0; i <= MAX_CYCLES; i++)
            if (histogram[i] != 0)
                line = {line, $sformatf(" %0d:%0d", i, histogram[i])};
        $display("%s", line);
    endtask

    // ----------------------------------------------------------------------
    // Sequence
    // ----------------------------------------------------------------------

    initial begin
        int mark;
        rst_n = 1'b0;
        speed = 1'b1;
        order = 1'b0;
        half_period = FAST_HALF;

        // Reset: every output known after one edge
        open_case;
        @(posedge clk);
        @(negedge clk);
        if ((^{track, fire, dac_code, data, valid, speed_q}) === 1'bx)
            fail_note("unknown output after one edge in reset");
        if (speed_q !== 2'b11)
            fail_note("speed_q not loaded in reset");
        monitor_on = 1'b1;
        repeat (3) @(negedge clk);
        release_reset;
        sample(code_center(700));
        close_case("case 0  reset and first plain SAR");

        // Step from the opposite rail
        rail_case("case 1  +FS (+1.5 V) from -FS", 1.5);
        rail_case("case 1  -FS (-1.5 V) from +FS", -1.5);
        rail_case("case 1  -FS - 20 mV from +FS + 20 mV", -1.52);
        rail_case("case 1  +1.6 V from -1.6 V", 1.6);
        rail_case("case 1  -1.6 V from +1.6 V", -1.6);

        // Searches at the rails
        step_case(0);
        step_case(1);
        step_case(2);
        step_case(1021);
        step_case(1022);
        step_case(1023);

        // SPEED pin moved mid-frame
        speed = 1'b0;
        half_period = SLOW_HALF;
        sample(code_center(500));
        sample(code_center(500));
        speed_case("case 3  slow to fast mid-frame", 1'b1);
        speed_case("case 3  fast to slow mid-frame", 1'b0);

        // Slow sine, 800 samples a period
        speed = 1'b1;
        half_period = FAST_HALF;
        sample(0.0);
        sine_case("case 4  slow sine, 500 LSB, 800 samples/period", 1600, 800);
        steps_case("case 4  full-scale steps, 4 samples each");

        // Second order after a reset, ORDER raised in reset
        speed = 1'b1;
        half_period = FAST_HALF;
        sample(code_center(200));
        open_case;
        pulse_reset(1'b1);
        mark = second_starts;
        sample(code_center(300));
        sample(code_center(340));
        sample(code_center(380));
        if (second_starts != mark)
            fail_note("second order before three results");
        for (int i = 0; i < 4; i++)
            sample(code_center(420 + 40 * i));
        if (second_starts - mark != 4)
            fail_note($sformatf("%0d second-order starts, expected 4", second_starts - mark));
        close_case("case 5  reset in second order, ORDER raised in reset");

        // Clamped starts at both rails
        clamp_case(1'b0);
        clamp_case(1'b1);

        // Rails alternating
        curvature_case;

        // ORDER toggled every sample, and again inside every third search
        open_case;
        mark = second_starts;
        for (int i = 0; i < 256; i++) begin
            order = i % 2;
            start_sample(450.0 * $sin(2.0 * 3.14159265358979 * i / 32.0) + 0.37);
            if (i % 3 == 0) begin
                repeat (2) @(posedge clk);
                #1 order = !order;
            end
            finish_sample(1'b1);
        end
        if (second_starts - mark != 128)
            fail_note($sformatf("%0d second-order starts, expected 128", second_starts - mark));
        close_case("case 7  ORDER toggled, sine, 32 samples/period");

        // Second-order sines
        order = 1'b1;
        sine_case("case 8  second order, slow sine, 800 samples/period", 1600, 800);
        sine_case("case 8  second order, sine, 32 samples/period", 256, 32);
        steps_case("case 8  second order, full-scale steps");

        $display("  worst %0d bit cycles over all samples", worst_cycles);
        $display("%0d passed, %0d failed", passed, failed);
        if (failed != 0) $fatal(1);
        $finish(0);
    end

endmodule
