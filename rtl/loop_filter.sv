// PI loop filter that turns the detector bit into the 11-bit DAC code.
module loop_filter #(
    parameter logic [10:0] RESET_CODE = 11'd1024
) (
    input  logic              clk,
    input  logic              rst_n,
    input  logic              enable,
    input  logic              preset,
    input  logic [10:0]       preset_code,
    input  logic              b,
    input  logic signed [9:0] offset,      // o, 1/256 units
    input  logic [7:0]        kp,          // 4.4 unsigned, LSB
    input  logic [7:0]        ki,          // 0.8 unsigned, LSB
    input  logic [1:0]        range_sel,   // m = 1, 2, 8, 32
    output logic [10:0]       code,        // the DAC's code from the next edge on
    output logic [16:0]       integral     // c_i, 11.6 unsigned
);

    localparam int FRACTION = 6;
    localparam int WIDTH = 27;   // holds 32*255*1534, the largest product
    localparam logic [16:0] INTEGRAL_MAX = '1;

    typedef struct packed {
        logic [10:0]        code;
        logic [5:0]         residue;
        logic [16:0]        integral;
        logic signed [10:0] error;
    } step_t;

    logic [10:0]        code_held;    // code on the DAC lines since the last edge
    logic [5:0]         residue;      // truncated fraction, fed into the next code
    logic signed [10:0] error_last;   // e[n-1], 1/256 units
    logic [2:0]         shift;
    step_t              step_high;
    step_t              step_low;
    step_t              step_next;

    // RANGE MULTIPLIER
    always_comb begin
        case (range_sel)
            2'b00:   shift = 3'd0;
            2'b01:   shift = 3'd1;
            2'b10:   shift = 3'd3;
            default: shift = 3'd5;
        endcase
    end

    // Rounds x / 2^k to the nearest integer, ties away from zero, so that
    // equal and opposite errors give equal and opposite steps.
    function automatic logic signed [WIDTH-1:0] round_shift(input logic signed [WIDTH-1:0] x, input int k);
        logic [WIDTH-1:0] magnitude;
        magnitude = x[WIDTH-1] ? WIDTH'(-x) : WIDTH'(x);
        magnitude = (magnitude + (WIDTH'(1) << (k - 1))) >> k;
        return x[WIDTH-1] ? -$signed(magnitude) : $signed(magnitude);
    endfunction

    // ONE CYCLE OF THE FILTER
    // Every operand is an argument, so a simulator re-evaluates the
    // continuous assignments below whenever the state changes.
    function automatic step_t filter_step(
        input logic signed [WIDTH-1:0] proportional_raw,   // m*Kp*(e[n]+e[n-1]), 1/4096 LSB
        input logic signed [WIDTH-1:0] increment_raw,      // m*Ki*e[n], 1/65536 LSB
        input logic signed [10:0]      error_now,
        input logic [16:0]             integral_now,
        input logic [5:0]              residue_now
    );
        logic signed [WIDTH-1:0] total;
        logic signed [WIDTH-1:0] integral_sum;
        step_t                   result;

        // code with error feedback, 1/64 LSB
        total = $signed(WIDTH'(integral_now)) + round_shift(proportional_raw, 7)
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
        integral_sum = $signed(WIDTH'(integral_now)) + round_shift(increment_raw, 10);
        if (integral_sum < 0)
            result.integral = '0;
        else if (integral_sum > $signed(WIDTH'(INTEGRAL_MAX)))
            result.integral = INTEGRAL_MAX;
        else
            result.integral = integral_sum[16:0];

        result.error = error_now;
        return result;
    endfunction

    // PRODUCTS FOR BOTH VALUES OF B
    // e for b = 1 is e for b = 0 plus 2 (512/256), so one multiplier per
    // gain serves both, and b only drives the final select, which keeps its
    // late arrival off the arithmetic.
    logic signed [WIDTH-1:0] error_low;
    logic signed [WIDTH-1:0] proportional_low;
    logic signed [WIDTH-1:0] increment_low;
    logic signed [WIDTH-1:0] proportional_high;
    logic signed [WIDTH-1:0] increment_high;

    assign error_low         = -WIDTH'(256) - WIDTH'(offset);
    assign proportional_low  = ($signed(WIDTH'(kp)) * (error_low + WIDTH'(error_last))) <<< shift;
    assign increment_low     = ($signed(WIDTH'(ki)) * error_low) <<< shift;
    assign proportional_high = proportional_low + ($signed(WIDTH'(kp)) <<< (9 + shift));
    assign increment_high    = increment_low + ($signed(WIDTH'(ki)) <<< (9 + shift));

    assign step_low  = filter_step(proportional_low, increment_low, 11'(error_low), integral, residue);
    assign step_high = filter_step(proportional_high, increment_high, 11'(error_low + WIDTH'(512)), integral,
                                   residue);
    assign step_next = b ? step_high : step_low;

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
            error_last <= '0;
        end else if (preset) begin
            code_held  <= preset_code;
            residue    <= '0;
            integral   <= {preset_code, 6'd0};
            error_last <= '0;
        end else if (enable) begin
            code_held  <= step_next.code;
            residue    <= step_next.residue;
            integral   <= step_next.integral;
            error_last <= step_next.error;
        end
    end

endmodule
