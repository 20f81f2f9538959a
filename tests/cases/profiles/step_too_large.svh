// Tables in the format of rtl/modgen_profiles.svh, written for tests/test_modgen_twin.py

localparam int PROFILE_SEGMENTS = 8;
localparam int PROFILE_STEP_BITS = 16;

// Second difference of the position at the 50 kHz rate, in 2^-20 code per cycle squared,
// for profiles 1 to 4 and each of the period's segments
function automatic logic signed [PROFILE_STEP_BITS-1:0] profile_step(input logic [2:0] profile,
                                                                   input logic [7:0] segment);
    case ({profile, segment})
        {3'd1, 8'd0}: profile_step = 16'sd5;
        {3'd1, 8'd1}: profile_step = -16'sd5;
        {3'd1, 8'd2}: profile_step = 16'sd0;
        {3'd1, 8'd3}: profile_step = 16'sd0;
        {3'd1, 8'd4}: profile_step = 16'sd0;
        {3'd1, 8'd5}: profile_step = 16'sd0;
        {3'd1, 8'd6}: profile_step = 16'sd0;
        {3'd1, 8'd7}: profile_step = 16'sd0;
        {3'd2, 8'd0}: profile_step = 16'sd0;
        {3'd2, 8'd1}: profile_step = 16'sd0;
        {3'd2, 8'd2}: profile_step = 16'sd0;
        {3'd2, 8'd3}: profile_step = 16'sd0;
        {3'd2, 8'd4}: profile_step = 16'sd0;
        {3'd2, 8'd5}: profile_step = 16'sd0;
        {3'd2, 8'd6}: profile_step = 16'sd0;
        {3'd2, 8'd7}: profile_step = 16'sd0;
        {3'd3, 8'd0}: profile_step = 16'sd1;
        {3'd3, 8'd1}: profile_step = 16'sd2;
        {3'd3, 8'd2}: profile_step = 16'sd3;
        {3'd3, 8'd3}: profile_step = 16'sd4;
        {3'd3, 8'd4}: profile_step = -16'sd4;
        {3'd3, 8'd5}: profile_step = -16'sd3;
        {3'd3, 8'd6}: profile_step = -16'sd2;
        {3'd3, 8'd7}: profile_step = -16'sd1;
        {3'd4, 8'd0}: profile_step = 16'sd0;
        {3'd4, 8'd1}: profile_step = 16'sd0;
        {3'd4, 8'd2}: profile_step = 16'sd0;
        {3'd4, 8'd3}: profile_step = 16'sd0;
        {3'd4, 8'd4}: profile_step = 16'sd0;
        {3'd4, 8'd5}: profile_step = 16'sd0;
        {3'd4, 8'd6}: profile_step = 16'sd40000;
        {3'd4, 8'd7}: profile_step = -16'sd40000;
        default: profile_step = '0;
    endcase
endfunction
