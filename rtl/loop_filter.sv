// PI loop filter that turns the detector bit into the 11-bit DAC code.
module loop_filter #(
    parameter logic [10:0] RESET_CODE = 11'd1024
) (
    input  logic              clk,
    input  logic              product_clk,   // clk gated to the edges after a change of kp, ki or offset
    input  logic              rst_n,
    input  logic              enable,
    input  logic              preset,
    input  logic [10:0]       preset_code,
    input  logic              b,
    input  logic signed [9:0] offset,      // o, 1/256 units, taken one edge late
    input  logic [7:0]        kp,          // 4.4 unsigned, LSB, taken one edge late
    input  logic [7:0]        ki,          // 0.8 unsigned, LSB, taken one edge late
    input  logic [1:0]        range_sel,   // m = 1, 2, 8, 32
    output logic [10:0]       code,        // the DAC's code from the next edge on
    output logic [10:0]       code_held,   // code on the DAC lines since the last edge
    output logic [16:0]       integral     // c_i, 11.6 unsigned
);

    localparam int FRACTION = 6;
    localparam int PRODUCT = 20;   // holds 255*1534 with its sign
    localparam int WIDTH = 20;     // holds the integral plus 32*255*1534/128
    localparam logic [16:0] INTEGRAL_MAX = '1;

    typedef struct packed {
        logic [10:0] code;
        logic [5:0]  residue;
        logic [16:0] integral;
    } step_t;

    logic [5:0]  residue;      // truncated fraction, fed into the next code
    logic        last_bit;     // b at the last enabled edge
    logic        last_valid;   // low after reset and preset, where e[n-1] is 0
    step_t       step_high;
    step_t       step_low;
    step_t       step_next;

    // PRODUCTS
    // The gains and the offset are multiplied one edge ahead and registered,
    // so no multiplier sits between the integral and the DAC. A change of
    // kp, ki or offset therefore acts one edge after it arrives.
    logic signed [10:0]        error_low;      // e for b = 0, 1/256 units
    logic signed [PRODUCT-1:0] kp_low;         // kp*e(0)
    logic signed [PRODUCT-1:0] kp_high;        // kp*e(1)
    logic signed [PRODUCT-1:0] ki_low_next;
    logic signed [PRODUCT-1:0] ki_high_next;
    logic signed [PRODUCT-1:0] single_low;     // kp*e(0), with e[n-1] = 0
    logic signed [PRODUCT-1:0] single_high;
    logic signed [PRODUCT-1:0] pair_low;       // kp*(e(0) + e(0))
    logic signed [PRODUCT-1:0] pair_mixed;     // kp*(e(0) + e(1))
    logic signed [PRODUCT-1:0] pair_high;      // kp*(e(1) + e(1))
    logic signed [PRODUCT-1:0] ki_low;         // ki*e(0)
    logic signed [PRODUCT-1:0] ki_high;        // ki*e(1)

    assign error_low    = -11'sd256 - 11'(offset);
    assign kp_low       = $signed({1'b0, kp}) * PRODUCT'(error_low);
    assign kp_high      = kp_low + ($signed(PRODUCT'(kp)) <<< 9);
    assign ki_low_next  = $signed({1'b0, ki}) * PRODUCT'(error_low);
    assign ki_high_next = ki_low_next + ($signed(PRODUCT'(ki)) <<< 9);

    // Loaded on every edge in reset, so they are valid at the release, and
    // after that on the edge that follows a change of their inputs.
    always_ff @(posedge product_clk) begin
        single_low  <= kp_low;
        single_high <= kp_high;
        pair_low    <= kp_low <<< 1;
        pair_mixed  <= kp_low + kp_high;
        pair_high   <= kp_high <<< 1;
        ki_low      <= ki_low_next;
        ki_high     <= ki_high_next;
    end

    // RANGE MULTIPLIER
    // m*x rounded by 2^k equals x rounded by 2^(k - log2 m), which keeps the
    // shift out of the adders.
    logic [3:0] proportional_bits;   // 7 - log2 m
    logic [3:0] increment_bits;      // 10 - log2 m

    always_comb begin
        case (range_sel)
            2'b00:   proportional_bits = 4'd7;
            2'b01:   proportional_bits = 4'd6;
            2'b10:   proportional_bits = 4'd4;
            default: proportional_bits = 4'd2;
        endcase
        increment_bits = proportional_bits + 4'd3;
    end

    // Rounds x / 2^k to the nearest integer, ties away from zero, so that
    // equal and opposite errors give equal and opposite steps. Below zero,
    // adding half less one before the floor shift does the same.
    function automatic logic signed [WIDTH-1:0] round_shift(input logic signed [PRODUCT-1:0] x, input logic [3:0] k);
        logic signed [PRODUCT:0] half;
        logic signed [PRODUCT:0] sum;
        half = (PRODUCT+1)'(1) << (k - 4'd1);
        sum  = (PRODUCT+1)'(x) + (x[PRODUCT-1] ? half - 1 : half);
        return WIDTH'(sum >>> k);
    endfunction

    // ONE CYCLE OF THE FILTER
    // Every operand is an argument, so a simulator re-evaluates the
    // continuous assignments below whenever the state changes.
    function automatic step_t filter_step(
        input logic signed [PRODUCT-1:0] proportional_product,   // kp*(e[n]+e[n-1]), 1/4096 LSB
        input logic signed [PRODUCT-1:0] increment_product,      // ki*e[n], 1/65536 LSB
        input logic [3:0]                proportional_shift,
        input logic [3:0]                increment_shift,
        input logic [16:0]               integral_now,
        input logic [5:0]                residue_now
    );
        logic signed [WIDTH-1:0] total;
        logic signed [WIDTH-1:0] integral_sum;
        step_t                   result;

        // code with error feedback, 1/64 LSB
        total = $signed(WIDTH'(integral_now)) + round_shift(proportional_product, proportional_shift)
              + $signed(WIDTH'(residue_now));
        if (total < 0) begin
            result.code    = '0;
            result.residue = '0;
        end else if (total >= (WIDTH'(2048) <<< FRACTION)) begin
            result.code    = 11'd2047;
            result.residue = '0;
        end else begin
            result.code    = total[16:6];
            result.residue = total[5:0];
        end

        // integral clamp
        integral_sum = $signed(WIDTH'(integral_now)) + round_shift(increment_product, increment_shift);
        if (integral_sum < 0)
            result.integral = '0;
        else if (integral_sum > $signed(WIDTH'(INTEGRAL_MAX)))
            result.integral = INTEGRAL_MAX;
        else
            result.integral = integral_sum[16:0];
        return result;
    endfunction

    // BOTH VALUES OF B
    // b only drives the final select, which keeps its late arrival off the
    // arithmetic. The select is written as gates because synthesis shares
    // the two adders behind a mux and puts b in front of them.
    logic signed [PRODUCT-1:0] proportional_low;
    logic signed [PRODUCT-1:0] proportional_high;

    assign proportional_low  = !last_valid ? single_low : last_bit ? pair_mixed : pair_low;
    assign proportional_high = !last_valid ? single_high : last_bit ? pair_high : pair_mixed;

    assign step_low  = filter_step(proportional_low, ki_low, proportional_bits, increment_bits, integral, residue);
    assign step_high = filter_step(proportional_high, ki_high, proportional_bits, increment_bits, integral, residue);
    assign step_next = ({$bits(step_t){b}} & step_high) | ({$bits(step_t){!b}} & step_low);

    // CODE FOR THE NEXT EDGE
    // code follows b combinationally, so dac_decode registers the new code
    // at the edge that samples b. A registered code here would add a cycle
    // of loop delay, which costs 11 degrees of phase margin at 1.5 MHz.
    assign code = preset ? preset_code : enable ? step_next.code : code_held;

    // STATE
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            code_held  <= RESET_CODE;
            residue    <= '0;
            integral   <= {RESET_CODE, 6'd0};
            last_bit   <= 1'b0;
            last_valid <= 1'b0;
        end else if (preset) begin
            code_held  <= preset_code;
            residue    <= '0;
            integral   <= {preset_code, 6'd0};
            last_bit   <= 1'b0;
            last_valid <= 1'b0;
        end else if (enable) begin
            code_held  <= step_next.code;
            residue    <= step_next.residue;
            integral   <= step_next.integral;
            last_bit   <= b;
            last_valid <= 1'b1;
        end
    end

endmodule
