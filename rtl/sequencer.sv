// Start-up sequencer and gear control of the loop.
module sequencer (
    input  logic        clk,
    input  logic        run_clk,        // clk gated off in tracking, for the run of equal bits
    input  logic        rst_n,

    // host
    input  logic        manual_start,   // start at the preset with the registers' band, code and offset
    input  logic        track_only,     // with manual_start, no range gears
    input  logic        restart,        // n_sel write or restart bit

    // band search and trim
    output logic        search_start,
    input  logic        search_done,
    input  logic        search_fail,
    output logic        trim_start,
    input  logic        trim_busy,
    input  logic        trim_done,

    // loop
    input  logic        b,
    input  logic        lock,
    input  logic        lost,
    input  logic [10:0] integral_code,   // c_i without its fraction
    input  logic signed [9:0] offset,    // o in use by the filter

    // control of the analog blocks and the filter
    output logic        fast,
    output logic        div_rst_n,
    output logic        cal,
    output logic        pfd_hold,
    output logic [1:0]  range_sel,
    output logic        acquire_gains,
    output logic        filter_enable,
    output logic        filter_preset,
    output logic        preset_from_search,   // else mid-code or the registers
    output logic        preset_mid_code,
    output logic        use_registers,
    output logic        lock_enable,
    output logic        lock_keep,      // lock_enable's next value
    output logic        leaving,        // a start or restart acted on at this edge
    output logic        manual_taken,   // a manual start acted on at this edge
    output logic        take_n_sel,
    output logic        cal_fail,
    output logic        relock_req,
    output logic        tracking,
    output logic [3:0]  state_code
);

    localparam int BIAS_CYCLES = 64;
    localparam int DIVIDER_CYCLES = 4;
    localparam int PRESET_CYCLES = 8;
    localparam int GEAR_32_CYCLES = 60;
    localparam int GEAR_8_CYCLES = 60;
    localparam int GEAR_2_CYCLES = 40;
    localparam int GEAR_WAIT = 16;                   // longest wait for a bit change
    localparam logic [12:0] SATURATED_RUN = 13'd4096;   // run weight that sends acquisition back to m = 2, 16 bits at o = 0
    localparam logic [10:0] RELOCK_LOW = 11'd256;    // 1/8 of the DAC from either end
    localparam logic [10:0] RELOCK_HIGH = 11'd1792;
    localparam logic [10:0] RESTART_LOW = 11'd128;   // 1/16
    localparam logic [10:0] RESTART_HIGH = 11'd1920;

    typedef enum logic [3:0] {
        BIAS         = 4'd0,
        DIVIDER      = 4'd1,
        SEARCH       = 4'd2,
        PRESET       = 4'd3,
        GEAR_32      = 4'd4,
        GEAR_8       = 4'd5,
        GEAR_2       = 4'd6,
        ACQUIRE      = 4'd7,
        TRACK        = 4'd8,
        FAIL         = 4'd9
    } state_t;

    state_t     state;
    logic [6:0] timer;
    logic       search_finished;
    logic       trim_finished;
    logic       fail_seen;
    logic       manual_track;
    logic       near_end;
    logic       at_end;
    logic       bit_last;
    logic       shift_gear;
    logic [12:0] run;            // |e| summed over the run of equal bits, held at SATURATED_RUN
    logic signed [10:0] margin_one;
    logic signed [10:0] margin_zero;
    logic [9:0]  weight_one;
    logic [9:0]  weight_zero;
    logic [9:0]  run_step;
    logic [13:0] run_sum;
    logic [12:0] run_held;
    logic       held_manual;     // a start that came during the bias wait
    logic       held_restart;    // a write to n_sel or a restart during the wait
    logic       bias_end;
    logic       act_manual;
    logic       act_restart;
    logic       timed;

    assign near_end = (integral_code < RELOCK_LOW) || (integral_code >= RELOCK_HIGH);
    assign at_end   = (integral_code < RESTART_LOW) || (integral_code >= RESTART_HIGH);

    // A gear changes only where the bit changes, because the proportional
    // path then averages to zero and the new multiplier adds no step to the
    // code. A change in the middle of a run of equal bits kicks the phase
    // by up to m times Kp LSB for one cycle.
    function automatic logic gear_done(input logic [6:0] elapsed, input int length, input logic changed);
        return (elapsed >= 7'(length - 1)) && changed || (elapsed == 7'(length - 1 + GEAR_WAIT));
    endfunction

    assign shift_gear = (b != bit_last);

    // Each bit of a run is weighed by its trimmed error, as in lock_detect,
    // and the run is counted in acquisition only. A run goes on only while
    // b equals bit_last, so the sum takes the registered bit's weight and b,
    // which arrives late, only selects. Outside acquisition the adder's
    // input is held at zero, so that it does not toggle in tracking.
    assign margin_one  = 11'sd256 - 11'(offset);
    assign margin_zero = 11'sd256 + 11'(offset);
    assign weight_one  = margin_one[10] ? 10'd0 : margin_one[9:0];
    assign weight_zero = margin_zero[10] ? 10'd0 : margin_zero[9:0];
    assign run_step    = (state != ACQUIRE) ? 10'd0 : bit_last ? weight_one : weight_zero;
    assign run_sum     = 14'(run) + 14'(run_step);
    assign run_held    = (run_sum >= 14'(SATURATED_RUN)) ? SATURATED_RUN : run_sum[12:0];

    // A start or restart that comes during the bias wait is held and acted
    // on as the wait ends, so the wait is never cut short and a write to
    // n_sel on its last edges still reaches the divider.
    assign bias_end    = (state == BIAS) && (timer == 7'(BIAS_CYCLES - 1));
    assign act_manual  = manual_start && state != BIAS || bias_end && (held_manual || manual_start);
    assign act_restart = !act_manual && (restart && state != BIAS || bias_end && (held_restart || restart));

    assign leaving      = act_manual || act_restart;
    assign manual_taken = act_manual;
    assign lock_keep    = (state == ACQUIRE || state == TRACK) && !leaving;

    // the timer runs only in the states that read it
    assign timed = (state == BIAS || state == DIVIDER || state == PRESET || state == GEAR_32 || state == GEAR_8
                    || state == GEAR_2);

    // RUN OF EQUAL BITS
    // run_clk stops in tracking after its first edge there, where run is
    // already zero, so the register holds what the ungated clock would load.
    always_ff @(posedge run_clk or negedge rst_n) begin
        if (!rst_n)
            run <= '0;
        else if (state != ACQUIRE)
            run <= '0;
        else if (b != bit_last)
            run <= 13'(b ? weight_one : weight_zero);
        else
            run <= run_held;
    end

    // NEXT STATE
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state           <= BIAS;
            timer           <= '0;
            search_start    <= 1'b0;
            trim_start      <= 1'b0;
            search_finished <= 1'b0;
            trim_finished   <= 1'b0;
            fail_seen       <= 1'b0;
            use_registers   <= 1'b0;
            manual_track    <= 1'b0;
            relock_req      <= 1'b0;
            cal_fail        <= 1'b0;
            bit_last        <= 1'b0;
            held_manual     <= 1'b0;
            held_restart    <= 1'b0;
        end else begin
            bit_last     <= b;
            search_start <= 1'b0;
            trim_start   <= 1'b0;
            if (timed)
                timer <= timer + 1'b1;
            if (state == BIAS && !bias_end) begin
                if (manual_start)
                    held_manual <= 1'b1;
                if (restart)
                    held_restart <= 1'b1;
            end else begin
                held_manual  <= 1'b0;
                held_restart <= 1'b0;
            end
            if (search_done) begin
                search_finished <= 1'b1;
                fail_seen       <= search_fail;
            end
            if (trim_done)
                trim_finished <= 1'b1;

            if (act_manual) begin
                state         <= PRESET;
                timer         <= '0;
                use_registers <= 1'b1;
                manual_track  <= track_only;
                relock_req    <= 1'b0;
                cal_fail      <= 1'b0;
            end else if (act_restart) begin
                state         <= DIVIDER;
                timer         <= '0;
                use_registers <= 1'b0;
                relock_req    <= 1'b0;
                cal_fail      <= 1'b0;
            end else begin
                case (state)
                    BIAS, DIVIDER: begin
                        if (timer == 7'((state == BIAS ? BIAS_CYCLES : DIVIDER_CYCLES) - 1)) begin
                            state           <= SEARCH;
                            search_start    <= 1'b1;
                            trim_start      <= 1'b1;
                            search_finished <= 1'b0;
                            trim_finished   <= 1'b0;
                            fail_seen       <= 1'b0;
                        end
                    end

                    SEARCH: begin
                        if (search_finished && trim_finished) begin
                            if (fail_seen) begin
                                state    <= FAIL;
                                cal_fail <= 1'b1;
                            end else
                                state <= PRESET;
                            timer <= '0;
                        end
                    end

                    PRESET: begin
                        // The release: divider, cal and the PFD's hold all
                        // leave this state on the same reference edge.
                        if (timer == 7'(PRESET_CYCLES - 1)) begin
                            if (use_registers && manual_track)
                                state <= TRACK;
                            else
                                state <= GEAR_32;
                            timer <= '0;
                        end
                    end

                    GEAR_32: begin
                        if (gear_done(timer, GEAR_32_CYCLES, shift_gear)) begin
                            state <= GEAR_8;
                            timer <= '0;
                        end
                    end

                    GEAR_8: begin
                        if (gear_done(timer, GEAR_8_CYCLES, shift_gear)) begin
                            state <= GEAR_2;
                            timer <= '0;
                        end
                    end

                    GEAR_2: begin
                        if (gear_done(timer, GEAR_2_CYCLES, shift_gear))
                            state <= ACQUIRE;
                    end

                    // A long run at m = 1 means that the detector has left
                    // its linear range. The acquisition gains then settle
                    // into a relay limit cycle of about 27 cycles and
                    // +-110 ps, so the loop goes back to m = 2 instead. At
                    // an end of the DAC the run means the target is out of
                    // reach, as a loss of lock there does.
                    ACQUIRE: begin
                        if (lock) begin
                            state <= TRACK;
                        end else if (run == SATURATED_RUN && at_end) begin
                            state         <= DIVIDER;
                            timer         <= '0;
                            use_registers <= 1'b0;
                            relock_req    <= 1'b0;
                        end else if (run == SATURATED_RUN) begin
                            state <= GEAR_2;
                            timer <= '0;
                        end
                    end

                    TRACK: begin
                        if (near_end)
                            relock_req <= 1'b1;
                        if (lost) begin
                            if (at_end) begin
                                state         <= DIVIDER;
                                timer         <= '0;
                                use_registers <= 1'b0;
                                relock_req    <= 1'b0;
                            end else begin
                                state <= ACQUIRE;
                            end
                        end
                    end

                    default: ;   // FAIL waits for a restart
                endcase
            end
        end
    end

    // OUTPUTS
    // Registered, so that every line to the analog blocks changes on a
    // reference edge and the release takes a single edge.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            fast          <= 1'b1;
            div_rst_n     <= 1'b0;
            cal           <= 1'b1;
            pfd_hold      <= 1'b1;
            range_sel     <= 2'b00;
            filter_enable <= 1'b0;
            lock_enable   <= 1'b0;
            take_n_sel    <= 1'b0;
        end else begin
            fast          <= (state == BIAS) && !act_manual;
            div_rst_n     <= (state == SEARCH || state >= GEAR_32 && state <= TRACK) && !leaving;
            cal           <= !(state >= GEAR_32 && state <= TRACK) || leaving;
            pfd_hold      <= !(state >= GEAR_32 && state <= TRACK || state == SEARCH && trim_busy) || leaving;
            filter_enable <= (state >= GEAR_32 && state <= TRACK) && !leaving;
            lock_enable   <= lock_keep;
            case (state)
                GEAR_32: range_sel <= 2'b11;
                GEAR_8:  range_sel <= 2'b10;
                GEAR_2:  range_sel <= 2'b01;
                default: range_sel <= 2'b00;
            endcase
            // n_sel moves only inside the divider's reset, at least two
            // cycles from either of its edges
            take_n_sel <= !div_rst_n && !leaving
                          && (state == BIAS && timer < 7'(BIAS_CYCLES - 3)
                              || state == DIVIDER && timer < 7'(DIVIDER_CYCLES - 2)
                              || state == PRESET && timer < 7'(PRESET_CYCLES - 2));
        end
    end

    assign filter_preset      = !(state >= GEAR_32 && state <= TRACK);
    assign preset_from_search = (state == PRESET) && !use_registers;
    assign preset_mid_code    = (state != PRESET);
    assign acquire_gains      = (state != TRACK);
    assign tracking           = (state == TRACK);
    assign state_code         = state;

endmodule
