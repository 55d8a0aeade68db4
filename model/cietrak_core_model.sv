// --------------------------------------------------------------------------
// cietrak_core_model.sv    Real-number model of the Cietrak analog core
// --------------------------------------------------------------------------

`timescale 1ns/1ps

module cietrak_core_model (
    input  real        vinp,
    input  real        vinn,
    input  logic       clk,
    input  logic       track,
    input  logic       fire,
    input  logic       speed,
    input  logic [9:0] code,
    output logic       decision
);

    // ----------------------------------------------------------------------
    // Parameters, read from +params=FILE
    // ----------------------------------------------------------------------

    localparam int LINES = 11;          // bit lines 9..0, then the dummy
    localparam int COUNT = 39;
    localparam real BOLTZMANN = 1.380649e-23;

    // Capacitances in fF, voltages in V, times in ns. Every name is required.
    string names [COUNT] = '{
        "pb9", "pb8", "pb7", "pb6", "pb5", "pb4", "pb3", "pb2", "pb1", "pb0", "pbd",
        "nb9", "nb8", "nb7", "nb6", "nb5", "nb4", "nb3", "nb2", "nb1", "nb0", "nbd",
        "patt", "pload", "natt", "nload",
        "vdd", "vref", "vcm", "temp",
        "offset_mv", "noise_fast_uv", "noise_slow_uv",
        "t0_fast_ns", "tau_fast_ns", "t0_slow_ns", "tau_slow_ns",
        "driver_tau_fast_ns", "driver_tau_slow_ns"
    };

    real value [COUNT];
    bit  given [COUNT];

    function automatic real parameter_of(input string name);
        for (int i = 0; i < COUNT; i++)
            if (names[i] == name)
                return value[i];
        $fatal(1, "cietrak_core_model: no parameter %s", name);
        return 0.0;
    endfunction

    task automatic read_parameters(input string path);
        integer file, fields, known;
        string  line, name, mark;
        real    number;
        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "cietrak_core_model: cannot open %s", path);
        while ($fgets(line, file) > 0) begin
            fields = $sscanf(line, "%s", mark);
            if (fields != 1 || mark.substr(0, 0) == "*")
                continue;
            fields = $sscanf(line, "%s = %f", name, number);
            known  = 0;
            for (int i = 0; i < COUNT; i++)
                if (fields == 2 && names[i] == name) begin
                    if (given[i])
                        $fatal(1, "cietrak_core_model: %s given twice in %s", name, path);
                    value[i] = number;
                    given[i] = 1'b1;
                    known    = 1;
                end
            if (!known)
                $fatal(1, "cietrak_core_model: unexpected line in %s: %s", path, line);
        end
        $fclose(file);
        for (int i = 0; i < COUNT; i++)
            if (!given[i])
                $fatal(1, "cietrak_core_model: %s missing from %s", names[i], path);
    endtask

    // ----------------------------------------------------------------------
    // Design values, taken from the parameters
    // ----------------------------------------------------------------------

    real line_p [LINES];                // bit-line capacitances, fF
    real line_n [LINES];
    real total_p, total_n;              // everything on each top plate, fF
    real vdd, vref, vcm;
    real offset;                        // at the comparator's inputs, V
    real noise [2];                     // rms, V; index 1 is fast mode
    real t0 [2], tau [2];               // decision time, ns; index 1 is fast mode
    real driver_tau [2];
    real sampled_noise_p, sampled_noise_n;
    integer seed;

    initial begin
        string path;
        if (!$value$plusargs("params=%s", path))
            $fatal(1, "cietrak_core_model: no +params=FILE");
        if (!$value$plusargs("seed=%d", seed))
            $fatal(1, "cietrak_core_model: no +seed=N");
        read_parameters(path);

        total_p = parameter_of("patt") + parameter_of("pload");
        total_n = parameter_of("natt") + parameter_of("nload");
        for (int i = 0; i < LINES; i++) begin
            line_p[i] = value[i];
            line_n[i] = value[LINES + i];
            total_p  += line_p[i];
            total_n  += line_n[i];
        end

        vdd    = parameter_of("vdd");
        vref   = parameter_of("vref");
        vcm    = parameter_of("vcm");
        offset = parameter_of("offset_mv") * 1e-3;
        noise[0] = parameter_of("noise_slow_uv") * 1e-6;
        noise[1] = parameter_of("noise_fast_uv") * 1e-6;
        t0[0]  = parameter_of("t0_slow_ns");
        t0[1]  = parameter_of("t0_fast_ns");
        tau[0] = parameter_of("tau_slow_ns");
        tau[1] = parameter_of("tau_fast_ns");
        driver_tau[0] = parameter_of("driver_tau_slow_ns");
        driver_tau[1] = parameter_of("driver_tau_fast_ns");

        // kT/C of each top plate, frozen when the vcm switch opens
        sampled_noise_p = $sqrt(BOLTZMANN * (parameter_of("temp") + 273.15) / (total_p * 1e-15));
        sampled_noise_n = $sqrt(BOLTZMANN * (parameter_of("temp") + 273.15) / (total_n * 1e-15));
    end

    function automatic real gaussian();
        return $dist_normal(seed, 0, 1000000) * 1e-6;
    endfunction

    // ----------------------------------------------------------------------
    // Bottom plates
    // ----------------------------------------------------------------------
    // Each line settles exponentially from where it was to its new level,
    // with the time constant of the driver segments that SPEED selects.

    real    start_p [LINES], start_n [LINES];
    real    target_p [LINES], target_n [LINES];
    real    moved_at [LINES];
    real    line_tau;
    logic   driven;                     // drivers enabled, switches open

    function automatic real settled(input real start, input real target, input real since);
        real elapsed;
        elapsed = $realtime - since;
        if (!driven)
            return target;
        return target + (start - target) * $exp(-elapsed / line_tau);
    endfunction

    function automatic real bottom_p(input int i);
        return settled(start_p[i], target_p[i], moved_at[i]);
    endfunction

    function automatic real bottom_n(input int i);
        return settled(start_n[i], target_n[i], moved_at[i]);
    endfunction

    // the positive array takes the code, the negative array its complement
    task automatic drive(input logic [9:0] word);
        for (int i = 0; i < LINES; i++) begin
            real level_p, level_n;
            level_p = (i < 10 && word[9 - i]) ? vref : 0.0;
            level_n = (i < 10 && !word[9 - i]) ? vref : 0.0;
            if (level_p != target_p[i] || level_n != target_n[i]) begin
                start_p[i]  = bottom_p(i);
                start_n[i]  = bottom_n(i);
                target_p[i] = level_p;
                target_n[i] = level_n;
                moved_at[i] = $realtime;
            end
        end
    endtask

    // ----------------------------------------------------------------------
    // Sampling
    // ----------------------------------------------------------------------

    real held_p, held_n;                // bottom-plate voltages at the sample
    real kick_p, kick_n;

    initial begin
        driven = 1'b0;
        for (int i = 0; i < LINES; i++) begin
            target_p[i] = 0.0;
            target_n[i] = 0.0;
            moved_at[i] = 0.0;
        end
    end

    always @(negedge track) begin
        held_p   = vinp;
        held_n   = vinn;
        kick_p   = sampled_noise_p * gaussian();
        kick_n   = sampled_noise_n * gaussian();
        line_tau = driver_tau[speed];
        for (int i = 0; i < LINES; i++) begin
            start_p[i]  = held_p;
            start_n[i]  = held_n;
            target_p[i] = held_p;
            target_n[i] = held_n;
            moved_at[i] = $realtime;
        end
        driven = 1'b1;
        drive(code);
    end

    always @(posedge track)
        driven = 1'b0;

    always @(code)
        if (driven && !track) begin
            line_tau = driver_tau[speed];
            drive(code);
        end

    // ----------------------------------------------------------------------
    // Top plates
    // ----------------------------------------------------------------------
    // Charge is conserved from the opening of the vcm switch, so each top
    // plate moves by its bit lines' charge over everything on the plate.

    function automatic real top_p();
        real charge;
        charge = 0.0;
        for (int i = 0; i < LINES; i++)
            charge += line_p[i] * (bottom_p(i) - held_p);
        return vcm + kick_p + charge / total_p;
    endfunction

    function automatic real top_n();
        real charge;
        charge = 0.0;
        for (int i = 0; i < LINES; i++)
            charge += line_n[i] * (bottom_n(i) - held_n);
        return vcm + kick_n + charge / total_n;
    endfunction

    // ----------------------------------------------------------------------
    // Comparator
    // ----------------------------------------------------------------------
    // TOPN drives the positive input. The decision takes t0 + tau ln(VDD/|dV|);
    // one that is not done by the next rising clock edge is metastable and
    // leaves a random bit.

    real    last_rise, half_period, difference, delay;
    integer late_decisions;
    logic   outcome;

    initial begin
        decision       = 1'b0;
        last_rise      = 0.0;
        half_period    = 0.0;
        late_decisions = 0;
    end

    function automatic real magnitude(input real x);
        return x < 0.0 ? -x : x;
    endfunction

    always @(posedge clk)
        last_rise = $realtime;

    always @(negedge clk) begin
        half_period = $realtime - last_rise;
        if (fire && !track) begin
            difference = top_n() - top_p() - offset + noise[speed] * gaussian();
            if (magnitude(difference) >= vdd)
                delay = t0[speed];
            else
                delay = t0[speed] + tau[speed] * $ln(vdd / magnitude(difference));
            if (delay < half_period) begin
                outcome = difference > 0.0;
            end else begin
                outcome = $dist_uniform(seed, 0, 1);
                delay   = 0.9 * half_period;
                late_decisions++;
            end
            decision <= #(delay) outcome;
        end
    end

endmodule
