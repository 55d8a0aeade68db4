// --------------------------------------------------------------------------
// logic_bench.sv    Controller and core model against a reference
// --------------------------------------------------------------------------

`timescale 1ns/1ps

module logic_bench;

    // ----------------------------------------------------------------------
    // Constants
    // ----------------------------------------------------------------------

    localparam real LSB_VOLTS   = 3.0 / 1024.0;
    localparam real FULL_SCALE  = 1.5;
    localparam real COMMON_MODE = 0.75;
    localparam real SLOW_HALF   = 488.28125;    // 1.024 MHz
    localparam real FAST_HALF   = 25.0;         // 20 MHz
    localparam real PI          = 3.14159265358979;
    localparam real BOLTZMANN   = 1.380649e-23;
    localparam int  MAX_CYCLES  = 20;
    localparam int  START_WAIT  = 7;            // edges after a release before the sample edge
    localparam int  TRACK_CLOCKS = 5;           // tracking that ends the wake
    localparam int  SHOWN       = 20;           // failure messages printed
    localparam real TIME_LIMIT  = 400.0e6;      // ns of simulated time

    int rail_codes [6] = '{0, 1, 2, 1021, 1022, 1023};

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

    real half_period = SLOW_HALF;

    initial begin
        clk = 1'b0;
        forever #(half_period) clk = ~clk;
    end

    function automatic real lsb_of(input real volts);
        return volts / LSB_VOLTS;
    endfunction

    function automatic real code_volts(input int code);
        return (code - 511.0) * LSB_VOLTS;
    endfunction

    task automatic apply(input real difference);
        vinp = COMMON_MODE + difference / 2.0;
        vinn = COMMON_MODE - difference / 2.0;
    endtask

    // ----------------------------------------------------------------------
    // Checks
    // ----------------------------------------------------------------------

    int failures = 0;
    int checks   = 0;

    function automatic bit check(input bit ok);
        checks++;
        if (!ok)
            failures++;
        return ok;
    endfunction

    function automatic void report(input string text);
        if (failures <= SHOWN)
            $display("  FAIL at %0.1f ns: %s", $realtime, text);
    endfunction

    // ----------------------------------------------------------------------
    // Noise of the model, from its parameter file
    // ----------------------------------------------------------------------
    // The ideal-code check allows 1 LSB plus the offset and four sigma of
    // the comparator noise of the noisier speed and of kT/C, referred to
    // the input through the top-plate attenuation. It leaves out bit-weight mismatch, so it is
    // meaningful only with the nominal parameter file, which the bench's
    // script uses. Accuracy under mismatch is left to model_sine.

    real tolerance_lsb;

    task automatic read_tolerance;
        string  path, line, name, mark;
        integer file, fields;
        real    number, noise, offset, temp;
        real    lines_p, lines_n, total_p, total_n, gain, sigma;
        bit     seen [5];
        if (!$value$plusargs("params=%s", path))
            $fatal(1, "logic_bench: no +params=FILE");
        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "logic_bench: cannot open %s", path);
        lines_p = 0.0; lines_n = 0.0; total_p = 0.0; total_n = 0.0;
        noise = 0.0;
        seen = '{0, 0, 0, 0, 0};
        while ($fgets(line, file) > 0) begin
            fields = $sscanf(line, "%s", mark);
            if (fields != 1 || mark.substr(0, 0) == "*")
                continue;
            if ($sscanf(line, "%s = %f", name, number) != 2)
                $fatal(1, "logic_bench: unexpected line in %s: %s", path, line);
            if (name.len() == 3 && name.substr(0, 1) == "pb") begin
                lines_p += number;
                total_p += number;
            end else if (name.len() == 3 && name.substr(0, 1) == "nb") begin
                lines_n += number;
                total_n += number;
            end else if (name == "patt" || name == "pload") begin
                total_p += number;
            end else if (name == "natt" || name == "nload") begin
                total_n += number;
            end else if (name == "noise_fast_uv" || name == "noise_slow_uv") begin
                if (number * 1e-6 > noise)
                    noise = number * 1e-6;
                seen[(name == "noise_fast_uv") ? 0 : 4] = 1'b1;
            end else if (name == "offset_mv") begin
                offset = number * 1e-3; seen[1] = 1'b1;
            end else if (name == "temp") begin
                temp = number;          seen[2] = 1'b1;
            end
        end
        $fclose(file);
        seen[3] = lines_p > 0.0 && lines_n > 0.0;
        if (!(seen[0] && seen[1] && seen[2] && seen[3] && seen[4]))
            $fatal(1, "logic_bench: %s lacks a noise, offset_mv, temp or the bit lines", path);
        gain  = 0.5 * (lines_p / total_p + lines_n / total_n);
        sigma = $sqrt(noise * noise + BOLTZMANN * (temp + 273.15) * 1e15 * (1.0 / total_p + 1.0 / total_n));
        tolerance_lsb = 1.0 + lsb_of(((offset < 0.0 ? -offset : offset) + 4.0 * sigma) / gain);
        $display("ideal-code tolerance %.3f LSB from %s", tolerance_lsb, path);
    endtask

    // ----------------------------------------------------------------------
    // Reference of the search
    // ----------------------------------------------------------------------
    // It runs on the clock and the pins alone and replays the model's
    // decisions, so a noisy final decision does not count as a failure.

    function automatic int rounded_step(input int difference);
        int distance, step;
        distance = (difference < 0) ? -difference : difference;
        step = 0;
        if (distance > 0) begin
            step = 1;
            while (step < distance)
                step *= 2;
        end
        if (step < 2)   step = 2;
        if (step > 512) step = 512;
        return step;
    endfunction

    function automatic int first_step(input int last, input int prior);
        return rounded_step(last - prior);
    endfunction

    function automatic int clamp(input int code);
        return (code < 0) ? 0 : (code > 1023) ? 1023 : code;
    endfunction

    function automatic bit in_range(input int code);
        return code >= 1 && code <= 1023;
    endfunction

    event sampled;                      // reference sample instant
    event converted;                    // reference result

    int  frame_left;                    // clocks to the next sample instant
    bit  waking;                        // before the first tracking phase
    bit  wake_open;                     // track low in the wake
    bit  speed_known  = 1'b0;
    bit  expect_speed;
    bit  primed;
    int  last_code, prior_code, older_code;
    int  depth;                         // results since reset, up to 3

    bit  start_second;                  // this search started in second order
    int  start_prediction;              // 2A - AD before the clamp
    int  start_curvature;               // A - 2AD + ADD
    int  second_starts    = 0;
    int  low_predictions  = 0;          // second-order starts with 2A - AD < 0
    int  high_predictions = 0;          // and with 2A - AD > 1023
    int  widest_rises     = 0;          // second difference +2046
    int  widest_falls     = 0;          // second difference -2046
    int  second_misses    = 0;

    bit  busy;
    int  code, step, first, cycles;
    bit  all_ones, all_zeros, restarted, mismatch;
    real held_volts;
    int  held_dac;

    bit  expect_valid;
    int  expect_data;
    bit  just_done;
    int  done_cycles;
    bit  done_missed;
    bit  missed;

    // The history registers clear to 0, so the second sample after a reset
    // starts with S0 from A against 0. The first order also holds for the
    // third, because ORDER takes effect only once A, AD and ADD are results.
    // After a release track falls on the first edge and rises when
    // TRACK_CLOCKS edges are left before the first sample (the wake).
    task automatic reference_reset;
        frame_left   = START_WAIT;
        waking       = 1'b1;
        wake_open    = 1'b0;
        primed       = 1'b0;
        last_code    = 0;
        prior_code   = 0;
        older_code   = 0;
        depth        = 0;
        start_second = 1'b0;
        busy         = 1'b0;
        held_dac     = 512;
        expect_valid = 1'b0;
        expect_data  = 0;
        just_done    = 1'b0;
    endtask

    initial reference_reset;

    always @(negedge rst_n)
        reference_reset;

    // Inputs are read as they were before the edge.
    always @(posedge clk) begin
        bit bit_value, ones, zeros;
        int result;
        expect_valid = 1'b0;
        just_done    = 1'b0;
        if (!rst_n) begin
            reference_reset;
            expect_speed = speed;
            speed_known  = 1'b1;
        end else if (frame_left == 0) begin
            if (busy) begin
                void'(check(1'b0));
                report($sformatf("search from D0 %0d not finished within the frame", first));
            end
            frame_left   = speed ? 24 : 31;
            expect_speed = speed;

            // Start rule, ORDER as it stood before this edge
            start_second     = order === 1'b1 && depth == 3;
            start_prediction = 2 * last_code - prior_code;
            start_curvature  = last_code - 2 * prior_code + older_code;
            if (!primed) begin
                code = 512;
                step = 256;
            end else if (start_second) begin
                code = clamp(start_prediction);
                step = rounded_step(start_curvature);
            end else begin
                code = last_code;
                step = first_step(last_code, prior_code);
            end
            if (start_second) begin
                second_starts++;
                if (start_prediction < 0)     low_predictions++;
                if (start_prediction > 1023)  high_predictions++;
                if (start_curvature == 2046)  widest_rises++;
                if (start_curvature == -2046) widest_falls++;
            end

            first        = code;
            busy         = 1'b1;
            cycles       = 0;
            all_ones     = 1'b1;
            all_zeros    = 1'b1;
            restarted    = 1'b0;
            mismatch     = 1'b0;
            missed       = 1'b0;
            held_volts   = vinp - vinn;
            if (in_range(code))
                held_dac = code;
            -> sampled;
        end else begin
            if (waking) begin
                wake_open = frame_left != TRACK_CLOCKS;
                waking    = wake_open;
            end
            frame_left--;
            if (busy) begin
                cycles++;
                mismatch |= speed != expect_speed;
                if (code <= 0)
                    bit_value = 1'b1;
                else if (code >= 1024)
                    bit_value = 1'b0;
                else
                    bit_value = decision;
                ones  = all_ones & bit_value;
                zeros = all_zeros & !bit_value;
                if (step > 0) begin
                    code      = bit_value ? code + step : code - step;
                    step      = step / 2;
                    all_ones  = ones;
                    all_zeros = zeros;
                end else begin
                    result = clamp(bit_value ? code : code - 1);
                    if (!restarted && ((ones && result != 1023) || (zeros && result != 0))) begin
                        code      = 512;
                        step      = 256;
                        restarted = 1'b1;
                        missed    = 1'b1;
                        if (start_second)
                            second_misses++;
                        all_ones  = 1'b1;
                        all_zeros = 1'b1;
                    end else begin
                        busy         = 1'b0;
                        expect_valid = !mismatch;
                        expect_data  = result;
                        older_code   = prior_code;
                        prior_code   = last_code;
                        last_code    = result;
                        primed       = 1'b1;
                        if (depth < 3)
                            depth++;
                        just_done    = 1'b1;
                        done_cycles  = cycles;
                        done_missed  = missed;
                    end
                end
                if (busy && in_range(code))
                    held_dac = code;
            end
        end
    end

    // ----------------------------------------------------------------------
    // Monitor
    // ----------------------------------------------------------------------

    int  observed_cycles = 0;           // edges with track low, this search
    int  results         = 0;           // conversions ended
    int  withheld        = 0;           // of those, without valid
    int  samples_done    = 0;
    int  misses          = 0;
    int  worst_cycles    = 0;
    int  off_ideal       = 0;           // valid codes off the ideal one

    always @(posedge clk)
        if (rst_n && track === 1'b0)
            observed_cycles++;

    function automatic int unknown_bits;
        logic [23:0] outputs;
        unknown_bits = 0;
        outputs = {track, fire, dac_code, data, valid, speed_q};
        for (int i = 0; i < 24; i++)
            if (outputs[i] === 1'bx || outputs[i] === 1'bz)
                unknown_bits++;
    endfunction

    function automatic real bin_distance(input int result, input real volts);
        real value, low, high;
        value = lsb_of(volts);
        low   = result - 511.5;
        high  = result - 510.5;
        if (result > 0 && value < low)
            return low - value;
        if (result < 1023 && value > high)
            return value - high;
        return 0.0;
    endfunction

    always @(negedge clk) if (speed_known) begin
        bit expect_fire;
        expect_fire = busy && in_range(code);

        if (!check(unknown_bits() == 0))
            report("unknown controller output");
        if (!check(track === !(busy || wake_open) && fire === expect_fire
                   && valid === expect_valid && speed_q === expect_speed))
            report($sformatf("track %b fire %b valid %b speed_q %b, expected %b %b %b %b",
                             track, fire, valid, speed_q, !(busy || wake_open), expect_fire,
                             expect_valid, expect_speed));
        if (!check(dac_code === 10'(held_dac)))
            report($sformatf("dac_code %0d, expected %0d", dac_code, held_dac));

        if (just_done) begin
            samples_done++;
            results++;
            if (!expect_valid)
                withheld++;
            if (done_missed)
                misses++;
            if (done_cycles > worst_cycles)
                worst_cycles = done_cycles;
            if (!check(observed_cycles == done_cycles && done_cycles <= MAX_CYCLES))
                report($sformatf("%0d bit cycles, expected %0d (D0 %0d)",
                                 observed_cycles, done_cycles, first));
            if (expect_valid) begin
                if (!check(data === 10'(expect_data)))
                    report($sformatf("code %0d, expected %0d (D0 %0d, %.2f LSB)",
                                     data, expect_data, first, lsb_of(held_volts)));
                if (bin_distance(data, held_volts) > 0.0)
                    off_ideal++;
                if (!check(bin_distance(data, held_volts) <= tolerance_lsb))
                    report($sformatf("code %0d is %.2f LSB from an input of %.2f LSB",
                                     data, bin_distance(data, held_volts), lsb_of(held_volts)));
            end
            -> converted;
        end
        if (track === 1'b1)
            observed_cycles = 0;
    end

    // ----------------------------------------------------------------------
    // Reset points
    // ----------------------------------------------------------------------
    // After each release every output bit that is X or Z at any falling
    // edge up to the first result is counted once.

    int          unknown_outputs = 0;
    bit          watching        = 1'b0;
    logic [23:0] unknown_mask;

    always @(negedge clk) if (watching) begin
        logic [23:0] outputs;
        outputs = {track, fire, dac_code, data, valid, speed_q};
        for (int i = 0; i < 24; i++)
            if (outputs[i] === 1'bx || outputs[i] === 1'bz)
                unknown_mask[i] = 1'b1;
    end

    task automatic watch_release;
        unknown_mask = '0;
        watching     = 1'b1;
        @(converted);
        @(negedge clk);
        watching = 1'b0;
        for (int i = 0; i < 24; i++)
            unknown_outputs += unknown_mask[i];
        if (!check(unknown_mask == '0))
            report($sformatf("output bits %b unknown after reset", unknown_mask));
    endtask

    task automatic pulse_reset(input int edges_held, input real release_share);
        #(0.3 * 2.0 * half_period) rst_n = 1'b0;
        repeat (edges_held) @(posedge clk);
        #(release_share * 2.0 * half_period) rst_n = 1'b1;
    endtask

    // ----------------------------------------------------------------------
    // Stimulus
    // ----------------------------------------------------------------------
    // The input moves 1 ns after a sample instant, never across one.

    string case_name;
    int    case_failures, case_samples, case_misses, case_worst, case_withheld;

    task automatic open_case(input string name);
        case_name     = name;
        case_failures = failures;
        case_samples  = samples_done;
        case_misses   = misses;
        case_withheld = withheld;
        worst_cycles  = 0;
    endtask

    task automatic close_case;
        $display("%-46s %s  samples %4d, misses %3d, withheld %0d, worst %2d bit cycles",
                 case_name, (failures == case_failures) ? "PASS" : "FAIL",
                 samples_done - case_samples, misses - case_misses,
                 withheld - case_withheld, worst_cycles);
    endtask

    task automatic sample(input real volts);
        apply(volts);
        @(sampled);
        #1;
    endtask

    task automatic hold(input real volts, input int count);
        repeat (count) sample(volts);
    endtask

    task automatic drain;
        @(converted);
        @(negedge clk);
    endtask

    task automatic rail_case(input string name, input real from, input real to);
        open_case(name);
        hold(from, 3);
        hold(to, 4);
        close_case;
    endtask

    // Every S0 from each D0
    bit s0_seen [0:1023][0:9];

    function automatic int log2_of(input int value);
        int n;
        n = 0;
        while ((1 << n) < value)
            n++;
        return n;
    endfunction

    always @(sampled)
        if (primed && !start_second)
            s0_seen[last_code][log2_of(first_step(last_code, prior_code))] = 1'b1;

    function automatic real d0_volts(input int d0);
        if (d0 == 0)    return -FULL_SCALE - 0.02;
        if (d0 == 1023) return FULL_SCALE + 0.02;
        return code_volts(d0);
    endfunction

    task automatic first_step_case(input int d0);
        int  setup, s0, targets [10];
        real target;
        open_case($sformatf("first steps from D0 = %0d", d0));
        for (int m = 0; m <= 9; m++) begin
            s0    = 1 << m;
            setup = (m == 0) ? d0 : (d0 + s0 <= 1023) ? d0 + s0 : d0 - s0;
            targets = '{0, 1023, 512, d0, d0 + 1, d0 - 1,
                        d0 - 2 * s0 + 1, d0 + 2 * s0 - 2, d0 - 2 * s0, d0 + 2 * s0 - 1};
            foreach (targets[k]) begin
                sample(d0_volts(setup));
                sample(d0_volts(d0));
                if (targets[k] <= 0)
                    target = -1.6;
                else if (targets[k] >= 1023)
                    target = 1.6;
                else
                    target = code_volts(targets[k]);
                sample(target);
            end
        end
        close_case;
    endtask

    // Longest search, S0 = 256 and a miss
    task automatic long_search_start;
        sample(code_volts(100));
        sample(code_volts(300));
        apply(code_volts(1023));
        @(sampled);
        #1;
    endtask

    task automatic speed_case_in_conversion(input bit to_fast);
        int earlier;
        open_case(to_fast ? "SPEED then CLK up, mid-conversion"
                          : "CLK then SPEED down, mid-conversion");
        long_search_start;
        earlier = withheld;
        repeat (5) @(posedge clk);
        if (to_fast) begin
            #1 speed = 1'b1;
            repeat (2) @(posedge clk);
            #1 half_period = FAST_HALF;
        end else begin
            #1 half_period = SLOW_HALF;
            repeat (2) @(posedge clk);
            #1 speed = 1'b0;
        end
        if (!check(busy))
            report("the speed change fell after the conversion");
        hold(code_volts(1020), 4);
        if (!check(withheld - earlier == 1))
            report($sformatf("%0d frames withheld, expected 1", withheld - earlier));
        close_case;
    endtask

    task automatic speed_case_in_tracking(input bit to_fast);
        int earlier;
        open_case(to_fast ? "SPEED then CLK up, while tracking"
                          : "CLK then SPEED down, while tracking");
        hold(code_volts(700), 3);
        earlier = withheld;
        apply(code_volts(701));
        @(converted);
        #1;
        if (to_fast) begin
            speed = 1'b1;
            @(sampled);
            repeat (3) @(posedge clk);
            #1 half_period = FAST_HALF;
        end else begin
            half_period = SLOW_HALF;
            repeat (2) @(posedge clk);
            #1 speed = 1'b0;
        end
        hold(code_volts(702), 4);
        if (!check(withheld == earlier))
            report($sformatf("%0d frames withheld, expected none", withheld - earlier));
        close_case;
    endtask

    // ----------------------------------------------------------------------
    // Second-order cases
    // ----------------------------------------------------------------------

    task automatic ramp(input int from, input int slope, input int count);
        for (int i = 0; i < count; i++)
            sample(code_volts(from + i * slope));
    endtask

    // A tracking reset, so the history is cleared while ORDER is high.
    task automatic second_order_reset_case;
        int earlier;
        open_case("second order, first samples after reset");
        order = 1'b1;
        hold(code_volts(200), 2);
        @(converted);
        repeat (2) @(posedge clk);
        pulse_reset(1, 0.5);
        earlier = second_starts;
        apply(code_volts(300));
        watch_release;
        sample(code_volts(340));
        sample(code_volts(380));
        if (!check(second_starts == earlier))
            report("second-order start before three results");
        ramp(420, 40, 4);
        if (!check(second_starts - earlier == 4))
            report($sformatf("%0d second-order starts after reset, expected 4",
                             second_starts - earlier));
        close_case;
    endtask

    // Every target follows three setup codes (ADD, AD, A), so its search
    // starts from the clamped 2A - AD with S0 of 2, 64, 256 and 512.
    task automatic prediction_case(input bit below);
        int setups [4][3];
        int targets [8];
        int earlier, clamped;
        if (below) begin
            setups  = '{'{100, 60, 20}, '{200, 150, 60}, '{500, 400, 100}, '{600, 1000, 200}};
            targets = '{0, 1, 2, 4, 30, 100, 300, 1023};
        end else begin
            setups  = '{'{923, 963, 1003}, '{823, 873, 963}, '{523, 623, 923}, '{423, 23, 823}};
            targets = '{1023, 1022, 1021, 1019, 993, 923, 723, 0};
        end
        open_case(below ? "second order, 2A - AD below 0" : "second order, 2A - AD above 1023");
        order   = 1'b1;
        earlier = below ? low_predictions : high_predictions;
        foreach (setups[i])
            foreach (targets[k]) begin
                for (int j = 0; j < 3; j++)
                    sample(d0_volts(setups[i][j]));
                sample(d0_volts(targets[k]));
            end
        clamped = (below ? low_predictions : high_predictions) - earlier;
        if (!check(clamped >= 32))
            report($sformatf("%0d clamped starts, expected at least 32", clamped));
        close_case;
    endtask

    task automatic widest_curvature_case;
        int rises, falls;
        open_case("second order, second difference +-2046");
        order = 1'b1;
        rises = widest_rises;
        falls = widest_falls;
        for (int i = 0; i < 16; i++)
            sample((i % 2 == 0) ? -1.6 : 1.6);
        for (int i = 0; i < 16; i++)
            sample(((i / 2) % 2 == 0) ? -1.6 : 1.6);
        if (!check(widest_rises - rises >= 6 && widest_falls - falls >= 6))
            report($sformatf("%0d starts at +2046 and %0d at -2046, expected 6 of each",
                             widest_rises - rises, widest_falls - falls));
        close_case;
    endtask

    // Second differences of 1033 and 1073 keep only 9 and 49 in 10 bits.
    task automatic wide_curvature_case;
        int setups [4][3];
        int targets [5];
        open_case("second order, second difference past 1023");
        order   = 1'b1;
        setups  = '{'{10, 0, 1023}, '{1013, 1023, 0}, '{50, 0, 1023}, '{973, 1023, 0}};
        targets = '{1023, 1000, 500, 20, 0};
        foreach (setups[i])
            foreach (targets[k]) begin
                for (int j = 0; j < 3; j++)
                    sample(d0_volts(setups[i][j]));
                sample(d0_volts(targets[k]));
            end
        close_case;
    endtask

    // S0 = 2 from 330, S0 = 256 from the clamped 1023 (20 bit cycles) and
    // S0 = 128 from 100, each with the target outside the window.
    task automatic second_order_miss_case;
        int earlier;
        open_case("second order, misses");
        order   = 1'b1;
        earlier = second_misses;
        repeat (3) begin
            ramp(300, 10, 3);
            sample(code_volts(600));
            ramp(400, 100, 2);
            sample(code_volts(800));
            sample(code_volts(100));
            ramp(600, -100, 2);
            sample(code_volts(300));
            sample(code_volts(900));
        end
        drain;
        if (!check(second_misses - earlier >= 9))
            report($sformatf("%0d second-order misses, expected at least 9",
                             second_misses - earlier));
        if (!check(worst_cycles == MAX_CYCLES))
            report($sformatf("worst search %0d bit cycles, expected %0d",
                             worst_cycles, MAX_CYCLES));
        close_case;
    endtask

    // ORDER changes 1 ns after each sample instant, inside the search.
    task automatic order_toggle_case;
        int earlier, earlier_withheld;
        open_case("ORDER toggled every sample, sine");
        earlier          = second_starts;
        earlier_withheld = withheld;
        for (int i = 0; i < 128; i++) begin
            order = i % 2;
            sample(FULL_SCALE * 0.891 * $sin(2.0 * PI * i / 32.0 + 0.1));
        end
        if (!check(second_starts - earlier == 64))
            report($sformatf("%0d second-order starts, expected 64", second_starts - earlier));
        if (!check(withheld == earlier_withheld))
            report($sformatf("%0d frames withheld, expected none", withheld - earlier_withheld));
        close_case;
    endtask

    task automatic order_in_reset_case(input bit raise);
        int earlier;
        open_case(raise ? "ORDER raised while RST_N low"
                        : "ORDER lowered while RST_N low, mid-conversion");
        order = !raise;
        if (raise) begin
            hold(code_volts(600), 3);
            @(converted);
            repeat (2) @(posedge clk);
        end else begin
            ramp(400, 100, 2);
            sample(code_volts(800));
            apply(code_volts(100));
            @(sampled);
            repeat (4) @(posedge clk);
        end
        #(0.3 * 2.0 * half_period) rst_n = 1'b0;
        @(posedge clk);
        #1 order = raise;
        @(posedge clk);
        #(0.6 * 2.0 * half_period) rst_n = 1'b1;
        earlier = second_starts;
        apply(code_volts(650));
        watch_release;
        ramp(700, 50, 5);
        if (!check(second_starts - earlier == (raise ? 3 : 0)))
            report($sformatf("%0d second-order starts after reset, expected %0d",
                             second_starts - earlier, raise ? 3 : 0));
        close_case;
    endtask

    // ORDER changes with SPEED, and CLK is raised after both and lowered
    // before both, as on the chip.
    task automatic speed_order_case(input bit to_fast, input bit in_conversion);
        int earlier;
        open_case({to_fast ? "SPEED and ORDER then CLK up" : "CLK then SPEED and ORDER down",
                   in_conversion ? ", mid-conversion" : ", while tracking"});
        order = !to_fast;
        ramp(400, 20, 4);
        earlier = withheld;
        if (in_conversion) begin
            apply(code_volts(900));
            @(sampled);
            repeat (4) @(posedge clk);
        end else begin
            apply(code_volts(480));
            @(converted);
        end
        if (to_fast) begin
            #1 speed = 1'b1;
            order = 1'b1;
            if (!check(busy == in_conversion))
                report("SPEED and ORDER changed out of turn");
            if (!in_conversion)
                @(sampled);
            repeat (2) @(posedge clk);
            #1 half_period = FAST_HALF;
        end else begin
            #1 half_period = SLOW_HALF;
            repeat (2) @(posedge clk);
            #1 speed = 1'b0;
            order = 1'b0;
            if (!check(busy == in_conversion))
                report("SPEED and ORDER changed out of turn");
        end
        ramp(in_conversion ? 900 : 500, 20, 4);
        if (!check(withheld - earlier == (in_conversion ? 1 : 0)))
            report($sformatf("%0d frames withheld, expected %0d", withheld - earlier,
                             in_conversion ? 1 : 0));
        close_case;
    endtask

    task automatic second_order_sine_case(input int period, input int count);
        open_case($sformatf("sine, %0d samples a period, second order", period));
        order = 1'b1;
        for (int i = 0; i < count; i++)
            sample(FULL_SCALE * 0.891 * $sin(2.0 * PI * i / period + 0.1));
        close_case;
    endtask

    // ----------------------------------------------------------------------
    // Reset sweep
    // ----------------------------------------------------------------------
    // Cycles are counted from the sample instant of the longest search
    // (S0 = 256 and a miss). Cycle 0 is the last of the frame before it,
    // where only the boundary term holds the search gate open. Cycles 1 to
    // 20 are its bit cycles, with the miss settled in cycle 10 and the
    // result registered in cycle 20, the only cycle with the history gate
    // open. Both gates are shut for the rest of the frame.

    bit released = 1'b0;                // no sample instant since the release

    always @(sampled)
        released = 1'b0;

    always @(posedge valid)
        if (released) begin
            void'(check(1'b0));
            report("VALID before a fresh sample");
        end

    task automatic check_reset_values(input string moment);
        if (!check(track === 1'b1 && fire === 1'b0 && dac_code === 10'd512 && data === 10'd0
                   && valid === 1'b0 && speed_q === speed))
            report($sformatf("%s: track %b fire %b dac_code %0d data %0d valid %b speed_q %b",
                             moment, track, fire, dac_code, data, valid, speed_q));
    endtask

    task automatic watch_first_sample;
        @(sampled);
        @(negedge clk);
        if (!check(track === 1'b0 && fire === 1'b1 && dac_code === 10'd512 && data === 10'd0))
            report($sformatf("first bit cycle after reset at %0d, fire %b, data %0d",
                             dac_code, fire, data));
        @(converted);
        if (!check(done_cycles == 10 && !done_missed && valid === 1'b1
                   && data === 10'(expect_data)))
            report($sformatf("first result after reset %0d in %0d bit cycles, valid %b",
                             data, done_cycles, valid));
    endtask

    task automatic follow_release;
        #1;
        check_reset_values("at the release");
        released = 1'b1;
        fork
            watch_release;
            watch_first_sample;
        join_none
    endtask

    // The latch of each gate is transparent only while clk is low, so the
    // reset falls in either phase, released in the same phase or after one
    // more edge. It is placed from the last setup sample's instant.
    task automatic sweep_reset(input int cycle, input bit clock_low, input bit edge_held,
                               input int earlier_starts);
        int  frame;
        real period;
        frame  = speed ? 25 : 32;
        period = 2.0 * half_period;
        repeat (frame - 1 + cycle) @(posedge clk);
        #((clock_low ? 0.6 : 0.15) * period);
        if (!check(frame_left == (frame - cycle) % frame && busy == (cycle >= 1 && cycle <= 20)
                   && clk === !clock_low))
            report($sformatf("reset meant for cycle %0d fell %0d clocks before a sample instant",
                             cycle, frame_left));
        if (cycle > 0 && !check(second_starts - earlier_starts == (order ? 1 : 0)))
            report($sformatf("%0d second-order starts on the fourth sample after reset",
                             second_starts - earlier_starts));

        rst_n = 1'b0;
        #1;
        check_reset_values("at the assertion");
        if (edge_held) begin
            @(posedge clk);
            #((clock_low ? 0.3 : 0.7) * period);
        end else
            #(0.25 * period - 1.0);
        rst_n = 1'b1;
        follow_release;
    endtask

    // The setup codes start the target at D0 = 300 in first order and at
    // D0 = 1023, clamped from 2A - AD = 1100, in second order, both with
    // S0 = 256 and the target outside the window.
    task automatic reset_setup(input bit second, output int earlier);
        earlier = second_starts;
        if (second) begin
            sample(code_volts(350));
            sample(code_volts(500));
            sample(code_volts(800));
        end else begin
            sample(code_volts(100));
            sample(code_volts(300));
        end
        if (!check(second_starts == earlier))
            report("second-order start before three results");
        apply(code_volts(second ? 100 : 1023));
    endtask

    task automatic reset_sweep_case(input bit fast, input bit second);
        int    earlier;
        string rate, rule;
        rate = fast ? "800" : "32";
        rule = second ? "second" : "first";
        open_case($sformatf("reset in every cycle, %s kS/s, %s order", rate, rule));
        order = second;
        @(converted);
        pulse_reset(1, 0.7);
        follow_release;

        for (int cycle = 0; cycle < (fast ? 25 : 32); cycle++)
            for (int variant = 0; variant < 4; variant++) begin
                reset_setup(second, earlier);
                sweep_reset(cycle, variant[0], variant[1], earlier);
            end

        reset_setup(second, earlier);
        @(sampled);
        #1;
        if (!check(second_starts - earlier == (second ? 1 : 0)))
            report($sformatf("%0d second-order starts on the fourth sample after reset",
                             second_starts - earlier));
        close_case;
    endtask

    // SPEED falls while a reset that began in tracking is held. The search
    // gate is shut there unless the reset itself opens it.
    task automatic speed_in_reset_case;
        open_case("reset held across CLK and SPEED down, tracking");
        order = 1'b0;
        hold(code_volts(600), 2);
        @(converted);
        repeat (2) @(posedge clk);
        #(0.6 * 2.0 * half_period) rst_n = 1'b0;
        @(posedge clk);
        #1 half_period = SLOW_HALF;
        repeat (2) @(posedge clk);
        #1 speed = 1'b0;
        repeat (2) @(posedge clk);
        #(0.3 * 2.0 * half_period) rst_n = 1'b1;
        follow_release;
        hold(code_volts(600), 3);
        close_case;
    endtask

    // ----------------------------------------------------------------------
    // Sequence
    // ----------------------------------------------------------------------

    initial begin
        read_tolerance;
        fork
            begin
                #(TIME_LIMIT);
                $display("logic_bench: no end within %.0f ms", TIME_LIMIT * 1e-6);
                $fatal(1);
            end
        join_none

        // Power-up, one edge held
        open_case("reset at power-up, one edge held");
        speed = 1'b0;
        order = 1'b0;
        half_period = SLOW_HALF;
        apply(code_volts(700));
        rst_n = 1'b0;
        @(posedge clk);
        #(0.25 * 2.0 * half_period) rst_n = 1'b1;
        watch_release;
        hold(code_volts(700), 2);
        close_case;

        // Full-scale steps both ways
        open_case("full-scale steps, 32 kS/s");
        for (int i = 0; i < 32; i++)
            sample(((i / 4) % 2 == 0) ? FULL_SCALE : -FULL_SCALE);
        close_case;

        // SPEED then CLK up
        speed_case_in_tracking(1'b1);

        open_case("full-scale steps, 800 kS/s");
        for (int i = 0; i < 32; i++)
            sample(((i / 4) % 2 == 0) ? -FULL_SCALE : FULL_SCALE);
        close_case;

        // Rail holds
        rail_case("+FS from -FS",                   -FULL_SCALE, FULL_SCALE);
        rail_case("-FS from +FS",                   FULL_SCALE, -FULL_SCALE);
        rail_case("-FS - 20 mV from +FS + 20 mV",   FULL_SCALE + 0.02, -FULL_SCALE - 0.02);
        rail_case("+1.6 V from -1.6 V",             -1.6, 1.6);
        rail_case("-1.6 V from +1.6 V",             1.6, -1.6);

        // First steps near the rails
        foreach (rail_codes[i])
            first_step_case(rail_codes[i]);
        open_case("every S0 from 2 to 512 reached");
        foreach (rail_codes[i])
            for (int s0 = 2; s0 <= 512; s0 *= 2)
                if (!check(s0_seen[rail_codes[i]][log2_of(s0)]))
                    report($sformatf("S0 %0d never started from D0 %0d", s0, rail_codes[i]));
        close_case;

        // Burst at 0.3 fs
        open_case("burst, half scale, 0.3 fs");
        hold(0.0, 4);
        for (int i = 0; i < 48; i++)
            sample(0.5 * FULL_SCALE * $sin(2.0 * PI * 0.3 * i + 0.2));
        hold(0.0, 4);
        close_case;

        // Sine, 800 samples a period
        open_case("sine, -1 dBFS, 800 samples a period");
        for (int i = 0; i < 800; i++)
            sample(FULL_SCALE * 0.891 * $sin(2.0 * PI * i / 800.0 + 0.1));
        close_case;

        // Reset mid-conversion
        open_case("reset mid-conversion, 800 kS/s");
        long_search_start;
        repeat (3) @(posedge clk);
        pulse_reset(2, 0.9);
        apply(code_volts(300));
        watch_release;
        hold(code_volts(300), 3);
        close_case;

        // Reset shorter than a clock
        open_case("reset between two edges, 800 kS/s");
        hold(code_volts(40), 2);
        @(posedge clk);
        #(0.2 * 2.0 * half_period) rst_n = 1'b0;
        #(0.5 * 2.0 * half_period) rst_n = 1'b1;
        watch_release;
        hold(code_volts(40), 3);
        close_case;

        // CLK then SPEED down
        speed_case_in_conversion(1'b0);

        // Sine, 32 samples a period
        open_case("sine, -1 dBFS, 32 samples a period");
        for (int i = 0; i < 128; i++)
            sample(FULL_SCALE * 0.891 * $sin(2.0 * PI * i / 32.0 + 0.1));
        close_case;

        // Reset while tracking
        open_case("reset while tracking, 32 kS/s");
        hold(code_volts(900), 2);
        @(converted);
        repeat (2) @(posedge clk);
        pulse_reset(1, 0.55);
        watch_release;
        hold(code_volts(900), 3);
        close_case;

        // SPEED then CLK up
        speed_case_in_conversion(1'b1);

        // CLK then SPEED down
        speed_case_in_tracking(1'b0);

        // Reset across a speed change
        open_case("reset held across SPEED and CLK up");
        hold(code_volts(512), 2);
        @(posedge clk);
        #(0.4 * 2.0 * half_period) rst_n = 1'b0;
        @(posedge clk);
        #1 speed = 1'b1;
        repeat (2) @(posedge clk);
        #1 half_period = FAST_HALF;
        repeat (2) @(posedge clk);
        #(0.75 * 2.0 * half_period) rst_n = 1'b1;
        watch_release;
        hold(code_volts(513), 3);
        close_case;

        // Second order
        second_order_reset_case;
        prediction_case(1'b1);
        prediction_case(1'b0);
        widest_curvature_case;
        wide_curvature_case;
        second_order_miss_case;
        second_order_sine_case(800, 800);
        order_toggle_case;
        order_in_reset_case(1'b1);
        order_in_reset_case(1'b0);
        speed_order_case(1'b0, 1'b0);
        second_order_sine_case(32, 128);

        open_case("full-scale steps, 32 kS/s, second order");
        order = 1'b1;
        for (int i = 0; i < 32; i++)
            sample(((i / 4) % 2 == 0) ? FULL_SCALE : -FULL_SCALE);
        close_case;

        speed_order_case(1'b1, 1'b1);
        speed_order_case(1'b0, 1'b1);
        speed_order_case(1'b1, 1'b0);

        // Reset in every cycle
        reset_sweep_case(1'b1, 1'b1);
        reset_sweep_case(1'b1, 1'b0);
        speed_in_reset_case;
        reset_sweep_case(1'b0, 1'b0);
        reset_sweep_case(1'b0, 1'b1);

        drain;
        $display("%0d of %0d valid codes lie outside the ideal bin", off_ideal,
                 results - withheld);
        $display("failures = %0d", failures);
        $display("checks = %0d", checks);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish(0);
    end

endmodule
