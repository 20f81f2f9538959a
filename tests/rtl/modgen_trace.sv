// Code of every cycle after reset, for the Python twin's test.
`timescale 1ns / 1ps

module modgen_trace;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       ramp = 1'b1;
    logic [1:0] rate;
    logic [7:0] hold_code;
    logic [2:0] profile;
    logic [7:0] code;
    int         cycles;

    modgen dut (.*);

    always #5 clk = ~clk;

    initial begin
        if (!$value$plusargs("rate=%d", rate)) $fatal(1, "no +rate");
        if (!$value$plusargs("hold=%d", hold_code)) $fatal(1, "no +hold");
        if (!$value$plusargs("profile=%d", profile)) $fatal(1, "no +profile");
        if (!$value$plusargs("cycles=%d", cycles)) $fatal(1, "no +cycles");
        repeat (3) @(posedge clk);
        #1 rst_n = 1'b1;

        // the generator's first step is on the third edge after release
        repeat (2) @(posedge clk);
        repeat (cycles) begin
            @(posedge clk);
            #1 $display("code %0d", code);
        end
        $display("trace done");
        $finish;
    end

endmodule
