// Count of fb edges over a window of reference cycles.
module freq_count #(
    parameter int WIDTH   = 9,    // the largest count, 353, is 1930 MHz / 14 over 128 cycles
    parameter int TIMEOUT = 16   // reference cycles to wait for the fb side
) (
    input  logic             clk,
    input  logic             rst_n,
    input  logic             active,    // a search is running, so the fb side may count
    input  logic             fb,
    input  logic             start,
    input  logic             abort,
    input  logic [7:0]       length,    // window, reference cycles
    output logic             busy,
    output logic             awake,     // has an edge's work to do, for its clock gate
    output logic             done,      // one cycle, with count
    output logic [WIDTH-1:0] count,
    output logic             stalled    // fb did not answer, count is 0
);

    // FB DOMAIN
    // The fb side is held in reset whenever no search runs, so it draws
    // nothing in tracking. A search gives it at least five reference
    // cycles to leave reset before its first request.
    logic             fb_run;
    logic             fb_rst_n;
    logic [WIDTH-1:0] edges;
    logic [1:0]       request_sync;
    logic             seen;
    logic [WIDTH-1:0] snapshot;
    logic             request;

    logic             fb_clk;

    // The rest of the fb side is clocked only out of reset. The gate's
    // enable is the synchronised reset, so it opens in the low phase after
    // the reset lets go and the first count edge is the one that would have
    // come anyway.
    reset_sync fb_reset (.clk(fb), .rst_n(fb_run), .rst_n_out(fb_rst_n));
    clock_gate fb_gate (.clk(fb), .enable(fb_rst_n), .gated_clk(fb_clk));

    // The snapshot changes only on a new request and is read only after
    // the acknowledge has come back through two flops, so its bits cross
    // without a synchroniser of their own.
    always_ff @(posedge fb_clk or negedge fb_rst_n) begin
        if (!fb_rst_n) begin
            edges        <= '0;
            request_sync <= '0;
            seen         <= 1'b0;
            snapshot     <= '0;
        end else begin
            edges        <= edges + 1'b1;
            request_sync <= {request_sync[0], request};
            if (request_sync[1] != seen) begin
                seen     <= request_sync[1];
                snapshot <= edges;
            end
        end
    end

    // REFERENCE DOMAIN
    typedef enum logic [1:0] {IDLE, WAIT, OPEN, CLOSE} state_t;

    state_t           state;
    logic [1:0]       acknowledge_sync;
    logic             answered;
    logic [7:0]       elapsed;
    logic             have_first;
    logic [WIDTH-1:0] first;

    assign answered = (acknowledge_sync[1] == request);
    assign busy     = (state != IDLE);
    assign awake    = busy || done || fb_run || active;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state            <= IDLE;
            fb_run           <= 1'b0;
            request          <= 1'b0;
            acknowledge_sync <= '0;
            elapsed          <= '0;
            have_first       <= 1'b0;
            first            <= '0;
            done             <= 1'b0;
            count            <= '0;
            stalled          <= 1'b0;
        end else begin
            acknowledge_sync <= {acknowledge_sync[0], seen};
            done   <= 1'b0;
            fb_run <= active;

            // the request goes back to 0 with the fb side's reset
            if (!active) begin
                state   <= IDLE;
                request <= 1'b0;
            end else if (abort) begin
                state <= IDLE;
            end else begin
                case (state)
                    // An answer still out from an aborted window must come
                    // back before the next request, or it would close it.
                    IDLE: begin
                        elapsed <= '0;
                        if (start && !answered) begin
                            state <= WAIT;
                        end else if (start) begin
                            request    <= ~request;
                            have_first <= 1'b0;
                            state      <= OPEN;
                        end
                    end

                    WAIT: begin
                        elapsed <= elapsed + 1'b1;
                        if (answered) begin
                            request    <= ~request;
                            elapsed    <= '0;
                            have_first <= 1'b0;
                            state      <= OPEN;
                        end else if (elapsed == 8'(TIMEOUT)) begin
                            done    <= 1'b1;
                            count   <= '0;
                            stalled <= 1'b1;
                            state   <= IDLE;
                        end
                    end

                    OPEN: begin
                        elapsed <= elapsed + 1'b1;
                        if (answered && !have_first) begin
                            first      <= snapshot;
                            have_first <= 1'b1;
                        end
                        if (elapsed == length - 8'd1) begin
                            if (have_first || answered) begin
                                request <= ~request;
                                elapsed <= '0;
                                state   <= CLOSE;
                            end else begin
                                done    <= 1'b1;
                                count   <= '0;
                                stalled <= 1'b1;
                                state   <= IDLE;
                            end
                        end
                    end

                    default: begin
                        elapsed <= elapsed + 1'b1;
                        if (answered) begin
                            done    <= 1'b1;
                            count   <= snapshot - first;
                            stalled <= 1'b0;
                            state   <= IDLE;
                        end else if (elapsed == 8'(TIMEOUT)) begin
                            done    <= 1'b1;
                            count   <= '0;
                            stalled <= 1'b1;
                            state   <= IDLE;
                        end
                    end
                endcase
            end
        end
    end

endmodule
