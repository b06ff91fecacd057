// Lock and loss-of-lock detector on block counts of the detector bit and its runs.
module lock_detect (
    input  logic              clk,
    input  logic              rst_n,
    input  logic              enable,
    input  logic              keep,     // low on the edge that drops enable, so lock falls with it
    input  logic              b,
    input  logic signed [9:0] offset,   // o, 1/256 units
    output logic              lock,
    output logic              lost
);

    localparam int WINDOW = 32;
    localparam int RUN_LOCK = 12;
    localparam logic signed [15:0] DENSITY_LIMIT = 16'sd1024;   // |sum of e| <= 4, in 1/256 units

    logic               sample;      // b at the last enabled edge
    logic               valid;
    logic [4:0]         position;    // samples counted in this block
    logic [5:0]         ones;
    logic               run_bit;
    logic [5:0]         run;         // equal bits up to the sample, held at 32
    logic               long_run;    // a run of 12 in this block

    logic [5:0]         ones_next;
    logic [5:0]         run_next;
    logic               long_next;
    logic signed [15:0] error_sum;
    logic               quiet;

    // BLOCK COUNTS
    assign ones_next = ones + 6'(sample);
    assign run_next  = (sample != run_bit || run == '0) ? 6'd1 : run + 6'(run != 6'(WINDOW));
    assign long_next = long_run || (run_next >= 6'(RUN_LOCK));

    // sum of e = 256*(2*ones - 32) - 32*o, in 1/256 units
    assign error_sum = ((16'sd2 * $signed({10'd0, ones_next}) - 16'sd32) <<< 8) - (16'(offset) <<< 5);
    assign quiet     = (error_sum <= DENSITY_LIMIT) && (error_sum >= -DENSITY_LIMIT);

    // b is registered before it reaches the counters, so lock and lost
    // follow the last sample by one cycle and b's late arrival stays off
    // the adders.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            sample   <= 1'b0;
            valid    <= 1'b0;
            position <= '0;
            ones     <= '0;
            run_bit  <= 1'b0;
            run      <= '0;
            long_run <= 1'b0;
            lock     <= 1'b0;
            lost     <= 1'b0;
        end else if (!enable) begin
            valid    <= 1'b0;
            position <= '0;
            ones     <= '0;
            run      <= '0;
            long_run <= 1'b0;
            lock     <= 1'b0;
            lost     <= 1'b0;
        end else begin
            sample <= b;
            valid  <= 1'b1;
            lost   <= 1'b0;
            if (valid) begin
                run_bit  <= sample;
                run      <= run_next;
                position <= position + 1'b1;
                if (position == 5'(WINDOW - 1)) begin
                    ones     <= '0;
                    long_run <= 1'b0;
                end else begin
                    ones     <= ones_next;
                    long_run <= long_next;
                end

                if (lock && run_next == 6'(WINDOW)) begin
                    lock <= 1'b0;
                    lost <= 1'b1;
                end else if (!lock && position == 5'(WINDOW - 1) && quiet && !long_next) begin
                    lock <= 1'b1;
                end
            end
            if (!keep)
                lock <= 1'b0;
        end
    end

endmodule
