// Band search by frequency count, with the DAC preset taken from the final count.
module band_search #(
    parameter int COUNT_WIDTH = 9   // the largest count, 353, is 1930 MHz / 14 over 128 cycles
) (
    input  logic                   clk,
    input  logic                   rst_n,
    input  logic                   start,
    input  logic                   abort,
    input  logic                   load,           // take load_band, for a manual start
    input  logic [3:0]             load_band,
    input  logic [7:0]             slope,          // DAC codes per count of the 128-cycle window, at mid-code
    output logic [3:0]             band,
    output logic                   busy,
    output logic                   done,           // one cycle
    output logic [10:0]            preset,
    output logic                   fail,           // preset outside 256 to 1792
    output logic [COUNT_WIDTH-1:0] last_count,

    // frequency counter
    output logic                   count_start,
    output logic [7:0]             count_length,
    input  logic                   count_done,
    input  logic [COUNT_WIDTH-1:0] count
);

    localparam int SETTLE = 4;
    localparam int FINE = 128;
    localparam int QUOTIENT_WIDTH = 12;   // a quotient over 768 fails, one over 4095 overflows
    localparam int PRODUCT_WIDTH = 16;    // 225 * 255, the largest count difference times the slope
    localparam int LOW_BITS = 5;          // product bits under the quotient's top, with 7 zeros below
    localparam logic signed [15:0] MID_CODE = 16'sd1024;
    localparam logic signed [15:0] WINDOW_LOW = 16'sd400;     // sizing window
    localparam logic signed [15:0] WINDOW_HIGH = 16'sd1650;
    localparam logic signed [15:0] FAIL_LOW = 16'sd256;
    localparam logic signed [15:0] FAIL_HIGH = 16'sd1792;

    typedef enum logic [2:0] {IDLE, SETTLING, COUNTING, FINE_SETTLING, FINE_COUNTING, DIVIDING, DECIDING,
                              FINISH} state_t;

    state_t                    state;
    logic [1:0]                step;         // bit of the band under trial
    logic [3:0]                result;
    logic [2:0]                settle;
    logic                      neighbour;    // the fine count is the neighbour's
    logic                      fast;

    logic [COUNT_WIDTH-1:0]    fine_count;
    logic                      slow_side;    // count below the target, preset above mid-code
    logic [PRODUCT_WIDTH-1:0]  product;      // slope * |count - 128|
    logic [COUNT_WIDTH-1:0]    difference;
    logic [COUNT_WIDTH-1:0]    remainder;
    logic [QUOTIENT_WIDTH-1:0] quotient;     // the dividend's low bits, shifted out as the quotient comes in
    logic                      overflow;
    logic [3:0]                bits_left;
    logic [COUNT_WIDTH:0]      trial;
    logic signed [15:0]        count_preset;
    logic signed [15:0]        chosen_preset;
    logic [3:0]                chosen_band;
    logic [15:0]               count_distance;
    logic [15:0]               chosen_distance;

    // binary search windows of 32, 32, 64 and 64 cycles
    function automatic logic [7:0] window(input logic [1:0] bit_index);
        return bit_index[1] ? 8'd32 : 8'd64;
    endfunction

    assign fast = (count > COUNT_WIDTH'(count_length));
    assign busy = (state != IDLE);

    // PRESET FROM THE 128-CYCLE COUNT
    // code = 1024 + slope * (128 - count) * 128 / count, which is exact
    // for a DCO whose frequency is linear in the code within a band. The
    // dividend is the product shifted by 7, so its top bits give the
    // overflow test in one compare and the division takes 12 steps.
    assign difference = (count < COUNT_WIDTH'(FINE)) ? COUNT_WIDTH'(FINE) - count : count - COUNT_WIDTH'(FINE);
    assign trial = {remainder, quotient[QUOTIENT_WIDTH-1]};
    assign count_preset = overflow ? (slow_side ? 16'sd5119 : -16'sd3071)
                        : slow_side ? MID_CODE + $signed({4'd0, quotient[11:0]})
                                    : MID_CODE - $signed({4'd0, quotient[11:0]});

    function automatic logic [15:0] distance(input logic signed [15:0] code);
        return (code < MID_CODE) ? 16'(MID_CODE - code) : 16'(code - MID_CODE);
    endfunction

    assign count_distance  = distance(count_preset);
    assign chosen_distance = distance(chosen_preset);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state         <= IDLE;
            step          <= 2'd3;
            result        <= '0;
            band          <= 4'd8;
            settle        <= '0;
            neighbour     <= 1'b0;
            fine_count    <= '0;
            slow_side     <= 1'b0;
            product       <= '0;
            remainder     <= '0;
            quotient      <= '0;
            overflow      <= 1'b0;
            bits_left     <= '0;
            chosen_preset <= MID_CODE;
            chosen_band   <= 4'd8;
            done          <= 1'b0;
            preset        <= 11'd1024;
            fail          <= 1'b0;
            last_count    <= '0;
            count_start   <= 1'b0;
            count_length  <= 8'd32;
        end else begin
            done        <= 1'b0;
            count_start <= 1'b0;

            if (abort) begin
                state <= IDLE;
                if (load)
                    band <= load_band;
            end else begin
                case (state)
                    IDLE: begin
                        if (start) begin
                            step      <= 2'd3;
                            result    <= '0;
                            band      <= 4'b1000;
                            settle    <= '0;
                            neighbour <= 1'b0;
                            fail      <= 1'b0;
                            state     <= SETTLING;
                        end
                    end

                    // BINARY SEARCH
                    SETTLING: begin
                        settle <= settle + 1'b1;
                        if (settle == 3'(SETTLE - 1)) begin
                            count_length <= window(step);
                            count_start  <= 1'b1;
                            state        <= COUNTING;
                        end
                    end

                    COUNTING: begin
                        if (count_done) begin
                            // too fast keeps the bit, because a higher band is slower
                            if (fast)
                                result[step] <= 1'b1;
                            settle <= '0;
                            if (step == 2'd0) begin
                                band  <= fast ? result | 4'b0001 : result;
                                state <= FINE_SETTLING;
                            end else begin
                                band  <= (fast ? result | (4'b1 << step) : result) | (4'b1 << (step - 1'b1));
                                step  <= step - 1'b1;
                                state <= SETTLING;
                            end
                        end
                    end

                    // 128-CYCLE COUNT, ON THE CHOSEN BAND OR ITS NEIGHBOUR
                    FINE_SETTLING: begin
                        settle <= settle + 1'b1;
                        if (settle == 3'(SETTLE - 1)) begin
                            count_length <= 8'(FINE);
                            count_start  <= 1'b1;
                            state        <= FINE_COUNTING;
                        end
                    end

                    FINE_COUNTING: begin
                        if (count_done) begin
                            fine_count <= count;
                            slow_side  <= (count < COUNT_WIDTH'(FINE));
                            product    <= PRODUCT_WIDTH'(difference) * PRODUCT_WIDTH'(slope);
                            bits_left  <= 4'(QUOTIENT_WIDTH + 1);
                            state      <= DIVIDING;
                        end
                    end

                    // A count of 0 overflows in the first step.
                    DIVIDING: begin
                        if (bits_left == 4'(QUOTIENT_WIDTH + 1)) begin
                            overflow  <= (product[PRODUCT_WIDTH-1:LOW_BITS] >= (PRODUCT_WIDTH - LOW_BITS)'(fine_count));
                            remainder <= product[LOW_BITS+COUNT_WIDTH-1:LOW_BITS];
                            quotient  <= {product[LOW_BITS-1:0], (QUOTIENT_WIDTH - LOW_BITS)'(0)};
                        end else if (trial >= {1'b0, fine_count}) begin
                            remainder <= COUNT_WIDTH'(trial - {1'b0, fine_count});
                            quotient  <= {quotient[QUOTIENT_WIDTH-2:0], 1'b1};
                        end else begin
                            remainder <= trial[COUNT_WIDTH-1:0];
                            quotient  <= {quotient[QUOTIENT_WIDTH-2:0], 1'b0};
                        end
                        bits_left <= bits_left - 1'b1;
                        if (bits_left == 4'd1)
                            state <= DECIDING;
                    end

                    // NEIGHBOUR CHECK
                    // A preset outside the sizing window means that the
                    // target may lie nearer the middle of the next band.
                    DECIDING: begin
                        settle <= '0;
                        if (!neighbour) begin
                            last_count    <= fine_count;
                            chosen_preset <= count_preset;
                            chosen_band   <= band;
                            if (count_preset < WINDOW_LOW && band != 4'd15) begin
                                band      <= band + 1'b1;
                                neighbour <= 1'b1;
                                state     <= FINE_SETTLING;
                            end else if (count_preset > WINDOW_HIGH && band != 4'd0) begin
                                band      <= band - 1'b1;
                                neighbour <= 1'b1;
                                state     <= FINE_SETTLING;
                            end else begin
                                state <= FINISH;
                            end
                        end else begin
                            if (count_distance < chosen_distance) begin
                                last_count    <= fine_count;
                                chosen_preset <= count_preset;
                                chosen_band   <= band;
                            end else begin
                                band <= chosen_band;
                            end
                            state <= FINISH;
                        end
                    end

                    default: begin
                        done <= 1'b1;
                        fail <= (chosen_preset < FAIL_LOW) || (chosen_preset > FAIL_HIGH);
                        if (chosen_preset < 0)
                            preset <= '0;
                        else if (chosen_preset > 16'sd2047)
                            preset <= 11'd2047;
                        else
                            preset <= chosen_preset[10:0];
                        state <= IDLE;
                    end
                endcase
            end
        end
    end

endmodule
