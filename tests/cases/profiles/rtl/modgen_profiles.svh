// Tables in the format of rtl/modgen_profiles.svh, written for tests/test_modgen_twin.py

localparam int PROFILE_SEGMENTS = 20;
localparam int PROFILE_STEP_BITS = 16;

// Second difference of the position at the 50 kHz rate, in 2^-20 code per cycle squared,
// for profiles 1 to 4 and each of the period's segments
function automatic logic signed [PROFILE_STEP_BITS-1:0] profile_step(input logic [2:0] profile,
                                                                   input logic [7:0] segment);
    case ({profile, segment})
        {3'd1, 8'd0}: profile_step = 16'sd1070;
        {3'd1, 8'd1}: profile_step = 16'sd1070;
        {3'd1, 8'd2}: profile_step = 16'sd1070;
        {3'd1, 8'd3}: profile_step = 16'sd1070;
        {3'd1, 8'd4}: profile_step = 16'sd1070;
        {3'd1, 8'd5}: profile_step = -16'sd1070;
        {3'd1, 8'd6}: profile_step = -16'sd1070;
        {3'd1, 8'd7}: profile_step = -16'sd1070;
        {3'd1, 8'd8}: profile_step = -16'sd1070;
        {3'd1, 8'd9}: profile_step = -16'sd1070;
        {3'd1, 8'd10}: profile_step = -16'sd1070;
        {3'd1, 8'd11}: profile_step = -16'sd1070;
        {3'd1, 8'd12}: profile_step = -16'sd1070;
        {3'd1, 8'd13}: profile_step = -16'sd1070;
        {3'd1, 8'd14}: profile_step = -16'sd1070;
        {3'd1, 8'd15}: profile_step = 16'sd1070;
        {3'd1, 8'd16}: profile_step = 16'sd1070;
        {3'd1, 8'd17}: profile_step = 16'sd1070;
        {3'd1, 8'd18}: profile_step = 16'sd1070;
        {3'd1, 8'd19}: profile_step = 16'sd1070;
        {3'd2, 8'd0}: profile_step = 16'sd3000;
        {3'd2, 8'd1}: profile_step = 16'sd0;
        {3'd2, 8'd2}: profile_step = -16'sd1500;
        {3'd2, 8'd3}: profile_step = -16'sd1500;
        {3'd2, 8'd4}: profile_step = 16'sd0;
        {3'd2, 8'd5}: profile_step = 16'sd0;
        {3'd2, 8'd6}: profile_step = 16'sd0;
        {3'd2, 8'd7}: profile_step = 16'sd0;
        {3'd2, 8'd8}: profile_step = 16'sd400;
        {3'd2, 8'd9}: profile_step = -16'sd400;
        {3'd2, 8'd10}: profile_step = 16'sd0;
        {3'd2, 8'd11}: profile_step = 16'sd0;
        {3'd2, 8'd12}: profile_step = 16'sd0;
        {3'd2, 8'd13}: profile_step = 16'sd0;
        {3'd2, 8'd14}: profile_step = 16'sd0;
        {3'd2, 8'd15}: profile_step = -16'sd800;
        {3'd2, 8'd16}: profile_step = 16'sd800;
        {3'd2, 8'd17}: profile_step = 16'sd0;
        {3'd2, 8'd18}: profile_step = 16'sd0;
        {3'd2, 8'd19}: profile_step = 16'sd0;
        {3'd3, 8'd0}: profile_step = -16'sd674;
        {3'd3, 8'd1}: profile_step = 16'sd1882;
        {3'd3, 8'd2}: profile_step = -16'sd1383;
        {3'd3, 8'd3}: profile_step = -16'sd383;
        {3'd3, 8'd4}: profile_step = 16'sd666;
        {3'd3, 8'd5}: profile_step = -16'sd1803;
        {3'd3, 8'd6}: profile_step = -16'sd1704;
        {3'd3, 8'd7}: profile_step = 16'sd1363;
        {3'd3, 8'd8}: profile_step = 16'sd194;
        {3'd3, 8'd9}: profile_step = -16'sd1615;
        {3'd3, 8'd10}: profile_step = -16'sd503;
        {3'd3, 8'd11}: profile_step = 16'sd387;
        {3'd3, 8'd12}: profile_step = -16'sd1763;
        {3'd3, 8'd13}: profile_step = 16'sd1726;
        {3'd3, 8'd14}: profile_step = 16'sd78;
        {3'd3, 8'd15}: profile_step = -16'sd1121;
        {3'd3, 8'd16}: profile_step = -16'sd1847;
        {3'd3, 8'd17}: profile_step = -16'sd1648;
        {3'd3, 8'd18}: profile_step = -16'sd224;
        {3'd3, 8'd19}: profile_step = -16'sd288;
        {3'd4, 8'd0}: profile_step = 16'sd20000;
        {3'd4, 8'd1}: profile_step = -16'sd20000;
        {3'd4, 8'd2}: profile_step = 16'sd0;
        {3'd4, 8'd3}: profile_step = 16'sd0;
        {3'd4, 8'd4}: profile_step = 16'sd0;
        {3'd4, 8'd5}: profile_step = 16'sd0;
        {3'd4, 8'd6}: profile_step = 16'sd0;
        {3'd4, 8'd7}: profile_step = 16'sd0;
        {3'd4, 8'd8}: profile_step = -16'sd20000;
        {3'd4, 8'd9}: profile_step = 16'sd20000;
        {3'd4, 8'd10}: profile_step = 16'sd0;
        {3'd4, 8'd11}: profile_step = 16'sd0;
        {3'd4, 8'd12}: profile_step = 16'sd0;
        {3'd4, 8'd13}: profile_step = 16'sd0;
        {3'd4, 8'd14}: profile_step = 16'sd0;
        {3'd4, 8'd15}: profile_step = 16'sd0;
        {3'd4, 8'd16}: profile_step = 16'sd0;
        {3'd4, 8'd17}: profile_step = 16'sd0;
        {3'd4, 8'd18}: profile_step = 16'sd0;
        {3'd4, 8'd19}: profile_step = 16'sd0;
        default: profile_step = '0;
    endcase
endfunction
