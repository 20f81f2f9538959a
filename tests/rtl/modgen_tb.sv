// Self-checking testbench of the modulation generator against its own reference model.
`timescale 1ns / 1ps

module modgen_tb;

    // table data only; the model sums the tables itself
    `include "modgen_profiles.svh"

    // reference profile, in codes of 2^-FRACTION
    localparam int     FRACTION = 20;
    localparam longint STEP_BASE = 1070;
    localparam int     WALK_CYCLES = 7;
    localparam longint TOP = 64'sd256 <<< FRACTION;
    localparam int     LONGEST_PERIOD = 2000;

    // A designed profile may slope by up to 2 codes a cycle at 50 kHz, and ten times that at
    // 500 kHz, where the table steps are scaled by 100 on a tenth of the segment length.
    localparam int TABLE_SLOPE_CODES = 2;

    // delay law and bias filter for the period bound
    localparam real CYCLE_NS = 10.0;
    // The smallest lag from the DAC current to a starving gate that the model bench's AC
    // runs found (fast, code 0, NMOS side). At 100 ns the profile's own 1-LSB steps reach
    // 10.34 ps a cycle, and the bound holds from about 133 ns up.
    localparam real FILTER_NS = 138.0;
    localparam real PROFILE_RANGE_PS = 5000.0;
    localparam real WALK_RANGE_PS = 6000.0;
    localparam real PERIOD_BOUND_PS = 10.0;

    // ramp synchronizer, and ramp changes placed this close to a rising edge
    localparam int  RAMP_LATENCY = 2;
    // A profile set ahead of edge N leaves the synchronizer at edge N + 1 and is accepted
    // at N + 3, once the next sample agrees.
    localparam int  PROFILE_LATENCY = 3;
    localparam int  CHANGE_TAIL = 200;
    localparam real EDGE_MARGIN_NS = 0.1;
    localparam int  EDGE_WINDOW = 6;
    localparam int  EDGE_PAUSE = 4;

    localparam int unsigned SEED = 32'h2f6b_91c3;
    localparam int WATCHDOG_CYCLES = 1000000;
    localparam int REPORTED = 5;

    // check groups
    localparam int MODEL = 0;
    localparam int SPAN = 1;
    localparam int RANGE = 2;
    localparam int STEP = 3;
    localparam int WALK = 4;
    localparam int RATE = 5;
    localparam int PERIOD = 6;
    localparam int UPSET = 7;
    localparam int LATENCY = 8;
    localparam int PROFILE = 9;
    localparam int CHANGE = 10;
    localparam int GLITCH = 11;
    localparam int COVERAGE = 12;
    localparam int GROUPS = 13;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       ramp = 1'b0;
    logic [1:0] rate = 2'd0;
    logic [7:0] hold_code = 8'd0;
    logic [2:0] profile = 3'd0;
    logic [7:0] code;

    modgen dut (.*);

    always #5 clk = ~clk;

    int checks [GROUPS];
    int failed [GROUPS];
    int ramp_toggles = 0;
    int hold_changes = 0;
    int rate_changes = 0;
    int profile_changes = 0;
    int profile_glitches = 0;
    real profile_peak_ps = 0.0;
    real walk_peak_ps = 0.0;

    // model state: release and ramp synchronizers, pins read in reset, ramp-high cycles since release
    int     model_sync = 0;
    bit [1:0] model_ramp_sync = 2'b00;
    int     model_hold = 0;
    int     model_rate = 0;
    longint model_ramp_cycles = 0;

    // model of the profile pin: synchronizer, last sample, accepted and playing profile
    int     model_profile_sync [2] = '{0, 0};
    int     model_profile_seen = 0;
    int     model_profile_accepted = 0;
    int     model_profile_active = 0;

    // position after k steps of each table profile, summed from the tables below
    longint table_position [5][4][LONGEST_PERIOD];

    // one entry per running cycle, with negative steps during the walk
    bit     checking = 1'b0;
    int     trace_code [$];
    longint trace_steps [$];
    longint trace_position [$];
    int     trace_active [$];
    int     trace_accepted [$];

    // upset window, from the injected cycle to the next lower vertex
    bit     upset_open = 1'b0;
    longint upset_from = 0;
    longint upset_until = 0;
    int     departures = 0;

    int unsigned random_state = SEED;

    function automatic int random_below(input int limit);
        random_state = random_state * 32'd1664525 + 32'd1013904223;
        return int'((random_state >> 8) % limit);
    endfunction

    // count a check; true when its failure should be printed
    function automatic bit report(input int group, input bit ok);
        checks[group]++;
        if (ok) return 1'b0;
        failed[group]++;
        return failed[group] <= REPORTED;
    endfunction

    // reference model

    function automatic longint quarter_cycles(input int rate_word);
        case (rate_word)
            0:       return 500;
            1:       return 250;
            2:       return 100;
            default: return 50;
        endcase
    endfunction

    function automatic longint slope_step(input int rate_word);
        longint ratio;
        ratio = 500 / quarter_cycles(rate_word);
        return STEP_BASE * ratio * ratio;
    endfunction

    function automatic bit is_table(input int profile_word);
        return profile_word >= 1 && profile_word <= 4;
    endfunction

    // Each step adds the slope of the cycles before it to the position, and then the
    // segment's step, scaled like the triangle's, to the slope.
    task automatic sum_tables();
        longint period;
        longint length;
        longint scale;
        longint position;
        longint slope;
        for (int profile_word = 1; profile_word <= 4; profile_word++) begin
            for (int rate_word = 0; rate_word < 4; rate_word++) begin
                period = 4 * quarter_cycles(rate_word);
                length = period / PROFILE_SEGMENTS;
                scale = slope_step(rate_word) / STEP_BASE;
                position = 0;
                slope = 0;
                for (longint k = 0; k < period; k++) begin
                    table_position[profile_word][rate_word][k] = position;
                    position += slope;
                    slope += scale * longint'(profile_step(3'(profile_word), 8'(k / length)));
                end
            end
        end
    endtask

    // code steps a cycle allowed at a rate
    function automatic int step_bound(input int profile_word, input int rate_word);
        if (is_table(profile_word))
            return TABLE_SLOPE_CODES * 500 / int'(quarter_cycles(rate_word));
        case (rate_word)
            0:       return 1;
            1:       return 2;
            2:       return 3;
            default: return 6;
        endcase
    endfunction

    // The slope is a triangle of period 4N starting at 0 at the lower vertex, so the position
    // after k cycles is a parabola about the nearer vertex. The position of a cycle includes
    // the slope of the cycles before it only, which is where the k - 1 and k + 1 come from.
    function automatic longint profile_position(input int rate_word, input longint steps);
        longint n;
        longint s;
        longint k;
        n = quarter_cycles(rate_word);
        s = slope_step(rate_word);
        k = steps % (4 * n);
        if (k <= n)          return s * k * (k - 1) / 2;
        else if (k <= 2 * n) return s * n * n - s * (2 * n - k) * (2 * n - k + 1) / 2;
        else if (k <= 3 * n) return s * n * n - s * (k - 2 * n) * (k - 2 * n - 1) / 2;
        else                 return s * (4 * n - k) * (4 * n - k + 1) / 2;
    endfunction

    // profiles 5 to 7 play the triangle
    function automatic longint model_position(input int profile_word, input int rate_word,
                                              input longint steps);
        if (!is_table(profile_word)) return profile_position(rate_word, steps);
        return table_position[profile_word][rate_word][steps % (4 * quarter_cycles(rate_word))];
    endfunction

    function automatic int saturate(input longint position);
        longint whole;
        whole = position >>> FRACTION;
        if (whole < 0) return 0;
        if (whole > 255) return 255;
        return int'(whole);
    endfunction

    function automatic bit model_running();
        return rst_n === 1'b1 && model_sync == 2;
    endfunction

    function automatic longint model_steps();
        return model_ramp_cycles - longint'(WALK_CYCLES * model_hold);
    endfunction

    function automatic int expected_code();
        if (!model_running()) return int'(hold_code);
        if (model_steps() < 0) return model_hold - int'(model_ramp_cycles / WALK_CYCLES);
        return saturate(model_position(model_profile_active, model_rate, model_steps()));
    endfunction

    // The model reads the pins at the rising edge, and the comparison waits 2 ns for the
    // generator's outputs to settle. hold_code, rate and profile are still read on the two
    // edges after rst_n rises, because the generator releases its reset through a two-stage
    // synchronizer. ramp passes two more stages, cleared in reset, so a step follows the
    // ramp level read two edges earlier. profile passes two stages too, and a sample that
    // equals the one before is accepted. The accepted profile starts to play at the next
    // lower vertex, which is the step that completes a period.
    always @(posedge clk) begin
        int pin;
        pin = int'(profile);
        if (rst_n !== 1'b1) begin
            model_sync = 0;
            model_ramp_sync = 2'b00;
            model_profile_sync = '{0, 0};
            model_profile_seen = pin;
            model_profile_accepted = pin;
            model_profile_active = pin;
        end else begin
            if (model_sync < 2) begin
                model_hold = int'(hold_code);
                model_rate = int'(rate);
                model_ramp_cycles = 0;
                model_sync++;
                model_profile_seen = pin;
                model_profile_accepted = pin;
                model_profile_active = pin;
            end else begin
                if (model_ramp_sync[1]) begin
                    model_ramp_cycles++;
                    if (model_steps() > 0 && model_steps() % (4 * quarter_cycles(model_rate)) == 0)
                        model_profile_active = model_profile_accepted;
                end
                if (model_profile_sync[1] == model_profile_seen)
                    model_profile_accepted = model_profile_seen;
                model_profile_seen = model_profile_sync[1];
            end
            model_ramp_sync = {model_ramp_sync[0], ramp === 1'b1};
            model_profile_sync[1] = model_profile_sync[0];
            model_profile_sync[0] = pin;
        end
        #2 check_cycle();
    end

    function automatic bit in_upset();
        return upset_open && model_running() && model_steps() > upset_from
               && model_steps() < upset_until;
    endfunction

    task automatic check_cycle();
        int expected;
        if (!checking) return;
        expected = expected_code();
        if (in_upset()) begin
            if (code !== 8'(expected)) departures++;
        end else if (report(MODEL, code === 8'(expected)))
            $display("FAIL at %0d ns: code %0d, model %0d (hold %0d, rate %0d, %0d ramp cycles)",
                     $time, code, expected, model_hold, model_rate, model_ramp_cycles);
        if (model_running()) begin
            if (report(PROFILE, dut.profile_active === 3'(model_profile_active)
                                && dut.profile_accepted === 3'(model_profile_accepted)))
                $display("FAIL at %0d ns: profile %0d playing and %0d accepted, model %0d and %0d",
                         $time, dut.profile_active, dut.profile_accepted, model_profile_active,
                         model_profile_accepted);
            trace_code.push_back($isunknown(code) ? -1 : int'(code));
            trace_steps.push_back(model_steps());
            trace_position.push_back(model_steps() < 0 ? 0
                                     : model_position(model_profile_active, model_rate, model_steps()));
            trace_active.push_back($isunknown(dut.profile_active) ? -1 : int'(dut.profile_active));
            trace_accepted.push_back($isunknown(dut.profile_accepted) ? -1 : int'(dut.profile_accepted));
        end
    endtask

    // stimulus

    task automatic cycles(input int count);
        repeat (count) @(negedge clk);
    endtask

    // reset with the given pins, release, and wait out the release synchronizer
    task automatic restart(input int rate_word, input int held, input bit ramp_level,
                           input int profile_word);
        @(negedge clk);
        checking = 1'b1;
        rst_n = 1'b0;
        rate = 2'(rate_word);
        hold_code = 8'(held);
        ramp = ramp_level;
        profile = 3'(profile_word);
        cycles(3);
        trace_code.delete();
        trace_steps.delete();
        trace_position.delete();
        trace_active.delete();
        trace_accepted.delete();
        rst_n = 1'b1;
        cycles(2);
    endtask

    // index of the trace entry at a step, or -1
    function automatic int entry_at(input longint steps);
        for (int index = 0; index < trace_steps.size(); index++)
            if (trace_steps[index] == steps) return index;
        return -1;
    endfunction

    // trace analysis

    // first entry after the walk where the profile leaves code 0
    function automatic int profile_start();
        for (int index = 0; index < trace_code.size(); index++)
            if (trace_steps[index] > 0 && trace_code[index] != 0) return index;
        return trace_code.size();
    endfunction

    // Each cycle's code sets the starving current I = 510 - c, the bias filter smooths the
    // current, and the line delay is K / I_f. The first entry's code is taken as settled.
    task automatic judge_period(input int first, input int last, input real range_ps, input bit walk);
        real a;
        real scale;
        real filtered;
        real previous;
        real delay;
        real change;
        real largest;
        int  level;
        int  over;
        a = $exp(-CYCLE_NS / FILTER_NS);
        scale = range_ps * 510.0;
        level = trace_code[first] < 0 ? 0 : trace_code[first];
        filtered = 510.0 - level;
        previous = scale / filtered;
        largest = 0.0;
        over = 0;
        for (int index = first + 1; index < last; index++) begin
            if (trace_code[index] >= 0) level = trace_code[index];
            filtered = a * filtered + (1.0 - a) * (510.0 - level);
            delay = scale / filtered;
            change = delay - previous;
            if (change < 0.0) change = -change;
            previous = delay;
            if (change > largest) largest = change;
            if (change > PERIOD_BOUND_PS) over++;
            if (report(PERIOD, change <= PERIOD_BOUND_PS))
                $display("FAIL period change %.3f ps at code %0d, %s at %.1f ns range (bound %.1f ps)",
                         change, level, walk ? "walk" : "profile", range_ps / 1000.0, PERIOD_BOUND_PS);
        end
        $display("period: %s at %.1f ns range from code %0d, %0d cycles, largest change %.3f ps, %0d over",
                 walk ? "walk" : "profile", range_ps / 1000.0, trace_code[first], last - first - 1,
                 largest, over);
        if (walk && largest > walk_peak_ps) walk_peak_ps = largest;
        if (!walk && largest > profile_peak_ps) profile_peak_ps = largest;
    endtask

    // the walk at the largest held range, and the 50 kHz profile at the trimmed range
    task automatic judge_periods(input int rate_word, input int held);
        int start;
        start = profile_start();
        if (held != 0 && start >= 2) judge_period(0, start, WALK_RANGE_PS, 1'b1);
        if (rate_word == 0) begin
            if (held != 0) start = start - 1;
            else start = 0;
            if (trace_code.size() - start >= 2)
                judge_period(start, trace_code.size(), PROFILE_RANGE_PS, 1'b0);
        end
    endtask

    // cases

    // Three whole periods from the vertex: span, saturation, step bound and period bound.
    // A table profile need not reach code 255 nor stay off the saturation, but it must
    // come back to code 0 each period.
    task automatic whole_periods(input int rate_word, input int profile_word);
        longint quarter;
        int bound;
        int low;
        int high;
        quarter = quarter_cycles(rate_word);
        bound = step_bound(profile_word, rate_word);
        restart(rate_word, 0, 1'b1, profile_word);
        cycles(int'(12 * quarter));

        for (int period = 0; period < 3; period++) begin
            low = 256;
            high = -1;
            for (int index = 0; index < trace_code.size(); index++) begin
                if (trace_steps[index] > 4 * quarter * period
                        && trace_steps[index] <= 4 * quarter * (period + 1)) begin
                    if (trace_code[index] < low) low = trace_code[index];
                    if (trace_code[index] > high) high = trace_code[index];
                end
            end
            if (report(SPAN, low == 0))
                $display("FAIL rate %0d, profile %0d, period %0d: lowest code %0d", rate_word,
                         profile_word, period, low);
            if (!is_table(profile_word) && report(SPAN, high == 255))
                $display("FAIL rate %0d, profile %0d, period %0d: highest code %0d", rate_word,
                         profile_word, period, high);
        end

        check_steps(rate_word, bound, $sformatf("profile %0d", profile_word));
        for (int index = 0; index < trace_code.size(); index++)
            if (!is_table(profile_word)
                    && report(RANGE, trace_position[index] >= 0 && trace_position[index] < TOP))
                $display("FAIL rate %0d, profile %0d: unsaturated position %0d codes", rate_word,
                         profile_word, trace_position[index] >>> FRACTION);

        judge_periods(rate_word, 0);
    endtask

    // every code known and within the step bound of the one before
    task automatic check_steps(input int rate_word, input int bound, input string what);
        int change;
        for (int index = 1; index < trace_code.size(); index++) begin
            change = trace_code[index] - trace_code[index - 1];
            if (change < 0) change = -change;
            if (report(STEP, trace_code[index] >= 0 && change <= bound))
                $display("FAIL rate %0d, %s: step of %0d codes at code %0d (bound %0d)",
                         rate_word, what, change, trace_code[index], bound);
        end
    endtask

    // ramp, hold_code and profile toggled at seeded random cycles; half of the profile
    // changes are one-cycle glitches of one bit
    task automatic random_toggles(input int rate_word, input int held, input bit ramp_level,
                                  input int length, input int odds);
        bit [2:0] restore;
        bit       glitching;
        glitching = 1'b0;
        restart(rate_word, held, ramp_level, random_below(8));
        repeat (length) begin
            @(negedge clk);
            if (glitching) begin
                profile = restore;
                glitching = 1'b0;
            end
            if (random_below(odds) == 0) begin
                ramp = !ramp;
                ramp_toggles++;
            end
            if (random_below(odds) == 0) begin
                hold_code = 8'(random_below(256));
                hold_changes++;
            end
            if (random_below(4 * odds) == 0) begin
                if (random_below(2) == 0) begin
                    profile = 3'(random_below(8));
                    profile_changes++;
                end else begin
                    restore = profile;
                    profile = profile ^ (3'd1 << random_below(3));
                    glitching = 1'b1;
                    profile_glitches++;
                end
            end
        end
        if (glitching) profile = restore;
        judge_periods(rate_word, held);
    endtask

    // from a held code with ramp high: one code down every WALK_CYCLES cycles, then the profile
    task automatic walk_from(input int held, input int rate_word, input int profile_word);
        int previous;
        int since_change;
        int steps;
        int wrong;
        int last;
        restart(rate_word, held, 1'b1, profile_word);
        cycles(WALK_CYCLES * held + int'(4 * quarter_cycles(rate_word)));

        previous = trace_code[0];
        since_change = 0;
        steps = 0;
        wrong = 0;
        last = 0;
        for (int index = 1; index < trace_code.size() && trace_steps[index] <= 0; index++) begin
            since_change++;
            if (trace_code[index] != previous) begin
                if (trace_code[index] != previous - 1 || since_change != WALK_CYCLES) wrong++;
                since_change = 0;
                steps++;
                previous = trace_code[index];
            end
            last = index;
        end
        if (report(WALK, trace_code[0] == held && steps == held && wrong == 0 && trace_code[last] == 0))
            $display("FAIL walk from %0d at rate %0d: %0d steps to code %0d, %0d off the %0d-cycle pace",
                     held, rate_word, steps, trace_code[last], wrong, WALK_CYCLES);

        judge_periods(rate_word, held);
    endtask

    // rate changed outside reset: the profile keeps the period of the rate read in reset
    task automatic rate_ignored(input int read_rate, input int other_rate);
        longint quarter;
        longint period;
        int top;
        int bottom;
        int repeats;
        quarter = quarter_cycles(read_rate);
        period = 4 * quarter;
        restart(read_rate, 0, 1'b1, 0);
        for (int cycle = 0; cycle < 3 * period; cycle++) begin
            @(negedge clk);
            if (cycle % 29 == 3) begin
                rate = 2'(other_rate);
                rate_changes++;
            end else if (cycle % 29 == 17) begin
                rate = 2'(random_below(4));
                rate_changes++;
            end
        end
        rate = 2'(read_rate);

        top = -1;
        bottom = -1;
        repeats = 0;
        for (int index = 0; index < trace_code.size(); index++) begin
            if (trace_steps[index] == 2 * quarter) top = trace_code[index];
            if (trace_steps[index] == period) bottom = trace_code[index];
            if (trace_steps[index] >= 1 && index + period < trace_code.size()) begin
                repeats++;
                if (report(RATE, trace_code[index + period] == trace_code[index]))
                    $display("FAIL rate %0d read, %0d applied: code %0d, one period earlier %0d",
                             read_rate, other_rate, trace_code[index + period], trace_code[index]);
            end
        end
        if (report(RATE, top == 255 && bottom == 0 && repeats > 0))
            $display("FAIL rate %0d read, %0d applied: code %0d at the upper vertex, %0d at the lower",
                     read_rate, other_rate, top, bottom);

        judge_periods(read_rate, 0);
    endtask

    // One bit of the slope register (its low or high part) is flipped from the testbench.
    // The code must leave the model before the next lower vertex, which shows that the upset
    // took, and follow the model exactly from that vertex on.
    task automatic slope_upset(input int rate_word, input int at_step, input int bit_index,
                               input int profile_word);
        longint period;
        int     model_failures;
        period = 4 * quarter_cycles(rate_word);
        restart(rate_word, 0, 1'b1, profile_word);
        cycles(at_step);

        model_failures = failed[MODEL];
        upset_from = at_step;
        upset_until = (at_step / period + 1) * period;
        departures = 0;
        upset_open = 1'b1;
        if (bit_index < 16) dut.slope_low[bit_index] = !dut.slope_low[bit_index];
        else dut.slope_high[bit_index - 16] = !dut.slope_high[bit_index - 16];
        cycles(int'(upset_until - at_step + 2 * period));
        upset_open = 1'b0;

        $display("slope upset: bit %0d at rate %0d, profile %0d, step %0d: %0d cycles off the model up to the vertex at step %0d",
                 bit_index, rate_word, profile_word, at_step, departures, upset_until);
        if (report(UPSET, departures > 0))
            $display("FAIL upset of slope bit %0d at rate %0d, step %0d: the code never left the model",
                     bit_index, rate_word, at_step);
        if (report(UPSET, failed[MODEL] == model_failures))
            $display("FAIL upset of slope bit %0d at rate %0d, step %0d: %0d cycles off the model outside the upset",
                     bit_index, rate_word, at_step, failed[MODEL] - model_failures);
    endtask

    // ramp is set to the new level EDGE_MARGIN_NS before or after rising edge N, starting
    // from the falling edge before N, and EDGE_WINDOW edges are watched. The codes must
    // follow the profile with the change acting at edge N + 2 when placed before and N + 3
    // when placed after, and at no other edge.
    task automatic ramp_near_edge(input int rate_word, input bit level, input bit after_edge);
        longint first;
        int     profile [EDGE_WINDOW + 1];
        int     seen [EDGE_WINDOW];
        int     matched;
        int     acting;
        int     wanted;
        bit     discriminates;
        bit     same;
        longint taken;
        string  codes;
        string  verdict;

        first = model_steps();
        discriminates = first >= 0;
        for (int index = 0; index <= EDGE_WINDOW; index++)
            profile[index] = saturate(profile_position(rate_word, first + index));
        for (int index = 1; index < EDGE_WINDOW; index++)
            if ((profile[index + 1] - profile[index]) * (profile[1] - profile[0]) <= 0)
                discriminates = 1'b0;

        if (!after_edge) #(CYCLE_NS / 2.0 - EDGE_MARGIN_NS) ramp = level;
        for (int edge_index = 0; edge_index < EDGE_WINDOW; edge_index++) begin
            @(posedge clk);
            if (after_edge && edge_index == 0) #(EDGE_MARGIN_NS) ramp = level;
            #1 seen[edge_index] = $isunknown(code) ? -1 : int'(code);
        end
        ramp_toggles++;

        matched = 0;
        acting = -1;
        for (int latency = 0; latency < EDGE_WINDOW; latency++) begin
            same = 1'b1;
            for (int edge_index = 0; edge_index < EDGE_WINDOW; edge_index++) begin
                if (level) taken = edge_index + 1 - latency < 0 ? 0 : edge_index + 1 - latency;
                else       taken = edge_index + 1 < latency ? edge_index + 1 : latency;
                if (seen[edge_index] != profile[taken]) same = 1'b0;
            end
            if (same) begin
                matched++;
                acting = latency;
            end
        end
        wanted = after_edge ? RAMP_LATENCY + 1 : RAMP_LATENCY;
        codes = "";
        for (int edge_index = 0; edge_index < EDGE_WINDOW; edge_index++)
            codes = {codes, $sformatf(" %0d", seen[edge_index])};
        verdict = "no single edge";
        if (matched == 1) verdict = $sformatf("N + %0d", acting);

        if (report(LATENCY, discriminates))
            $display("FAIL ramp %s at rate %0d, step %0d: the profile does not tell the edges apart",
                     level ? "raised" : "dropped", rate_word, first);
        if (report(LATENCY, matched == 1 && acting == wanted))
            $display("FAIL ramp %s %.1f ns %s edge N at rate %0d, step %0d: acts at %s (wanted N + %0d), codes%s",
                     level ? "raised" : "dropped", EDGE_MARGIN_NS, after_edge ? "after" : "before",
                     rate_word, first, verdict, wanted, codes);
    endtask

    // both placements, dropping and raising, then the model over a whole period
    task automatic ramp_edges(input int rate_word, input int at_step);
        restart(rate_word, 0, 1'b1, 0);
        cycles(at_step);
        ramp_near_edge(rate_word, 1'b0, 1'b0);
        cycles(EDGE_PAUSE);
        ramp_near_edge(rate_word, 1'b1, 1'b1);
        cycles(EDGE_PAUSE);
        ramp_near_edge(rate_word, 1'b0, 1'b1);
        cycles(EDGE_PAUSE);
        ramp_near_edge(rate_word, 1'b1, 1'b0);
        cycles(int'(4 * quarter_cycles(rate_word)));
    endtask

    // The profile pin is set to another value at a seeded step of the first period. The
    // generator must play the first profile up to the lower vertex that ends the period and
    // the new one from there, within the step bound of both and the period bound.
    task automatic profile_change(input int rate_word, input int from_profile, input int to_profile);
        longint period;
        int     at_step;
        int     wrong;
        int     bound;
        period = 4 * quarter_cycles(rate_word);
        at_step = 1 + random_below(int'(period) - PROFILE_LATENCY - 3);
        restart(rate_word, 0, 1'b1, from_profile);
        cycles(at_step);
        profile = 3'(to_profile);
        profile_changes++;
        cycles(int'(period) - at_step + CHANGE_TAIL);

        wrong = 0;
        for (int index = 0; index < trace_steps.size(); index++)
            if (trace_active[index] != (trace_steps[index] < period ? from_profile : to_profile)) wrong++;
        if (report(CHANGE, wrong == 0 && trace_steps[trace_steps.size() - 1] > period))
            $display("FAIL profile %0d to %0d at rate %0d, set at step %0d: %0d cycles off the vertex at step %0d",
                     from_profile, to_profile, rate_word, at_step, wrong, period);

        bound = step_bound(from_profile, rate_word);
        if (step_bound(to_profile, rate_word) > bound) bound = step_bound(to_profile, rate_word);
        check_steps(rate_word, bound, $sformatf("profile %0d to %0d", from_profile, to_profile));
        judge_periods(rate_word, 0);
    endtask

    // The profile is set EDGE_MARGIN_NS before or after the rising edge that takes the step
    // PROFILE_LATENCY + 1 steps ahead of the vertex. Set before, it is accepted on the step
    // before the vertex and plays from that vertex; set after, it is accepted at the vertex
    // and waits a whole period. With `skewed`, only bit 0 is set before the edge and the
    // others after it, so that edge reads a word that is neither.
    task automatic profile_near_edge(input int rate_word, input int from_profile, input int to_profile,
                                     input bit after_edge, input bit skewed);
        longint period;
        longint vertex_step;
        longint accepted_step;
        longint wanted_accept;
        int     wrong;
        int     strays;
        int     index;
        period = 4 * quarter_cycles(rate_word);
        restart(rate_word, 0, 1'b1, from_profile);
        cycles(int'(period) - PROFILE_LATENCY - 2);

        if (!after_edge || skewed) begin
            #(CYCLE_NS / 2.0 - EDGE_MARGIN_NS);
            if (skewed) profile[0] = to_profile[0];
            else        profile = 3'(to_profile);
        end
        @(posedge clk);
        if (after_edge || skewed) begin
            #(EDGE_MARGIN_NS);
            profile = 3'(to_profile);
        end
        profile_changes++;
        cycles(int'(2 * period) + 2);

        wanted_accept = period - 1;
        vertex_step = period;
        if (after_edge || skewed) begin
            wanted_accept = period;
            vertex_step = 2 * period;
        end
        accepted_step = -1;
        strays = 0;
        wrong = 0;
        for (index = 0; index < trace_steps.size(); index++) begin
            if (accepted_step < 0 && trace_accepted[index] == to_profile) accepted_step = trace_steps[index];
            if (trace_accepted[index] != from_profile && trace_accepted[index] != to_profile) strays++;
            if (trace_active[index] != (trace_steps[index] < vertex_step ? from_profile : to_profile)) wrong++;
        end
        if (report(LATENCY, accepted_step == wanted_accept && strays == 0 && wrong == 0))
            $display("FAIL profile %0d to %0d set %.1f ns %s an edge%s at rate %0d: accepted at step %0d (wanted %0d), %0d other words accepted, %0d cycles off the vertex at step %0d",
                     from_profile, to_profile, EDGE_MARGIN_NS, after_edge ? "after" : "before",
                     skewed ? " with bit 0 ahead" : "", rate_word, accepted_step, wanted_accept,
                     strays, wrong, vertex_step);
    endtask

    // one bit of the profile flipped for one cycle at a seeded step; nothing may be accepted
    task automatic profile_glitch(input int rate_word, input int profile_word, input int bit_index);
        longint period;
        int     at_step;
        int     wrong;
        period = 4 * quarter_cycles(rate_word);
        at_step = 1 + random_below(int'(period) - 2);
        restart(rate_word, 0, 1'b1, profile_word);
        cycles(at_step);
        profile[bit_index] = !profile[bit_index];
        cycles(1);
        profile[bit_index] = !profile[bit_index];
        profile_glitches++;
        cycles(int'(2 * period) - at_step);

        wrong = 0;
        for (int index = 0; index < trace_steps.size(); index++)
            if (trace_accepted[index] != profile_word || trace_active[index] != profile_word) wrong++;
        if (report(GLITCH, wrong == 0 && trace_steps[trace_steps.size() - 1] > period))
            $display("FAIL profile %0d with bit %0d flipped for one cycle at rate %0d, step %0d: %0d cycles off it",
                     profile_word, bit_index, rate_word, at_step, wrong);
    endtask

    // a run that stops early must not reach the summary
    initial begin
        repeat (WATCHDOG_CYCLES) @(posedge clk);
        $fatal(1, "watchdog: the testbench did not finish within %0d cycles", WATCHDOG_CYCLES);
    end

    initial begin
        int total;
        for (int group = 0; group < GROUPS; group++) begin
            checks[group] = 0;
            failed[group] = 0;
        end

        sum_tables();

        // whole periods of every profile at every rate
        for (int profile_word = 0; profile_word < 8; profile_word++)
            for (int rate_word = 0; rate_word < 4; rate_word++)
                whole_periods(rate_word, profile_word);

        // random ramp and hold_code toggles
        random_toggles(0, 0, 1'b1, 6000, 20);
        random_toggles(0, 60, 1'b0, 3000, 20);
        random_toggles(3, 0, 1'b1, 3000, 12);
        random_toggles(3, 45, 1'b1, 3000, 12);

        // walks to the vertex
        walk_from(255, 0, 0);
        walk_from(255, 3, 0);
        walk_from(1, 0, 0);
        walk_from(128, 2, 0);
        walk_from(200, 1, 0);
        walk_from(90, 0, 3);
        walk_from(255, 3, 4);

        // rate changes outside reset
        rate_ignored(0, 3);
        rate_ignored(3, 0);
        rate_ignored(1, 2);
        rate_ignored(2, 1);

        // ramp changed close to a clock edge
        ramp_edges(3, 20);
        ramp_edges(3, 120);
        ramp_edges(2, 50);

        // single-cycle upsets of the slope
        slope_upset(0, 700, 12, 0);
        slope_upset(0, 1850, 23, 0);
        slope_upset(3, 30, 20, 0);
        slope_upset(1, 400, 11, 0);
        slope_upset(0, 1200, 18, 2);
        slope_upset(3, 100, 21, 4);

        // every profile changed to every other outside reset, at 50 kHz for the period bound
        for (int from_profile = 0; from_profile < 8; from_profile++)
            for (int to_profile = 0; to_profile < 8; to_profile++)
                profile_change(0, from_profile, to_profile);

        // profile changed close to a clock edge, and a change caught half-way
        profile_near_edge(3, 0, 3, 1'b0, 1'b0);
        profile_near_edge(3, 0, 3, 1'b1, 1'b0);
        profile_near_edge(2, 4, 1, 1'b0, 1'b0);
        profile_near_edge(2, 4, 1, 1'b1, 1'b0);
        profile_near_edge(3, 3, 4, 1'b0, 1'b1);
        profile_near_edge(3, 6, 1, 1'b0, 1'b1);

        // one-cycle glitches of each bit from every profile
        for (int profile_word = 0; profile_word < 8; profile_word++)
            for (int bit_index = 0; bit_index < 3; bit_index++)
                profile_glitch(3, profile_word, bit_index);

        @(negedge clk);
        checking = 1'b0;

        // every group ran, with several hundred toggles
        for (int group = 0; group < COVERAGE; group++)
            if (report(COVERAGE, checks[group] > 0))
                $display("FAIL check group %0d never ran", group);
        if (report(COVERAGE, ramp_toggles + hold_changes >= 500))
            $display("FAIL only %0d ramp and %0d hold_code toggles", ramp_toggles, hold_changes);

        total = 0;
        for (int group = 0; group < GROUPS; group++) total += failed[group];

        $display("model: %0d cycles compared, %0d failed", checks[MODEL], failed[MODEL]);
        $display("span: %0d period extremes, %0d failed", checks[SPAN], failed[SPAN]);
        $display("saturation: %0d positions, %0d outside the code range", checks[RANGE], failed[RANGE]);
        $display("step bound: %0d cycles, %0d failed", checks[STEP], failed[STEP]);
        $display("walk: %0d walks, %0d failed", checks[WALK], failed[WALK]);
        $display("rate: %0d checks, %0d failed", checks[RATE], failed[RATE]);
        $display("period bound: %0d cycles, %0d over %.1f ps", checks[PERIOD], failed[PERIOD],
                 PERIOD_BOUND_PS);
        $display("upset: %0d checks, %0d failed", checks[UPSET], failed[UPSET]);
        $display("ramp and profile latency: %0d checks, %0d failed", checks[LATENCY], failed[LATENCY]);
        $display("profile against the model: %0d cycles, %0d failed", checks[PROFILE], failed[PROFILE]);
        $display("profile changes at the vertex: %0d checks, %0d failed", checks[CHANGE], failed[CHANGE]);
        $display("profile glitches: %0d checks, %0d failed", checks[GLITCH], failed[GLITCH]);
        $display("coverage: %0d checks, %0d failed", checks[COVERAGE], failed[COVERAGE]);
        $display("toggles: %0d ramp, %0d hold_code, %0d rate, %0d profile, %0d profile glitches",
                 ramp_toggles, hold_changes, rate_changes, profile_changes, profile_glitches);
        $display("profile_period_ps = %.3f", profile_peak_ps);
        $display("walk_period_ps = %.3f", walk_peak_ps);
        $display("failures = %0d", total);
        $display("modgen_tb finished");
        $finish;
    end

endmodule
