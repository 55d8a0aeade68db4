// --------------------------------------------------------------------------
// cietrak_ctrl.sv    Arithmetic-tracking SAR controller
// --------------------------------------------------------------------------

`timescale 1ns/1ps

module cietrak_ctrl #(
    parameter int SMIN = 2              // smallest first step, a power of two
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       speed,
    input  logic       order,
    input  logic       decision,
    output logic       track,
    output logic       fire,
    output logic [9:0] dac_code,
    output logic [9:0] data,
    output logic       valid,
    output logic       speed_q
);

    // ----------------------------------------------------------------------
    // Constants
    // ----------------------------------------------------------------------

    localparam int FAST_FRAME = 25;
    localparam int SLOW_FRAME = 32;
    // After a release TRACK falls for WAKE_CLOCKS, so that the vcm switches
    // charge their bootstrap capacitors whatever the supply and reset
    // history, then tracks for TRACK_CLOCKS, the least that a fast frame
    // leaves, before the first sample on the eighth edge.
    localparam int WAKE_CLOCKS  = 2;
    localparam int TRACK_CLOCKS = 5;
    localparam int START_WAIT   = WAKE_CLOCKS + TRACK_CLOCKS;

    localparam logic signed [11:0] MID_CODE  = 12'sd512;
    localparam logic        [9:0]  MID_STEP  = 10'd256;
    localparam logic        [9:0]  MAX_STEP  = 10'd512;
    localparam logic        [9:0]  MIN_STEP  = 10'(SMIN);

    // ----------------------------------------------------------------------
    // State
    // ----------------------------------------------------------------------

    logic        [4:0]  count;          // clocks left in the frame
    logic               tracking;       // the search's own TRACK
    logic               wake;           // TRACK held low after the release
    logic signed [11:0] code;           // D
    logic        [9:0]  step;           // S, zero in the settling cycle
    logic        [9:0]  last_code;      // A
    logic        [9:0]  prior_code;     // AD
    logic        [9:0]  older_code;     // ADD
    logic        [1:0]  depth;          // results held in A, AD, ADD, up to 3
    logic               restarted;      // plain SAR after a miss
    logic               all_ones;
    logic               all_zeros;
    logic               mismatch;       // speed pin moved during the search

    // ----------------------------------------------------------------------
    // First step from the code history
    // ----------------------------------------------------------------------

    function automatic logic [11:0] ceil_pow2(input logic [10:0] value);
        logic [10:0] below;
        ceil_pow2 = 12'd0;
        below     = value - 11'd1;
        if (value != 11'd0) begin
            ceil_pow2 = 12'd1;
            for (int i = 0; i < 11; i++)
                if (below[i])
                    ceil_pow2 = 12'd2 << i;
        end
    endfunction

    // Second order predicts D0 = 2A - AD and sizes S0 on the second
    // difference, which spans -2046..2046, so both take the 12-bit signed
    // path and the rounding takes an 11-bit magnitude. The order pin is
    // read only here, at the sample instant, by code and step themselves,
    // so it needs no register of its own.
    logic               primed;         // a previous result exists
    logic               second;         // this sample starts in second order
    logic signed [11:0] last_signed;
    logic signed [11:0] prior_signed;
    logic signed [11:0] predicted;
    logic signed [11:0] curvature;
    logic        [9:0]  start_code;
    logic        [10:0] distance;
    logic        [11:0] rounded;
    logic        [9:0]  first_step;

    always_comb begin
        primed       = (depth != 2'd0);
        second       = order && (depth == 2'd3);
        last_signed  = $signed({2'b00, last_code});
        prior_signed = $signed({2'b00, prior_code});
        predicted    = 2 * last_signed - prior_signed;
        curvature    = last_signed - 2 * prior_signed + $signed({2'b00, older_code});

        if (!second)
            start_code = last_code;
        else if (predicted < 12'sd0)
            start_code = 10'd0;
        else if (predicted > 12'sd1023)
            start_code = 10'd1023;
        else
            start_code = 10'(predicted);

        if (second)
            distance = (curvature < 12'sd0) ? 11'(-curvature) : 11'(curvature);
        else
            distance = (last_code >= prior_code) ? 11'(last_code - prior_code)
                                                 : 11'(prior_code - last_code);

        rounded = ceil_pow2(distance);
        if (rounded > 12'(MAX_STEP))
            first_step = MAX_STEP;
        else if (rounded < 12'(MIN_STEP))
            first_step = MIN_STEP;
        else
            first_step = 10'(rounded);
    end

    // ----------------------------------------------------------------------
    // Bit cycle
    // ----------------------------------------------------------------------

    // Codes outside 1..1023 are decided here and the comparator is not fired.
    logic               bit_value;
    logic               settling;
    logic signed [11:0] step_signed;
    logic signed [11:0] settled;
    logic        [9:0]  result;
    logic               ones_seen;
    logic               zeros_seen;
    logic               miss;
    logic               boundary;

    always_comb begin
        if (code <= 12'sd0)
            bit_value = 1'b1;
        else if (code >= 12'sd1024)
            bit_value = 1'b0;
        else
            bit_value = decision;

        settling    = (step == 10'd0);
        step_signed = $signed({2'b00, step});
        settled     = bit_value ? code : code - 12'sd1;
        if (settled < 12'sd0)
            result = 10'd0;
        else if (settled > 12'sd1023)
            result = 10'd1023;
        else
            result = 10'(settled);

        ones_seen  = all_ones & bit_value;
        zeros_seen = all_zeros & ~bit_value;
        miss       = !restarted
                  && ((ones_seen && result != 10'd1023)
                  ||  (zeros_seen && result != 10'd0));

        boundary   = (count == 5'd0);
    end

    // ----------------------------------------------------------------------
    // Next search state
    // ----------------------------------------------------------------------

    logic               track_next;
    logic signed [11:0] code_next;
    logic               next_in_range;

    always_comb begin
        track_next = tracking;
        code_next  = code;

        if (boundary) begin
            track_next = 1'b0;
            code_next  = primed ? $signed({2'b00, start_code}) : MID_CODE;
        end else if (!tracking) begin
            if (!settling)
                code_next = bit_value ? code + step_signed : code - step_signed;
            else if (miss)
                code_next = MID_CODE;
            else
                track_next = 1'b1;
        end

        next_in_range = (code_next >= 12'sd1) && (code_next <= 12'sd1023);
    end

    // ----------------------------------------------------------------------
    // Clock gates
    // ----------------------------------------------------------------------
    // The search registers can change only in bit cycles and at the frame
    // boundary, and the history registers only on the edge that registers a
    // result, so only those edges reach them. track and speed_q change on
    // search edges too and sit behind the search gate. The gate also opens
    // while reset is held, so that speed_q follows the pin; the registers
    // that it clocks are held by the reset then and do not move. The history
    // enable depends on the decision through the miss test, and it settles
    // while clk is low, like the data inputs of the registers that it clocks.

    logic search_enable;
    logic search_clk;
    logic result_edge;
    logic history_clk;

    assign search_enable = !tracking || boundary || !rst_n;
    assign result_edge   = !boundary && !tracking && settling && !miss;

    cietrak_clock_gate search_gate (
        .clk       (clk),
        .enable    (search_enable),
        .gated_clk (search_clk)
    );

    cietrak_clock_gate history_gate (
        .clk       (clk),
        .enable    (result_edge),
        .gated_clk (history_clk)
    );

    // ----------------------------------------------------------------------
    // Free-running registers
    // ----------------------------------------------------------------------
    // valid falls on the edge after the result, where both gates are shut,
    // so it stays on the free clock with the frame counter. So does wake,
    // which times the wake off the frame counter while the search tracks
    // behind its shut gate. With no result since the release (depth 0) and
    // the search tracking, the frame is the first one, whose count runs
    // down from START_WAIT, so count 7 and 6 are its first two edges.

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            count <= 5'(START_WAIT);
            valid <= 1'b0;
            wake  <= 1'b0;
        end else begin
            // The pin is the value speed_q takes at this same edge.
            count <= boundary ? 5'(speed ? FAST_FRAME - 1 : SLOW_FRAME - 1)
                              : count - 5'd1;
            valid <= result_edge && !(mismatch | (speed != speed_q));
            wake  <= depth == 2'd0 && tracking && count[2] && count[1];  // 7, 6
        end
    end

    // The search tracks through the wake, so it neither fires nor moves
    // dac_code, and only the pin falls. tracking and wake never change on
    // the same edge, so the pin does not glitch.
    assign track = tracking && !wake;

    // ----------------------------------------------------------------------
    // Search registers
    // ----------------------------------------------------------------------

    always_ff @(posedge search_clk or negedge rst_n) begin
        if (!rst_n) begin
            tracking   <= 1'b1;
            fire       <= 1'b0;
            dac_code   <= 10'd512;
            code       <= MID_CODE;
            step       <= MID_STEP;
            restarted  <= 1'b0;
            all_ones   <= 1'b1;
            all_zeros  <= 1'b1;
            mismatch   <= 1'b0;
        end else begin
            tracking <= track_next;
            code  <= code_next;
            fire  <= !track_next && next_in_range;
            if (next_in_range)
                dac_code <= code_next[9:0];

            if (boundary) begin
                step      <= primed ? first_step : MID_STEP;
                restarted <= 1'b0;
                all_ones  <= 1'b1;
                all_zeros <= 1'b1;
                mismatch  <= 1'b0;
            end else if (!tracking) begin
                mismatch <= mismatch | (speed != speed_q);

                if (!settling) begin
                    step      <= step >> 1;
                    all_ones  <= ones_seen;
                    all_zeros <= zeros_seen;
                end else if (miss) begin
                    step      <= MID_STEP;
                    restarted <= 1'b1;
                    all_ones  <= 1'b1;
                    all_zeros <= 1'b1;
                end
            end
        end
    end

    // ----------------------------------------------------------------------
    // History registers
    // ----------------------------------------------------------------------

    always_ff @(posedge history_clk or negedge rst_n) begin
        if (!rst_n) begin
            data       <= 10'd0;
            last_code  <= 10'd0;
            prior_code <= 10'd0;
            older_code <= 10'd0;
            depth      <= 2'd0;
        end else begin
            data       <= result;
            last_code  <= result;
            prior_code <= last_code;
            older_code <= prior_code;
            if (depth != 2'd3)
                depth <= depth + 2'd1;
        end
    end

    // Loaded while reset is held as well, so the core sees the pin's value
    // from the first clock edge. An asynchronous reset value would be wrong
    // for one of the two modes.
    always_ff @(posedge search_clk) begin
        if (!rst_n || boundary)
            speed_q <= speed;
    end

endmodule

// --------------------------------------------------------------------------
// Clock gate of the search and history registers
// --------------------------------------------------------------------------
// Synthesis maps OPENROAD_CLKGATE onto the kit's latch-based gate through the
// flow's map file. In simulation the same latch is written out: the enable
// passes while clk is low and is held while it is high, so a change after the
// rising edge cannot clip the high phase.

module cietrak_clock_gate (
    input  logic clk,
    input  logic enable,
    output logic gated_clk
);

`ifdef SYNTHESIS
    OPENROAD_CLKGATE gate (
        .CK  (clk),
        .E   (enable),
        .GCK (gated_clk)
    );
`else
    logic enable_held;

    always_latch
        if (!clk)
            enable_held = enable;

    assign gated_clk = clk & enable_held;
`endif

endmodule
