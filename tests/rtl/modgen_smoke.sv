// Smoke test of the generator: span and step at every rate, the walk to code 0, the freeze and the tables.
`timescale 1ns / 1ps

module modgen_smoke;

    localparam int WALK_CYCLES = 7;
    localparam int RAMP_LATENCY = 2;
    localparam int TABLE_STEP_BOUND = 20;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       ramp = 1'b0;
    logic [1:0] rate = 2'd0;
    logic [7:0] hold_code = 8'd0;
    logic [2:0] profile = 3'd0;
    logic [7:0] code;
    int         passed = 0;
    int         failures = 0;

    modgen dut (.*);

    always #5 clk = ~clk;

    task automatic check(input bit ok, input string message);
        if (ok) begin
            passed++;
            $display("%s", message);
        end else begin
            failures++;
            $display("FAIL %s", message);
        end
    endtask

    // reset with the given pins, then release on a clock
    task automatic restart(input logic [1:0] rate_word, input logic [7:0] held, input logic ramp_level,
                           input logic [2:0] profile_word = 3'd0);
        rst_n = 1'b0;
        rate = rate_word;
        hold_code = held;
        ramp = ramp_level;
        profile = profile_word;
        repeat (3) @(posedge clk);
        #1 rst_n = 1'b1;
        repeat (2) @(posedge clk);
        #1;
    endtask

    task automatic run_rate(input logic [1:0] rate_word, input int quarter, input int step_bound);
        int low;
        int high;
        int largest_step;
        int previous;
        restart(rate_word, 8'd0, 1'b1);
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
        check(low == 0 && high == 255 && code === 8'd0 && largest_step <= step_bound,
              $sformatf("rate %0d: code spans %0d to %0d, ends at %0d, largest step %0d (bound %0d)",
                        rate_word, low, high, code, largest_step, step_bound));
    endtask

    // from a held code with ramp high, one code down every WALK_CYCLES cycles
    task automatic run_walk(input logic [7:0] held);
        int since_change;
        int steps;
        int wrong_pace;
        int wrong_step;
        int previous;
        restart(2'd3, held, 1'b1);
        previous = code;
        since_change = 0;
        steps = 0;
        wrong_pace = 0;
        wrong_step = 0;
        repeat ((int'(held) + 1) * WALK_CYCLES) begin
            if (code == 8'd0) break;
            @(posedge clk);
            #1;
            since_change++;
            if (code != 8'(previous)) begin
                if (int'(code) != previous - 1) wrong_step++;
                if (since_change != WALK_CYCLES) wrong_pace++;
                since_change = 0;
                steps++;
                previous = code;
            end
        end
        check(code == 8'd0 && steps == int'(held) && wrong_pace == 0 && wrong_step == 0,
              $sformatf("walk from %0d: %0d steps to code %0d, %0d off the %0d-cycle pace, %0d not one code",
                        held, steps, code, wrong_pace, WALK_CYCLES, wrong_step));
    endtask

    // ramp acts two edges late both when dropped and when raised, so the frozen run still
    // follows the unfrozen one with the freeze cut out. Pins other than ramp are ignored
    // outside reset.
    task automatic run_freeze();
        localparam int LENGTH = 400;
        localparam int FREEZE_AT = 130;
        localparam int FREEZE_CYCLES = 37;
        logic [7:0] reference [LENGTH];
        logic [7:0] frozen;
        int mismatches;
        int moved;
        int index;

        restart(2'd3, 8'd0, 1'b1);
        for (index = 0; index < LENGTH; index++) begin
            reference[index] = code;
            @(posedge clk);
            #1;
        end

        restart(2'd3, 8'd0, 1'b1);
        mismatches = 0;
        moved = 0;
        for (index = 0; index < LENGTH; index++) begin
            if (code !== reference[index]) mismatches++;
            if (index == FREEZE_AT) begin
                ramp = 1'b0;
                rate = 2'd0;
                hold_code = 8'd200;
                repeat (RAMP_LATENCY) begin
                    @(posedge clk);
                    #1;
                    index++;
                    if (code !== reference[index]) mismatches++;
                end
                frozen = code;
                for (int cycle = 0; cycle < FREEZE_CYCLES; cycle++) begin
                    if (cycle == FREEZE_CYCLES - RAMP_LATENCY) ramp = 1'b1;
                    @(posedge clk);
                    #1;
                    if (code !== frozen) moved++;
                end
            end
            @(posedge clk);
            #1;
        end
        check(mismatches == 0 && moved == 0,
              $sformatf("freeze for %0d cycles at code %0d: %0d cycles moved, %0d codes off the unfrozen run",
                        FREEZE_CYCLES, frozen, moved, mismatches));
    endtask

    // profiles 1 to 4 at 500 kHz: every code known, code 0 at each lower vertex
    task automatic run_tables();
        int unknown;
        int off_vertex;
        int largest_step;
        int previous;
        int change;
        unknown = 0;
        off_vertex = 0;
        largest_step = 0;
        for (int profile_word = 1; profile_word <= 4; profile_word++) begin
            restart(2'd3, 8'd0, 1'b1, 3'(profile_word));
            previous = 0;
            for (int step = 1; step <= 400; step++) begin
                @(posedge clk);
                #1;
                if ($isunknown(code)) begin
                    unknown++;
                end else begin
                    change = int'(code) > previous ? int'(code) - previous : previous - int'(code);
                    if (change > largest_step) largest_step = change;
                    previous = code;
                end
                if (step % 200 == 0 && code !== 8'd0) off_vertex++;
            end
        end
        check(unknown == 0 && off_vertex == 0 && largest_step <= TABLE_STEP_BOUND,
              $sformatf("tables at rate 3: %0d unknown codes, %0d vertices off code 0, largest step %0d (bound %0d)",
                        unknown, off_vertex, largest_step, TABLE_STEP_BOUND));
    endtask

    initial begin
        run_rate(2'd0, 500, 1);
        run_rate(2'd1, 250, 2);
        run_rate(2'd2, 100, 3);
        run_rate(2'd3, 50, 6);
        run_walk(8'd20);
        run_walk(8'd255);
        run_freeze();
        run_tables();
        $display("%0d passed, %0d failed", passed, failures);
        $finish;
    end

endmodule
