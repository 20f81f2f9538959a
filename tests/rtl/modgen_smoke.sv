// Smoke test: the code spans 0 to 255 once per half period at every rate.
`timescale 1ns / 1ps

module modgen_smoke;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       ramp = 1'b0;
    logic [1:0] rate = 2'd0;
    logic [7:0] hold_code = 8'd0;
    logic [7:0] code;
    int         failures = 0;

    modgen dut (.*);

    always #5 clk = ~clk;

    task automatic run_rate(input logic [1:0] rate_word, input int quarter, input int step_bound);
        int low;
        int high;
        int largest_step;
        int previous;
        rst_n = 1'b0;
        rate = rate_word;
        ramp = 1'b1;
        repeat (3) @(posedge clk);
        #1 rst_n = 1'b1;
        repeat (2) @(posedge clk);
        #1;
        low = code;
        high = code;
        previous = code;
        largest_step = 0;
        repeat (8 * quarter) begin
            @(posedge clk);
            #1;
            if (int'(code) < low) low = code;
            if (int'(code) > high) high = code;
            if (int'(code) - previous > largest_step) largest_step = int'(code) - previous;
            if (previous - int'(code) > largest_step) largest_step = previous - int'(code);
            previous = code;
        end
        if (low != 0 || high != 255 || code !== 8'd0 || largest_step > step_bound) begin
            $display("FAIL rate %0d: code spans %0d to %0d, ends at %0d, largest step %0d",
                     rate_word, low, high, code, largest_step);
            failures++;
        end else begin
            $display("rate %0d: code spans %0d to %0d, largest step %0d", rate_word, low, high, largest_step);
        end
    endtask

    initial begin
        run_rate(2'd0, 500, 1);
        run_rate(2'd1, 250, 2);
        run_rate(2'd2, 125, 3);
        run_rate(2'd3, 100, 4);
        $display("%0d passed, %0d failed", 4 - failures, failures);
        $finish;
    end

endmodule
