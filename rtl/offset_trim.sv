// Detector offset trim: the sum of 2b-1 over 256 cycles with both PFD inputs on the reference.
module offset_trim (
    input  logic              clk,
    input  logic              rst_n,
    input  logic              start,
    input  logic              b,
    output logic              busy,
    output logic              done,     // one cycle
    output logic signed [9:0] offset    // o, 1/256 units
);

    localparam int CYCLES = 256;

    logic [8:0] ones;
    logic [8:0] taken;

    assign busy = taken != 9'(CYCLES) || start;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            ones   <= '0;
            taken  <= 9'(CYCLES);
            done   <= 1'b0;
            offset <= '0;
        end else begin
            done <= 1'b0;
            if (start) begin
                ones  <= '0;
                taken <= '0;
            end else if (taken != 9'(CYCLES)) begin
                ones  <= ones + 9'(b);
                taken <= taken + 1'b1;
                if (taken == 9'(CYCLES - 1)) begin
                    offset <= $signed({ones + 9'(b), 1'b0}) - 10'sd256;
                    done   <= 1'b1;
                end
            end
        end
    end

endmodule
