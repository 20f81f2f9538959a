// The generator's netlist in ramp mode at 50 kHz: its code every cycle, and one whole
// modulation period of switching activity for the power report.
`timescale 1ns / 1ps

module modgen_activity;

    localparam int SETTLE_CYCLES = 100;
    localparam int PERIOD_CYCLES = 2000;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       ramp = 1'b1;
    logic [1:0] rate = 2'd0;
    logic [7:0] hold_code = 8'd0;
    logic [2:0] profile = 3'd0;
    logic [7:0] code;

    modgen dut (.*);

    always #5 clk = ~clk;

    // same start as the twin's: the first step is on the third edge after release
    initial begin
        repeat (3) @(posedge clk);
        #1 rst_n = 1'b1;
        repeat (2) @(posedge clk);

        repeat (SETTLE_CYCLES) begin
            @(posedge clk);
            #1 $display("code %0d", code);
        end

        $dumpfile("activity.vcd");
        $dumpvars(0, dut);
        repeat (PERIOD_CYCLES) begin
            @(posedge clk);
            #1 $display("code %0d", code);
        end
        $dumpoff;
        $display("activity done");
        $finish;
    end

endmodule
