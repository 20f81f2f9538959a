// Spread-spectrum modulation generator for porspread.
// A double accumulator makes the delay code parabolic: the first accumulator walks a
// triangle of slope step, and the second integrates it, so the output frequency follows
// a triangle of quarter period N cycles. Reset loads hold_code and reads rate; after
// reset with ramp high the code walks to 0 at one code every 7 cycles and then the profile
// starts at its lower vertex. ramp passes a two-flop synchroniser, and dropping it freezes
// everything. Every return to the lower vertex reloads the start state, so an upset of the
// profile lasts one period at most.
`timescale 1ns / 1ps

module modgen (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       ramp,
    input  logic [1:0] rate,
    input  logic [7:0] hold_code,
    output logic [7:0] code
);

    // The second accumulator carries FRACTION bits below the code. Every rate adds up to
    // STEP_BASE * 500^2 over a half period, which lands between 255 and 256 codes, so the
    // profile spans exactly 0 to 255 without touching the saturation.
    localparam int FRACTION  = 20;
    localparam int STEP_BASE = 1070;
    localparam int WALK_CYCLES = 7;

    logic [1:0]  reset_sync;
    logic        running;
    logic [1:0]  ramp_sync;
    logic        ramping;
    logic [1:0]  rate_held;
    logic [8:0]  quarter_length;
    logic [22:0] step;
    logic [8:0]  phase_count;
    logic [1:0]  quarter;
    logic signed [23:0] slope;
    logic signed [30:0] position;
    logic signed [30:0] position_next;
    logic        quarter_done;
    logic        vertex;
    logic        settled;
    logic [2:0]  walk_count;
    logic [7:0]  code_held;

    // Reset is released on the clock, and ramp, which is asynchronous, passes two flops
    // cleared with the same reset. Both pipes fill on the same edges, so ramp held high
    // through reset starts the profile on the first running edge, as without the flops.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            reset_sync <= 2'b00;
            ramp_sync  <= 2'b00;
        end else begin
            reset_sync <= {reset_sync[0], 1'b1};
            ramp_sync  <= {ramp_sync[0], ramp};
        end
    end
    assign running = reset_sync[1];
    assign ramping = ramp_sync[1];

    // quarter period and slope step, s = STEP_BASE * (500 / N)^2
    always_comb begin
        case (rate_held)
            2'd0:    begin quarter_length = 9'd500; step = 23'(STEP_BASE);      end
            2'd1:    begin quarter_length = 9'd250; step = 23'(STEP_BASE * 4);  end
            2'd2:    begin quarter_length = 9'd100; step = 23'(STEP_BASE * 25);  end
            default: begin quarter_length = 9'd50;  step = 23'(STEP_BASE * 100); end
        endcase
    end

    assign position_next = position + 31'(slope);

    // Last step of a quarter, and of the period at the lower vertex. The compare is >= so
    // that a phase count upset past the quarter's end still ends the quarter.
    assign quarter_done = phase_count >= quarter_length - 9'd1;
    assign vertex = quarter_done && quarter == 2'd3;

    always_ff @(posedge clk) begin
        if (!running) begin
            rate_held   <= rate;
            code_held   <= hold_code;
            settled     <= (hold_code == 8'd0);
            walk_count  <= 3'd0;
            slope       <= '0;
            position    <= '0;
            phase_count <= '0;
            quarter     <= 2'd0;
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
            // staying in the slope for good.
            position    <= '0;
            slope       <= '0;
            phase_count <= '0;
            quarter     <= 2'd0;
            code_held   <= 8'd0;
        end else if (ramping) begin
            // profile: quarters 0 and 3 raise the slope, 1 and 2 lower it
            position <= position_next;
            if (quarter == 2'd0 || quarter == 2'd3) slope <= slope + 24'(step);
            else                                    slope <= slope - 24'(step);

            if (quarter_done) begin
                phase_count <= '0;
                quarter     <= quarter + 2'd1;
            end else begin
                phase_count <= phase_count + 9'd1;
            end

            if (position_next < 0)
                code_held <= 8'd0;
            else if (position_next >= (31'sd256 <<< FRACTION))
                code_held <= 8'd255;
            else
                code_held <= 8'(position_next >>> FRACTION);
        end
    end

    assign code = running ? code_held : hold_code;

endmodule
