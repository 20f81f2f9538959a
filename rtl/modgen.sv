// Spread-spectrum modulation generator for porspread.
// A double accumulator makes the delay code parabolic: the first accumulator walks a
// triangle of slope step (or follows a designed profile's table of steps), and the second
// integrates it, so the output frequency follows the profile over a period of 4N cycles.
// To save clock power the accumulators advance a pair of cycles at a time on a gated clock,
// and the code of the pair's first cycle is taken from the same sums, so the code still
// changes on every cycle exactly as a one-cycle accumulator would move it.
// Reset loads hold_code and reads rate and profile; after reset with ramp high the code
// walks to 0 at one code every 7 cycles and then the profile starts at its lower vertex.
// ramp and profile pass two-flop synchronisers, dropping ramp freezes everything, and a new
// profile waits for the next lower vertex, where the start state is reloaded every period.
`timescale 1ns / 1ps

module modgen (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       ramp,
    input  logic [1:0] rate,
    input  logic [7:0] hold_code,
    input  logic [2:0] profile,
    output logic [7:0] code
);

    `include "modgen_profiles.svh"

    // The second accumulator carries FRACTION bits below the code. Every rate adds up to
    // STEP_BASE * 500^2 over a half period, which lands between 255 and 256 codes, so the
    // profile spans exactly 0 to 255 without touching the saturation.
    localparam int FRACTION  = 20;
    localparam int STEP_BASE = 1070;
    localparam int WALK_CYCLES = 7;

    // A designed profile may slope by 2 codes a cycle at 50 kHz, 20 at 500 kHz, so the
    // slope holds 32 codes a cycle and the position 8192 codes, which no period can reach.
    // The slope's bits from SLOPE_SPLIT up change on few pairs at 50 kHz.
    localparam int SLOPE_BITS    = 26;
    localparam int POSITION_BITS = 34;
    localparam int SLOPE_SPLIT   = 16;
    localparam int PAIR_BITS     = $clog2(1000 / PROFILE_SEGMENTS);

    // quarter ends, as segments that end a quarter or hold its end half-way
    localparam bit QUARTER_HALF = PROFILE_SEGMENTS % 4 != 0;
    localparam int Q1_SEGMENT = QUARTER_HALF ? (PROFILE_SEGMENTS - 2) / 4 : PROFILE_SEGMENTS / 4 - 1;
    localparam int Q2_SEGMENT = PROFILE_SEGMENTS / 2 - 1;
    localparam int Q3_SEGMENT = QUARTER_HALF ? (3 * PROFILE_SEGMENTS - 2) / 4 : 3 * PROFILE_SEGMENTS / 4 - 1;

    // Every rate's segment must split into whole pairs, and into two halves of whole pairs
    // where a quarter ends inside a segment.
    if (200 % PROFILE_SEGMENTS != 0 || 200 / PROFILE_SEGMENTS % 2 != 0
        || PROFILE_SEGMENTS % 2 != 0 || (QUARTER_HALF && 100 / PROFILE_SEGMENTS % 2 != 0)) begin : segments_check
        $error("PROFILE_SEGMENTS does not split the period into whole pairs");
    end

    logic [1:0]  reset_sync;
    logic        running;
    logic [1:0]  ramp_sync;
    logic        ramping;
    logic [1:0][2:0] profile_sync;
    logic [2:0]  profile_seen;
    logic [2:0]  profile_accepted;
    logic [2:0]  profile_active;
    logic [1:0]  rate_held;
    logic [PAIR_BITS-1:0] half_pair;
    logic [PAIR_BITS-1:0] segment_pairs;
    logic [1:0]  quarter;
    logic [PAIR_BITS-1:0] segment_pair;
    logic [7:0]  segment;
    logic [7:0]  segment_next;
    logic [1:0]  quarter_next;
    logic [1:0]  rate_next;
    logic [2:0]  profile_next;
    logic        second;
    logic signed [SLOPE_BITS-1:0] step;
    logic signed [SLOPE_BITS-1:0] slope;
    logic signed [SLOPE_BITS-1:0] slope_next;
    logic [SLOPE_BITS-SLOPE_SPLIT-1:0] slope_high;
    logic [SLOPE_SPLIT-1:0] slope_low;
    logic signed [POSITION_BITS-1:0] position;
    logic signed [POSITION_BITS-1:0] position_next;
    logic [POSITION_BITS-FRACTION-1:0] position_high;
    logic [FRACTION-1:0] position_low;
    logic signed [POSITION_BITS-1:0] position_first;
    logic signed [POSITION_BITS-1:0] position_pair;
    logic        quarter_done;
    logic        odd_quarter_end;
    logic        segment_done;
    logic        vertex;
    logic        profiling;
    logic        settled;
    logic [2:0]  walk_count;
    logic        walk_step;
    logic [7:0]  code_held;
    logic [7:0]  code_next;
    logic        profile_clock, accumulator_clock, slope_clock, position_clock, boundary_clock, walk_clock,
                 code_clock;

    // Reset is released on the clock, and ramp and profile, which are asynchronous, pass two
    // flops cleared with the same reset. The pipes fill on the same edges, so ramp held high
    // through reset starts the profile on the first running edge, as without the flops.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            reset_sync   <= 2'b00;
            ramp_sync    <= 2'b00;
            profile_sync <= '0;
        end else begin
            reset_sync   <= {reset_sync[0], 1'b1};
            ramp_sync    <= {ramp_sync[0], ramp};
            profile_sync <= {profile_sync[0], profile};
        end
    end
    assign running = reset_sync[1];
    assign ramping = ramp_sync[1];
    assign profiling = running && ramping && settled;

    // A synchronised profile is accepted only when it reads the same on two edges running,
    // so a glitch or a word caught while its bits change is never taken. The comparison
    // starts from the pin read in reset, because the synchroniser's cleared zeros are no
    // sample of the pin. Both registers take the clock only when one of them would change.
    modgen_clock_gate profile_gate (
        .clk(clk),
        .enable(!running || profile_sync[1] != profile_seen || profile_accepted != profile_seen),
        .gated(profile_clock));

    always_ff @(posedge profile_clock) begin
        if (!running) begin
            profile_seen     <= profile;
            profile_accepted <= profile;
        end else begin
            profile_seen <= profile_sync[1];
            if (profile_sync[1] == profile_seen) profile_accepted <= profile_seen;
        end
    end

    // pairs in a segment, and the pair that ends its first half
    always_comb begin
        case (rate_held)
            2'd0: begin
                segment_pairs = PAIR_BITS'(1000 / PROFILE_SEGMENTS - 1);
                half_pair     = PAIR_BITS'(500 / PROFILE_SEGMENTS - 1);
            end
            2'd1: begin
                segment_pairs = PAIR_BITS'(500 / PROFILE_SEGMENTS - 1);
                half_pair     = PAIR_BITS'(250 / PROFILE_SEGMENTS - 1);
            end
            2'd2: begin
                segment_pairs = PAIR_BITS'(200 / PROFILE_SEGMENTS - 1);
                half_pair     = PAIR_BITS'(100 / PROFILE_SEGMENTS - 1);
            end
            default: begin
                segment_pairs = PAIR_BITS'(100 / PROFILE_SEGMENTS - 1);
                half_pair     = PAIR_BITS'(50 / PROFILE_SEGMENTS - 1);
            end
        endcase
    end

    // step of the group that starts after this edge, for the profile, segment and quarter
    // that the boundary registers load
    function automatic logic signed [SLOPE_BITS-1:0] step_of(input logic [2:0] profile_word,
                                                            input logic [7:0] segment_index,
                                                            input logic [1:0] quarter_index,
                                                            input logic [1:0] rate_word);
        logic signed [SLOPE_BITS-1:0] base;
        if (profile_word >= 3'd1 && profile_word <= 3'd4)
            base = SLOPE_BITS'(profile_step(profile_word, segment_index));
        else if (quarter_index == 2'd0 || quarter_index == 2'd3)
            base = SLOPE_BITS'(STEP_BASE);
        else
            base = -SLOPE_BITS'(STEP_BASE);
        case (rate_word)
            2'd0:    step_of = base;
            2'd1:    step_of = base * 4;
            2'd2:    step_of = base * 25;
            default: step_of = base * 100;
        endcase
    endfunction

    // Position after the pair's first cycle, and after both. The step is the same on both
    // cycles because segments and quarters end on pair boundaries.
    assign position_first = position + POSITION_BITS'(slope);
    assign position_pair  = position_first + POSITION_BITS'(slope) + POSITION_BITS'(step);

    // The quarters end on segment boundaries, or half-way through a segment when the
    // period has two segments over a multiple of four. The vertex compares with >= so that
    // an upset segment count still ends the period at its next segment boundary.
    assign segment_done = segment_pair >= segment_pairs;
    assign odd_quarter_end = QUARTER_HALF ? segment_pair == half_pair : segment_done;
    assign quarter_done = ((segment == 8'(Q1_SEGMENT) || segment == 8'(Q3_SEGMENT)) && odd_quarter_end)
                          || (segment_done && (segment == 8'(Q2_SEGMENT) || segment >= 8'(PROFILE_SEGMENTS - 1)));
    assign vertex = second && segment_done && segment >= 8'(PROFILE_SEGMENTS - 1);

    // Accumulators, a pair of cycles a clock. A healthy profile sums to exactly zero at the
    // vertex; we load zero instead, so an upset of the slope, position or counters ends at
    // this vertex rather than staying in the slope for good.
    assign slope_next    = (!running || vertex) ? '0 : slope + (step <<< 1);
    assign position_next = (!running || vertex) ? '0 : position_pair;

    modgen_clock_gate accumulator_gate (
        .clk(clk), .enable(!running || (profiling && second)), .gated(accumulator_clock));

    always_ff @(posedge accumulator_clock) begin
        slope_low    <= slope_next[SLOPE_SPLIT-1:0];
        position_low <= position_next[FRACTION-1:0];
        if (!running || vertex || segment_done) segment_pair <= '0;
        else segment_pair <= segment_pair + PAIR_BITS'(1);
    end

    // The upper bits of the slope and of the position (the code) change on a few pairs
    // only, so they take the clock only when they change.
    modgen_clock_gate slope_gate (
        .clk(clk),
        .enable(!running || (profiling && second
                             && slope_next[SLOPE_BITS-1:SLOPE_SPLIT] != slope_high)),
        .gated(slope_clock));

    always_ff @(posedge slope_clock) slope_high <= slope_next[SLOPE_BITS-1:SLOPE_SPLIT];

    modgen_clock_gate position_gate (
        .clk(clk),
        .enable(!running || (profiling && second
                             && position_next[POSITION_BITS-1:FRACTION] != position_high)),
        .gated(position_clock));

    always_ff @(posedge position_clock) position_high <= position_next[POSITION_BITS-1:FRACTION];

    assign slope    = {slope_high, slope_low};
    assign position = {position_high, position_low};

    // second cycle of a pair
    always_ff @(posedge clk) begin
        if (!running || (profiling && vertex)) second <= 1'b0;
        else if (profiling) second <= !second;
    end

    // Quarter, segment and the step, which change at a group's end, and the rate and profile,
    // which are taken in reset and at the vertex. Every profile starts at the vertex at code
    // 0 with zero slope, which is why a new profile is taken there and nowhere else.
    modgen_clock_gate boundary_gate (
        .clk(clk),
        .enable(!running || (profiling && second && (quarter_done || segment_done))),
        .gated(boundary_clock));

    always_comb begin
        if (!running) begin
            rate_next    = rate;
            profile_next = profile;
            quarter_next = 2'd0;
            segment_next = '0;
        end else if (vertex) begin
            rate_next    = rate_held;
            profile_next = profile_accepted;
            quarter_next = 2'd0;
            segment_next = '0;
        end else begin
            rate_next    = rate_held;
            profile_next = profile_active;
            quarter_next = quarter_done ? quarter + 2'd1 : quarter;
            segment_next = segment_done ? segment + 8'd1 : segment;
        end
    end

    always_ff @(posedge boundary_clock) begin
        rate_held      <= rate_next;
        profile_active <= profile_next;
        quarter        <= quarter_next;
        segment        <= segment_next;
        step           <= step_of(profile_next, segment_next, quarter_next, rate_next);
    end

    // walk to the vertex, one code every WALK_CYCLES
    assign walk_step = walk_count == 3'(WALK_CYCLES - 1);

    modgen_clock_gate walk_gate (
        .clk(clk), .enable(!running || (ramping && !settled)), .gated(walk_clock));

    always_ff @(posedge walk_clock) begin
        if (!running) begin
            settled    <= (hold_code == 8'd0);
            walk_count <= 3'd0;
        end else if (walk_step) begin
            walk_count <= 3'd0;
            if (code_held == 8'd1) settled <= 1'b1;
        end else begin
            walk_count <= walk_count + 3'd1;
        end
    end

    function automatic logic [7:0] clamp(input logic signed [POSITION_BITS-1:0] value);
        if (value < 0) clamp = 8'd0;
        else if (value >= (POSITION_BITS'(256) <<< FRACTION)) clamp = 8'd255;
        else clamp = 8'(value >>> FRACTION);
    endfunction

    // The code register takes the clock only when the code changes.
    always_comb begin
        if (!running) code_next = hold_code;
        else if (!ramping) code_next = code_held;
        else if (!settled) code_next = walk_step ? code_held - 8'd1 : code_held;
        else if (vertex) code_next = 8'd0;
        else if (second) code_next = clamp(position_pair);
        else code_next = clamp(position_first);
    end

    modgen_clock_gate code_gate (
        .clk(clk), .enable(!running || code_next != code_held), .gated(code_clock));

    always_ff @(posedge code_clock) code_held <= code_next;

    assign code = running ? code_held : hold_code;

endmodule

// Latch-based clock gate: the kit's cell in synthesis, its function in simulation.
module modgen_clock_gate (
    input  logic clk,
    input  logic enable,
    output logic gated
);
`ifdef SYNTHESIS
    sg13g2_slgcp_1 gate_cell (.GATE(enable), .SCE(1'b0), .CLK(clk), .GCLK(gated));
`else
    logic open;
    always_latch if (!clk) open = enable;
    assign gated = clk && open;
`endif
endmodule
