// Lock and loss-of-lock detector on block counts of the detector bit and the weight of its runs.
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
    localparam logic [13:0] LONG_RUN = 14'd3072;   // a run worth 12 LSB of e, 12 bits at o = 0
    localparam logic [13:0] LOST_RUN = 14'd8192;   // 32 LSB
    localparam logic signed [15:0] DENSITY_LIMIT = 16'sd1024;   // |sum of e| <= 4, in 1/256 units

    logic               sample;      // b at the last enabled edge
    logic               valid;
    logic [4:0]         position;    // samples counted in this block
    logic [5:0]         ones;
    logic               run_bit;
    logic               run_open;    // a run has begun since the enable
    logic [13:0]        beyond;      // weight of the run past its first bit, held at LOST_RUN
    logic               long_run;    // a run worth LONG_RUN in this block

    logic [5:0]         ones_next;
    logic signed [10:0] margin;
    logic [9:0]         weight;
    logic               going_on;
    logic [9:0]         step;
    logic [14:0]        beyond_sum;
    logic [13:0]        beyond_next;
    logic [14:0]        run_next;
    logic               long_next;
    logic signed [15:0] error_sum;
    logic               quiet;

    // BLOCK COUNTS
    // A run is weighed by the trimmed error of its bit, 256 - o for a 1 and
    // 256 + o for a 0. At a large trimmed offset the idle pattern holds long
    // runs of the majority bit, each worth little phase error. Only the
    // weight past the run's first bit is registered, and the adders take
    // zero on a run's first bit, which alone can reach neither limit, so
    // that alternating bits in tracking leave them still.
    assign ones_next   = ones + 6'(sample);
    assign margin      = sample ? 11'sd256 - 11'(offset) : 11'sd256 + 11'(offset);
    assign weight      = margin[10] ? 10'd0 : margin[9:0];
    assign going_on    = run_open && (sample == run_bit);
    assign step        = going_on ? weight : 10'd0;
    assign beyond_sum  = 15'(beyond) + 15'(step);
    assign beyond_next = !going_on ? 14'd0 : (beyond_sum >= 15'(LOST_RUN)) ? LOST_RUN : beyond_sum[13:0];
    assign run_next    = 15'(beyond_next) + 15'(step);
    assign long_next   = long_run || (run_next >= 15'(LONG_RUN));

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
            run_open <= 1'b0;
            beyond   <= '0;
            long_run <= 1'b0;
            lock     <= 1'b0;
            lost     <= 1'b0;
        end else if (!enable) begin
            valid    <= 1'b0;
            position <= '0;
            ones     <= '0;
            run_open <= 1'b0;
            beyond   <= '0;
            long_run <= 1'b0;
            lock     <= 1'b0;
            lost     <= 1'b0;
        end else begin
            sample <= b;
            valid  <= 1'b1;
            lost   <= 1'b0;
            if (valid) begin
                run_bit  <= sample;
                run_open <= 1'b1;
                beyond   <= beyond_next;
                position <= position + 1'b1;
                if (position == 5'(WINDOW - 1)) begin
                    ones     <= '0;
                    long_run <= 1'b0;
                end else begin
                    ones     <= ones_next;
                    long_run <= long_next;
                end

                if (lock && run_next >= 15'(LOST_RUN)) begin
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
