// Reset test of the generator: the code must be known from the moment rst_n is asserted.
`timescale 1ns / 1ps

module modgen_reset;

    localparam int IN_RESET = 4;
    localparam int AFTER_RELEASE = 300;
    localparam int WATCHDOG_CYCLES = 20000;

    // every pin but the clock starts unknown, as at power-up
    logic       clk = 1'b0;
    logic       rst_n;
    logic       ramp;
    logic [1:0] rate;
    logic [7:0] hold_code;
    logic [2:0] profile;
    logic [7:0] code;

    bit armed = 1'b0;
    int samples = 0;
    int events = 0;
    int unknown_outputs = 0;
    int reset_checks = 0;
    int reset_mismatches = 0;
    int resets = 0;
    int from_unknown = 0;

    modgen dut (.*);

    always #5 clk = ~clk;

    // every change of the code while armed, glitches included
    always @(code) begin
        if (armed) begin
            events++;
            if ($isunknown(code)) unknown_outputs++;
        end
    end

    // sampled every nanosecond, half-way between clock edges and the steps below
    initial begin
        #0.5;
        forever begin
            if (armed) begin
                samples++;
                if ($isunknown(code)) unknown_outputs++;
                if (rst_n === 1'b0) begin
                    reset_checks++;
                    if (code !== hold_code) reset_mismatches++;
                end
            end
            #1;
        end
    end

    // Assert reset between clock edges with known pins. Arming waits 1 ps so that the
    // zero-time ordering of the pin changes is not counted.
    task automatic reset_with(input logic [1:0] rate_word, input logic [7:0] held, input logic ramp_level,
                              input logic [2:0] profile_word);
        @(posedge clk);
        #2;
        rst_n = 1'b0;
        rate = rate_word;
        hold_code = held;
        ramp = ramp_level;
        profile = profile_word;
        #0.001;
        armed = 1'b1;
        resets++;
        repeat (IN_RESET) @(negedge clk);
        rst_n = 1'b1;
        repeat (AFTER_RELEASE) @(negedge clk);
    endtask

    // Reset entered with every other pin unknown, so the clocked reset loads unknowns into
    // the generator, then the pins settle and the reset goes on as usual.
    task automatic reset_from_unknown(input logic rst_level, input logic [1:0] rate_word,
                                      input logic [7:0] held, input logic ramp_level,
                                      input logic [2:0] profile_word);
        @(negedge clk);
        armed = 1'b0;
        rst_n = rst_level;
        ramp = 1'bx;
        rate = 2'bxx;
        hold_code = 8'hxx;
        profile = 3'bxxx;
        repeat (3) @(negedge clk);
        rst_n = 1'b0;
        repeat (3) @(negedge clk);
        from_unknown++;
        reset_with(rate_word, held, ramp_level, profile_word);
    endtask

    initial begin
        repeat (WATCHDOG_CYCLES) @(posedge clk);
        $fatal(1, "watchdog: the reset test did not finish within %0d cycles", WATCHDOG_CYCLES);
    end

    initial begin
        // power-up with every pin unknown
        repeat (4) @(negedge clk);
        reset_with(2'd0, 8'd90, 1'b1, 3'd0);

        // each rate with ramp high and low
        for (int rate_word = 0; rate_word < 4; rate_word++) begin
            reset_with(2'(rate_word), 8'(37 * rate_word + 1), 1'b1, 3'(rate_word + 1));
            reset_with(2'(rate_word), 8'(255 - 60 * rate_word), 1'b0, 3'(7 - rate_word));
            reset_with(2'(rate_word), 8'd0, 1'b1, 3'(2 * rate_word));
        end

        // reset entered while the pins, and rst_n too, were unknown
        reset_from_unknown(1'b0, 2'd3, 8'd255, 1'b1, 3'd3);
        reset_from_unknown(1'bx, 2'd1, 8'd128, 1'b0, 3'd0);
        reset_from_unknown(1'bx, 2'd2, 8'd0, 1'b1, 3'd4);

        armed = 1'b0;
        $display("resets: %0d, %0d of them entered with unknown pins", resets, from_unknown + 1);
        $display("code sampled %0d times and changed %0d times while armed", samples, events);
        $display("in reset: %0d samples against hold_code, %0d mismatched", reset_checks, reset_mismatches);
        $display("reset_mismatches = %0d", reset_mismatches);
        $display("unknown_outputs = %0d", unknown_outputs);
        $display("modgen_reset finished");
        $finish;
    end

endmodule
