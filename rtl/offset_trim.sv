// Detector offset trim: b weighed by a 32-cycle triangle window, with both PFD inputs on the reference.
module offset_trim (
    input  logic              clk,
    input  logic              rst_n,
    input  logic              start,
    input  logic              b,
    output logic              busy,
    output logic              done,     // one cycle
    output logic signed [9:0] offset    // o, 1/256 units
);

    localparam int SETTLE = 6;     // the integrator leaves its clamp in five
    localparam int WINDOW = 32;
    localparam int CYCLES = SETTLE + WINDOW;
    localparam int IDLE = CYCLES + 1;   // the edge after the window scales the sum

    logic [5:0]  taken;
    logic [4:0]  weight;   // 1 to 16 and back to 1
    logic [8:0]  sum;      // S, at most 272
    logic [8:0]  sum_next;
    logic [16:0] scaled;
    logic signed [10:0] measured;

    assign busy     = taken != 6'(IDLE) || start;
    assign sum_next = sum + (b ? 9'(weight) : 9'd0);

    // o = ((241 S + 64) >> 7) - 256, with 241 S as 256 S - 16 S + S. The
    // registered sum is scaled, which keeps b's late arrival off the adders.
    assign scaled   = (17'(sum) << 8) - (17'(sum) << 4) + 17'(sum) + 17'd64;
    assign measured = $signed({1'b0, scaled[16:7]}) - 11'sd256;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            taken  <= 6'(IDLE);
            weight <= 5'd1;
            sum    <= '0;
            done   <= 1'b0;
            offset <= '0;
        end else begin
            done <= 1'b0;
            if (start) begin
                taken  <= '0;
                weight <= 5'd1;
                sum    <= '0;
            end else if (taken != 6'(IDLE)) begin
                taken <= taken + 1'b1;

                // TRIANGLE WINDOW
                if (taken >= 6'(SETTLE) && taken < 6'(CYCLES)) begin
                    sum <= sum_next;
                    if (taken < 6'(SETTLE + WINDOW / 2 - 1))
                        weight <= weight + 1'b1;
                    else if (taken > 6'(SETTLE + WINDOW / 2 - 1))
                        weight <= weight - 1'b1;
                end

                // o is held within 3/4 of t_lsb. The modulator then idles
                // a quarter of its range from saturation, which noise would
                // otherwise reach, and a block of majority bits alone fails
                // the lock detector's density test. The rest of a larger
                // offset stays as static error, a quarter of t_lsb at most.
                if (taken == 6'(CYCLES)) begin
                    if (measured > 11'sd192)
                        offset <= 10'sd192;
                    else if (measured < -11'sd192)
                        offset <= -10'sd192;
                    else
                        offset <= 10'(measured);
                    done   <= 1'b1;
                end
            end
        end
    end

endmodule
