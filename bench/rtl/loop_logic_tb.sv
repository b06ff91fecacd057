// Self-checking testbench of the loop filter, lock detector and DAC decode.
`timescale 1ns / 1ps

module loop_logic_tb;

    localparam real PERIOD = 20.0;
    localparam int  MAX_REPORTS = 20;
    localparam logic [16:0] INTEGRAL_MAX = '1;
    localparam logic [7:0] KP_TRACK = 8'd77;   // 4.8 LSB
    localparam logic [7:0] KI_TRACK = 8'd59;   // 0.23 LSB

    // CLOCK AND RESET
    logic clk = 1'b0;
    logic rst_n = 1'b1;   // pulsed low at 1 ns, so the reset is an event
    always #(PERIOD / 2) clk = ~clk;

    int failures = 0;
    int unknown_outputs = 0;
    int checks = 0;
    int reports = 0;

    task automatic fail(input string message);
        failures++;
        if (reports < MAX_REPORTS)
            $display("FAIL %t: %s", $realtime, message);
        reports++;
    endtask

    task automatic expect_true(input logic condition, input string message);
        checks++;
        if (condition !== 1'b1)
            fail(message);
    endtask

    // deterministic xorshift, so every run sees the same streams
    logic [31:0] seed = 32'h1d2c_3b4a;
    function automatic logic [31:0] next_random();
        seed ^= seed << 13;
        seed ^= seed >> 17;
        seed ^= seed << 5;
        return seed;
    endfunction

    function automatic logic chance(input int per_thousand);
        return (next_random() % 1000) < per_thousand;
    endfunction

    // DEVICES UNDER TEST
    logic              f_enable = 1'b1;
    logic              f_preset = 1'b0;
    logic [10:0]       f_preset_code = 11'd1000;
    logic              f_b = 1'b0;
    logic signed [9:0] f_offset = '0;
    logic [7:0]        f_kp = KP_TRACK;
    logic [7:0]        f_ki = KI_TRACK;
    logic [1:0]        f_range = 2'b00;
    logic [10:0]       f_code;
    logic [10:0]       f_code_held;   // the filter's code register, which the DAC lines follow
    logic [16:0]       f_integral;

    loop_filter #(.RESET_CODE(11'd1024)) filter (
        .clk, .product_clk(clk), .rst_n, .enable(f_enable), .preset(f_preset), .preset_code(f_preset_code), .b(f_b),
        .offset(f_offset), .kp(f_kp), .ki(f_ki), .range_sel(f_range), .code(f_code), .integral(f_integral)
    );

    assign f_code_held = filter.code_held;

    logic              l_enable = 1'b0;
    logic              l_keep = 1'b1;
    logic              l_b = 1'b0;
    logic signed [9:0] l_offset = '0;
    logic              lock;
    logic              lost;

    lock_detect detect (
        .clk, .rst_n, .enable(l_enable), .keep(l_keep), .b(l_b), .offset(l_offset), .lock, .lost
    );

    logic [10:0] d_code = '0;
    logic [62:0] t;
    logic [4:0]  d;

    dac_decode #(.RESET_CODE(11'd1024)) decode (
        .clk, .rst_n, .code(d_code), .t, .d
    );

    // UNKNOWN OUTPUTS
    // Sampled on every falling edge from the first reset on. Each output is
    // tested on its own because Icarus 13 reports a known 98-bit
    // concatenation as unknown.
    always @(negedge clk) begin
        if ($isunknown(f_code) || $isunknown(f_integral) || $isunknown(lock) || $isunknown(lost)
            || $isunknown(t) || $isunknown(d)) begin
            unknown_outputs++;
            if (unknown_outputs <= 3)
                $display("UNKNOWN %t: code %b integral %b lock %b lost %b t %b d %b", $realtime, f_code, f_integral,
                         lock, lost, t, d);
        end
    end

    // FILTER REFERENCE MODEL
    longint model_code;
    longint model_integral;
    longint model_residue;
    longint model_error_last;   // last bit, or -1 where e[n-1] is 0

    function automatic longint round_away(input longint numerator, input longint denominator);
        if (numerator >= 0)
            return (numerator + denominator / 2) / denominator;
        return -((-numerator + denominator / 2) / denominator);
    endfunction

    function automatic longint multiplier(input logic [1:0] range_sel);
        case (range_sel)
            2'b00:   return 1;
            2'b01:   return 2;
            2'b10:   return 8;
            default: return 32;
        endcase
    endfunction

    // The filter takes kp, ki and the offset one edge late, so the model
    // keeps the values of the last edge.
    longint model_kp;
    longint model_ki;
    longint model_offset;
    always @(posedge clk) begin
        model_kp     <= f_kp;
        model_ki     <= f_ki;
        model_offset <= f_offset;
    end

    // c[n] = c_i[n] + m*Kp*(e[n] + e[n-1])/2 and c_i[n+1] = c_i[n] + m*Ki*e[n],
    // with Kp in 1/16 LSB, Ki in 1/256 LSB, e in 1/256 and c_i in 1/64 LSB.
    // e[n-1] is 0 after reset and preset, else it comes from the last bit.
    always @(posedge clk or negedge rst_n) begin
        longint error, error_last, proportional, increment, total, m;
        if (!rst_n) begin
            model_code       = 1024;
            model_integral   = 1024 * 64;
            model_residue    = 0;
            model_error_last = -1;
        end else if (f_preset) begin
            model_code       = f_preset_code;
            model_integral   = longint'(f_preset_code) * 64;
            model_residue    = 0;
            model_error_last = -1;
        end else if (f_enable) begin
            m = multiplier(f_range);
            error = (f_b ? 256 : -256) - model_offset;
            error_last = (model_error_last < 0) ? 0 : (model_error_last ? 256 : -256) - model_offset;
            proportional = round_away(m * model_kp * (error + error_last), 128);
            increment = round_away(m * model_ki * error, 1024);
            total = model_integral + proportional + model_residue;
            if (total < 0) begin
                model_code = 0;
                model_residue = 0;
            end else if (total >= 2048 * 64) begin
                model_code = 2047;
                model_residue = 0;
            end else begin
                model_code = total / 64;
                model_residue = total % 64;
            end
            model_integral = model_integral + increment;
            if (model_integral < 0)
                model_integral = 0;
            if (model_integral > longint'(INTEGRAL_MAX))
                model_integral = longint'(INTEGRAL_MAX);
            model_error_last = f_b;
        end
    end

    string filter_case = "reset";

    // CODE OUTPUT AHEAD OF THE REGISTER
    // The output is read in the active region of the edge, before the
    // state updates, and must be what the register then holds.
    logic [10:0] code_before_edge;
    always @(posedge clk) begin
        code_before_edge = f_code;
        #1;
        checks++;
        if (rst_n && f_code_held !== code_before_edge)
            fail($sformatf("%s: code %0d before the edge, register %0d after it", filter_case, code_before_edge,
                           f_code_held));
    end

    // compared on every falling edge, whatever the case
    always @(negedge clk) begin
        checks++;
        if (f_code_held !== 11'(model_code) || f_integral !== 17'(model_integral))
            fail($sformatf("%s: code %0d integral %0d, model %0d and %0d",
                           filter_case, f_code_held, f_integral, model_code, model_integral));
    end

    // LOCK REFERENCE MODEL
    // Blocks of 32 samples, each sample counted at the edge after the one
    // that took it.
    logic [31:0] model_block;
    int          model_position;
    logic        model_sample;
    logic        model_valid;
    int          model_run;
    logic        model_run_bit;
    logic        model_long;
    logic        model_lock;
    logic        model_lost;

    function automatic int longest_run(input logic [31:0] bits, input int length);
        int best = 0;
        int run = 0;
        for (int i = 0; i < length; i++) begin
            run = (i > 0 && bits[i] == bits[i - 1]) ? run + 1 : 1;
            if (run > best)
                best = run;
        end
        return best;
    endfunction

    // |e| of one bit in 1/256 units, the weight of a run
    function automatic int weight_of(input logic bit_value, input logic signed [9:0] offset_code);
        int weight;
        weight = bit_value ? 256 - int'(offset_code) : 256 + int'(offset_code);
        return weight < 0 ? 0 : weight;
    endfunction

    function automatic int ones_of(input logic [31:0] bits);
        int count = 0;
        for (int i = 0; i < 32; i++)
            count += bits[i];
        return count;
    endfunction

    always @(posedge clk or negedge rst_n) begin
        int error_sum;
        if (!rst_n || !l_enable) begin
            model_valid    = 1'b0;
            model_position = 0;
            model_run      = 0;
            model_long     = 1'b0;
            model_lock     = 1'b0;
            model_lost     = 1'b0;
        end else begin
            model_lost = 1'b0;
            if (model_valid) begin
                model_block[model_position] = model_sample;
                model_run = (model_sample == model_run_bit) ? model_run + weight_of(model_sample, l_offset)
                                                            : weight_of(model_sample, l_offset);
                if (model_run > 32 * 256)
                    model_run = 32 * 256;
                model_run_bit = model_sample;
                if (model_run >= 12 * 256)
                    model_long = 1'b1;
                error_sum = 256 * (2 * ones_of(model_block) - 32) - 32 * int'(l_offset);
                if (model_lock && model_run == 32 * 256) begin
                    model_lock = 1'b0;
                    model_lost = 1'b1;
                end else if (!model_lock && model_position == 31 && error_sum <= 1024 && error_sum >= -1024
                             && !model_long) begin
                    model_lock = 1'b1;
                end
                if (model_position == 31) begin
                    model_position = 0;
                    model_long = 1'b0;
                end else begin
                    model_position++;
                end
            end
            if (!l_keep)
                model_lock = 1'b0;
            model_sample = l_b;
            model_valid  = 1'b1;
        end
    end

    // STIMULUS HELPERS
    task automatic cycle();
        @(posedge clk);
        @(negedge clk);
    endtask

    task automatic reset_all();
        @(negedge clk);
        rst_n = 1'b0;
        #1;
        rst_n = 1'b1;
    endtask

    // FILTER CASES
    task automatic filter_hold_and_preset();
        logic [10:0] held_code;
        logic [16:0] held_integral;

        filter_case = "hold and preset";
        f_preset_code = 11'd1000;
        f_preset = 1'b1;
        cycle();
        expect_true(f_code_held == 11'd1000 && f_integral == 17'(1000 * 64), "preset loads code and integral");
        f_preset = 1'b0;
        f_b = 1'b1;
        repeat (5) cycle();
        expect_true(f_code_held > 11'd1000, "b = 1 raises the code");

        held_code = f_code_held;
        held_integral = f_integral;
        f_enable = 1'b0;
        for (int i = 0; i < 10; i++) begin
            f_b = i[0];
            cycle();
            expect_true(f_code_held == held_code && f_integral == held_integral, "enable low holds the filter");
        end

        f_preset_code = 11'd300;
        f_preset = 1'b1;
        cycle();
        expect_true(f_code_held == 11'd300 && f_integral == 17'(300 * 64), "preset acts with enable low");
        f_preset = 1'b0;
        f_enable = 1'b1;
        f_b = 1'b0;
        repeat (5) cycle();
        expect_true(f_code_held < 11'd300, "b = 0 lowers the code");
    endtask

    // The code after n cycles of a steady bit against the real equations,
    // with the nominal gains, within 2 % and one and a half LSB.
    task automatic filter_known_answer(input logic [1:0] range_sel, input int steps, input logic bit_value,
                                       input int offset_code);
        real m, error, expected, tolerance;
        filter_case = $sformatf("known answer, range %0d", range_sel);
        f_range = range_sel;
        f_offset = 10'(offset_code);
        f_kp = KP_TRACK;
        f_ki = KI_TRACK;
        f_preset_code = 11'd1024;
        f_preset = 1'b1;
        cycle();
        f_preset = 1'b0;
        f_b = bit_value;
        repeat (steps) cycle();
        m = real'(multiplier(range_sel));
        error = (bit_value ? 1.0 : -1.0) - offset_code / 256.0;
        expected = 1024.0 + m * (4.8 * error + 0.23 * error * (steps - 1));
        tolerance = 0.02 * m * (4.8 + 0.23 * (steps - 1)) * (error < 0 ? -error : error) + 1.5;
        checks++;
        if ((f_code_held - expected) > tolerance || (expected - f_code_held) > tolerance)
            fail($sformatf("range %0d, b = %0d, o = %0d/256, %0d steps: code %0d, equations give %.1f",
                           range_sel, bit_value, offset_code, steps, f_code_held, expected));
    endtask

    task automatic filter_random(input logic [1:0] range_sel, input int cycles, input int bias);
        f_range = range_sel;
        for (int i = 0; i < cycles; i++) begin
            if (i % 500 == 0) begin
                f_kp = (i == 0) ? KP_TRACK : 8'(next_random());
                f_ki = (i == 0) ? KI_TRACK : 8'(next_random());
                f_offset = 10'(int'(next_random() % 513) - 256);
            end
            f_b = chance(bias);
            f_enable = !chance(50);
            f_preset = chance(10);
            f_preset_code = 11'(next_random());
            filter_case = $sformatf("random range %0d cycle %0d", range_sel, i);
            cycle();
        end
        f_enable = 1'b1;
        f_preset = 1'b0;
    endtask

    task automatic filter_clamps();
        int cycles_to_leave;
        logic saw_code_top = 1'b0;
        logic saw_code_bottom = 1'b0;
        logic saw_integral_top = 1'b0;
        logic saw_integral_bottom = 1'b0;

        f_range = 2'b11;
        f_kp = 8'd255;
        f_ki = 8'd255;
        f_offset = '0;
        f_b = 1'b1;
        filter_case = "clamp at the top";
        for (int i = 0; i < 300; i++) begin
            cycle();
            saw_code_top |= (f_code_held == 11'd2047);
            saw_integral_top |= (f_integral == INTEGRAL_MAX);
        end

        // No wind-up: the code leaves the top on the second reversed bit,
        // because the first only cancels the previous bit in the average.
        f_b = 1'b0;
        cycles_to_leave = 0;
        filter_case = "clamp at the bottom";
        for (int i = 0; i < 300; i++) begin
            cycle();
            if (f_code_held == 11'd2047)
                cycles_to_leave = i + 1;
            saw_code_bottom |= (f_code_held == 11'd0);
            saw_integral_bottom |= (f_integral == 17'd0);
        end
        expect_true(saw_code_top && saw_integral_top, "top clamps reached");
        expect_true(saw_code_bottom && saw_integral_bottom, "bottom clamps reached");
        expect_true(cycles_to_leave <= 1, "code leaves the top clamp on the second reversed bit");

        f_b = 1'b1;
        cycles_to_leave = 0;
        filter_case = "leaving the bottom";
        for (int i = 0; i < 10; i++) begin
            cycle();
            if (f_code_held == 11'd0)
                cycles_to_leave = i + 1;
        end
        expect_true(cycles_to_leave <= 1, "code leaves the bottom clamp on the second reversed bit");
    endtask

    // LOCK CASES
    // Feeds one 32-bit window (bit 0 first) into a cleared detector and
    // returns lock after the edge that judges it.
    task automatic judge_window(input logic [31:0] bits, input int offset_code, output logic locked,
                                output logic early);
        l_enable = 1'b0;
        l_offset = 10'(offset_code);
        cycle();
        l_enable = 1'b1;
        early = 1'b0;
        for (int i = 0; i < 32; i++) begin
            l_b = bits[i];
            cycle();
            early |= lock;
        end
        l_b = ~bits[31];
        cycle();
        locked = lock;
    endtask

    task automatic lock_window_case(input string label, input logic [31:0] bits, input int offset_code,
                                    input int ones, input int run, input logic want_lock);
        logic locked, early;
        checks++;
        if (ones_of(bits) != ones || longest_run(bits, 32) != run)
            fail($sformatf("%s: stimulus has %0d ones and a run of %0d", label, ones_of(bits),
                           longest_run(bits, 32)));
        judge_window(bits, offset_code, locked, early);
        expect_true(!early, {label, ": no lock before the window is full"});
        expect_true(locked == want_lock, {label, want_lock ? ": should lock" : ": should not lock"});
    endtask

    function automatic logic [31:0] alternating();
        logic [31:0] bits;
        for (int i = 0; i < 32; i++)
            bits[i] = ~i[0];
        return bits;
    endfunction

    // a run of the given length at the start, then the other level with a
    // bit of the run's level every fourth place until half the window is that level
    function automatic logic [31:0] run_window(input int length, input logic level);
        logic [31:0] bits;
        int count;
        count = length;
        for (int i = 0; i < 32; i++) begin
            if (i < length)
                bits[i] = level;
            else if ((i - length) % 4 == 3 && count < 16) begin
                bits[i] = level;
                count++;
            end else
                bits[i] = ~level;
        end
        return bits;
    endfunction

    task automatic lock_windows();
        logic [31:0] dense;
        logic [31:0] sparse;

        // |sum of e| of exactly 4 locks; 4 plus 1/8 of o does not
        dense = alternating();
        dense[1] = 1'b1;
        dense[17] = 1'b1;
        sparse = alternating();
        sparse[0] = 1'b0;
        sparse[16] = 1'b0;
        lock_window_case("density +4", dense, 0, 18, 3, 1'b1);
        lock_window_case("density +4 and 1/8", dense, -1, 18, 3, 1'b0);
        lock_window_case("density -4", sparse, 0, 14, 3, 1'b1);
        lock_window_case("density -4 and 1/8", sparse, 1, 14, 3, 1'b0);
        lock_window_case("density +4 with o", dense, 8, 18, 3, 1'b1);
        lock_window_case("density -4 with o", sparse, -8, 14, 3, 1'b1);

        // at o = 0 runs of 11 lock and runs of 12 do not
        lock_window_case("run of 11 ones", run_window(11, 1'b1), 0, 16, 11, 1'b1);
        lock_window_case("run of 12 ones", run_window(12, 1'b1), 0, 16, 12, 1'b0);
        lock_window_case("run of 11 zeros", run_window(11, 1'b0), 0, 16, 11, 1'b1);
        lock_window_case("run of 12 zeros", run_window(12, 1'b0), 0, 16, 12, 1'b0);

        // at o = -218 a 0 weighs 38/256, so the idle pattern, one 1 in 13, locks with its runs of 12 zeros
        lock_window_case("one 1 in 13 at o = -218", sparse_window(13), -218, 2, 12, 1'b1);
        lock_window_case("one 1 in 13 at o = 218", ~sparse_window(13), 218, 30, 12, 1'b1);

        // at the trim's limit a block of the majority bit alone fails the density test
        lock_window_case("32 zeros at o = -192", 32'h0000_0000, -192, 0, 32, 1'b0);
        lock_window_case("32 ones at o = 192", 32'hffff_ffff, 192, 32, 32, 1'b0);
    endtask

    // a 1 at every period-th place, the last of each period
    function automatic logic [31:0] sparse_window(input int period);
        logic [31:0] bits;
        for (int i = 0; i < 32; i++)
            bits[i] = (i % period) == period - 1;
        return bits;
    endfunction

    task automatic lock_loss(input int run, input logic level);
        int pulses;
        int first_pulse;
        logic locked_after;

        l_enable = 1'b0;
        l_offset = '0;
        cycle();
        l_enable = 1'b1;
        for (int i = 0; i < 40; i++) begin
            l_b = i[0];   // ends on a 1, so a run of zeros starts fresh
            cycle();
        end
        if (level)
            begin l_b = 1'b0; cycle(); end
        expect_true(lock && !lost, $sformatf("locked before a run of %0d", run));

        pulses = 0;
        first_pulse = -1;
        for (int i = 0; i < run + 4; i++) begin
            l_b = (i < run) ? level : ~level;
            cycle();
            if (lost) begin
                pulses++;
                if (first_pulse < 0)
                    first_pulse = i;
            end
        end
        locked_after = lock;
        if (run >= 32) begin
            expect_true(pulses == 1 && first_pulse == 32, $sformatf("run of %0d: lost pulses %0d, first after bit %0d",
                                                                     run, pulses, first_pulse));
            expect_true(!locked_after, $sformatf("run of %0d drops lock", run));
        end else begin
            expect_true(pulses == 0 && locked_after, $sformatf("run of %0d keeps lock", run));
        end
    endtask

    task automatic lock_sequences();
        logic locked, early;

        lock_loss(31, 1'b1);
        lock_loss(32, 1'b1);
        lock_loss(31, 1'b0);
        lock_loss(32, 1'b0);

        // a run of 32 with no lock gives no pulse
        l_enable = 1'b0;
        cycle();
        l_enable = 1'b1;
        l_b = 1'b1;
        for (int i = 0; i < 40; i++) begin
            cycle();
            expect_true(!lost && !lock, "no lost pulse without lock");
        end

        // lock holds over a poor window once set
        judge_window(alternating(), 0, locked, early);
        expect_true(locked, "alternating bits lock");
        for (int i = 0; i < 32; i++) begin
            l_b = (i % 4) != 0;   // 24 ones in 32
            cycle();
        end
        expect_true(lock && !lost, "lock holds over a dense window");

        // enable low clears lock
        l_enable = 1'b0;
        cycle();
        expect_true(!lock && !lost, "enable low clears lock");
    endtask

    task automatic lock_random(input int cycles);
        int bias = 500;
        for (int i = 0; i < cycles; i++) begin
            if (i % 200 == 0) begin
                case ((i / 200) % 5)
                    0: bias = 500;
                    1: bias = 560;
                    2: bias = 440;
                    3: bias = 900;
                    default: bias = 990;
                endcase
                l_offset = ((i / 200) % 3 == 2) ? 10'(int'(next_random() % 1024) - 512)
                                                : 10'(int'(next_random() % 129) - 64);
            end
            l_b = ((i / 200) % 5 == 0) ? i[0] ^ chance(100) : chance(bias);
            l_enable = !chance(3);
            l_keep = !chance(5);
            cycle();
            checks++;
            if (lock !== model_lock || lost !== model_lost)
                fail($sformatf("random lock cycle %0d: lock %b lost %b, model %b %b", i, lock, lost,
                               model_lock, model_lost));
        end
    endtask

    // DECODER CASES
    task automatic decode_every_code(input logic descending);
        logic [62:0] old_t;
        logic [4:0]  old_d;
        logic [62:0] want_t;
        int code;
        for (int i = 0; i < 2048; i++) begin
            code = descending ? 2047 - i : i;
            old_t = t;
            old_d = d;
            d_code = 11'(code);
            #1;
            checks++;
            if (t !== old_t || d !== old_d)
                fail($sformatf("code %0d reached the DAC lines before the clock edge", code));
            cycle();
            for (int k = 0; k < 63; k++)
                want_t[k] = (code / 32) > k;
            checks++;
            if (t !== want_t || d !== 5'(code % 32))
                fail($sformatf("code %0d decodes to t %h d %0d", code, t, d));
        end
    endtask

    // SEQUENCE
    initial begin
        $timeformat(-9, 1, " ns", 0);
        #1 rst_n = 1'b0;
        #4 rst_n = 1'b1;
        #1;
        expect_true(f_code_held == 11'd1024 && f_integral == 17'(1024 * 64), "filter reset to mid-code");
        expect_true(!lock && !lost, "lock low after reset");
        expect_true(t == {31'd0, 32'hffff_ffff} && d == 5'd0, "decoder reset to mid-code");

        filter_hold_and_preset();
        for (int r = 0; r < 4; r++) begin
            filter_known_answer(2'(r), r == 3 ? 16 : 32, 1'b1, 0);
            filter_known_answer(2'(r), r == 3 ? 16 : 32, 1'b0, 0);
        end
        filter_known_answer(2'b00, 64, 1'b1, 128);
        filter_known_answer(2'b00, 64, 1'b0, -128);
        filter_known_answer(2'b00, 64, 1'b1, -64);
        for (int r = 0; r < 4; r++) begin
            filter_random(2'(r), 3000, 500);
            filter_random(2'(r), 1000, 700);
            filter_random(2'(r), 1000, 300);
        end
        filter_clamps();

        lock_windows();
        lock_sequences();
        lock_random(3000);
        l_keep = 1'b1;

        decode_every_code(1'b0);
        decode_every_code(1'b1);

        // reset in mid-run
        f_b = 1'b1;
        repeat (3) cycle();
        reset_all();
        expect_true(f_code_held == 11'd1024 && !lock && d == 5'd0, "asynchronous reset mid-run");
        cycle();

        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
