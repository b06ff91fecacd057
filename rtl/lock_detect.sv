// Lock and loss-of-lock detector on the density and runs of the detector bit.
module lock_detect (
    input  logic              clk,
    input  logic              rst_n,
    input  logic              enable,
    input  logic              b,
    input  logic signed [9:0] offset,   // o, 1/256 units
    output logic              lock,
    output logic              lost
);

    localparam int WINDOW = 32;
    localparam int RUN_LOCK = 12;
    localparam logic signed [15:0] DENSITY_LIMIT = 16'sd1024;   // |sum of e| <= 4, in 1/256 units

    logic [WINDOW-1:0]  history;   // bit 0 is the newest sample
    logic [5:0]         filled;
    logic [5:0]         ones;
    logic signed [15:0] error_sum;
    logic               quiet;
    logic               long_run;
    logic               full_run;
    logic               full;

    // WINDOW STATISTICS
    always_comb begin
        ones = '0;
        for (int i = 0; i < WINDOW; i++)
            ones = ones + 6'(history[i]);
    end

    // sum of e = 256*(2*ones - 32) - 32*o, in 1/256 units
    assign error_sum = ((16'sd2 * $signed({10'd0, ones}) - 16'sd32) <<< 8) - (16'(offset) <<< 5);
    assign quiet     = (error_sum <= DENSITY_LIMIT) && (error_sum >= -DENSITY_LIMIT);

    always_comb begin
        long_run = 1'b0;
        for (int i = 0; i <= WINDOW - RUN_LOCK; i++)
            if (&history[i +: RUN_LOCK] || ~|history[i +: RUN_LOCK])
                long_run = 1'b1;
    end

    assign full_run = &history || ~|history;
    assign full     = (filled == 6'(WINDOW));

    // The decision uses the registered window, so lock and lost follow the
    // last sample by one cycle and b never reaches the counters.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            history <= '0;
            filled  <= '0;
            lock    <= 1'b0;
            lost    <= 1'b0;
        end else if (!enable) begin
            history <= '0;
            filled  <= '0;
            lock    <= 1'b0;
            lost    <= 1'b0;
        end else begin
            history <= {history[WINDOW-2:0], b};
            if (!full)
                filled <= filled + 6'd1;
            lost <= 1'b0;
            if (full && lock && full_run) begin
                lock <= 1'b0;
                lost <= 1'b1;
            end else if (full && !lock && quiet && !long_run) begin
                lock <= 1'b1;
            end
        end
    end

endmodule
