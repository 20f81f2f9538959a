// Spread-spectrum modulation generator for porspread.
// A double accumulator makes the delay code parabolic: the first accumulator walks a
// triangle of slope step (or follows a designed profile's table of steps), and the second
// integrates it, so the output frequency follows the profile over a period of 4N cycles.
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
    localparam int SLOPE_BITS    = 26;
    localparam int POSITION_BITS = 34;
    localparam int SEGMENT_BITS  = $clog2(2000 / PROFILE_SEGMENTS);

    // every rate's period must split into whole segments
    if (200 % PROFILE_SEGMENTS != 0) begin : segments_check
        $error("PROFILE_SEGMENTS does not divide 200");
    end

    logic [1:0]  reset_sync;
    logic        running;
    logic [1:0]  ramp_sync;
    logic        ramping;
    logic [1:0][2:0] profile_sync;
    logic [2:0]  profile_seen;
    logic [2:0]  profile_accepted;
    logic [2:0]  profile_active;
    logic        table_profile;
    logic [1:0]  rate_held;
    logic [8:0]  quarter_length;
    logic [SEGMENT_BITS-1:0] segment_last;
    logic [8:0]  phase_count;
    logic [1:0]  quarter;
    logic [SEGMENT_BITS-1:0] segment_cycle;
    logic [7:0]  segment;
    logic signed [SLOPE_BITS-1:0] base_step;
    logic signed [SLOPE_BITS-1:0] step;
    logic signed [SLOPE_BITS-1:0] slope;
    logic signed [POSITION_BITS-1:0] position;
    logic signed [POSITION_BITS-1:0] position_next;
    logic        quarter_done;
    logic        vertex;
    logic        settled;
    logic [2:0]  walk_count;
    logic [7:0]  code_held;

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

    // A synchronised profile is accepted only when it reads the same on two edges running,
    // so a glitch or a word caught while its bits change is never taken. The comparison
    // starts from the pin read in reset, because the synchroniser's cleared zeros are no
    // sample of the pin.
    always_ff @(posedge clk) begin
        if (!running) begin
            profile_seen     <= profile;
            profile_accepted <= profile;
        end else begin
            profile_seen <= profile_sync[1];
            if (profile_sync[1] == profile_seen) profile_accepted <= profile_seen;
        end
    end

    // quarter period and segment length, L = 4N / PROFILE_SEGMENTS
    always_comb begin
        case (rate_held)
            2'd0: begin
                quarter_length = 9'd500;
                segment_last   = SEGMENT_BITS'(2000 / PROFILE_SEGMENTS - 1);
            end
            2'd1: begin
                quarter_length = 9'd250;
                segment_last   = SEGMENT_BITS'(1000 / PROFILE_SEGMENTS - 1);
            end
            2'd2: begin
                quarter_length = 9'd100;
                segment_last   = SEGMENT_BITS'(400 / PROFILE_SEGMENTS - 1);
            end
            default: begin
                quarter_length = 9'd50;
                segment_last   = SEGMENT_BITS'(200 / PROFILE_SEGMENTS - 1);
            end
        endcase
    end

    // slope step at 50 kHz: the triangle's, or the table's for profiles 1 to 4
    assign table_profile = profile_active >= 3'd1 && profile_active <= 3'd4;

    always_comb begin
        if (table_profile)
            base_step = SLOPE_BITS'(profile_step(profile_active, segment));
        else if (quarter == 2'd0 || quarter == 2'd3)
            base_step = SLOPE_BITS'(STEP_BASE);
        else
            base_step = -SLOPE_BITS'(STEP_BASE);
    end

    // scaled by (500 / N)^2
    always_comb begin
        case (rate_held)
            2'd0:    step = base_step;
            2'd1:    step = base_step * 4;
            2'd2:    step = base_step * 25;
            default: step = base_step * 100;
        endcase
    end

    assign position_next = position + POSITION_BITS'(slope);

    // Last step of a quarter, and of the period at the lower vertex. The compare is >= so
    // that a phase count upset past the quarter's end still ends the quarter.
    assign quarter_done = phase_count >= quarter_length - 9'd1;
    assign vertex = quarter_done && quarter == 2'd3;

    always_ff @(posedge clk) begin
        if (!running) begin
            rate_held      <= rate;
            profile_active <= profile;
            code_held      <= hold_code;
            settled        <= (hold_code == 8'd0);
            walk_count     <= 3'd0;
            slope          <= '0;
            position       <= '0;
            phase_count    <= '0;
            quarter        <= 2'd0;
            segment_cycle  <= '0;
            segment        <= '0;
        end else if (ramping && !settled) begin
            // walk to the vertex outside the profile
            if (walk_count == 3'(WALK_CYCLES - 1)) begin
                walk_count <= 3'd0;
                code_held  <= code_held - 8'd1;
                if (code_held == 8'd1) settled <= 1'b1;
            end else begin
                walk_count <= walk_count + 3'd1;
            end
        end else if (ramping && vertex) begin
            // A healthy profile sums to exactly these values here. We load them instead, so
            // an upset of the slope, position or counters ends at this vertex rather than
            // staying in the slope for good. Every profile starts here at code 0 with zero
            // slope, which is why a new profile is taken here and nowhere else.
            position       <= '0;
            slope          <= '0;
            phase_count    <= '0;
            quarter        <= 2'd0;
            segment_cycle  <= '0;
            segment        <= '0;
            code_held      <= 8'd0;
            profile_active <= profile_accepted;
        end else if (ramping) begin
            // profile
            position <= position_next;
            slope    <= slope + step;

            if (quarter_done) begin
                phase_count <= '0;
                quarter     <= quarter + 2'd1;
            end else begin
                phase_count <= phase_count + 9'd1;
            end

            if (segment_cycle >= segment_last) begin
                segment_cycle <= '0;
                segment       <= segment + 8'd1;
            end else begin
                segment_cycle <= segment_cycle + SEGMENT_BITS'(1);
            end

            if (position_next < 0)
                code_held <= 8'd0;
            else if (position_next >= (POSITION_BITS'(256) <<< FRACTION))
                code_held <= 8'd255;
            else
                code_held <= 8'(position_next >>> FRACTION);
        end
    end

    assign code = running ? code_held : hold_code;

endmodule
