// Digital half of ligclk: sequencer, calibration, loop filter and registers.
module ligclk_logic (
    input  logic        ref_clk,
    input  logic        fb,
    input  logic        rst_n,
    input  logic        b,
    input  logic [3:0]  reg_addr,
    input  logic [7:0]  reg_wdata,
    input  logic        reg_we,
    output logic [7:0]  reg_rdata,
    output logic [3:0]  band,
    output logic [62:0] t,
    output logic [4:0]  d,
    output logic [1:0]  range_sel,   // {r1, r0}
    output logic        cal,
    output logic        pfd_hold,
    output logic        div_rst_n,
    output logic [1:0]  n_sel,       // {n1, n0}
    output logic        fast,
    output logic        lock,
    output logic        cal_fail,
    output logic        relock_req
);

    logic              clk;
    logic              reset_n;

    logic              track_only;
    logic [1:0]        n_sel_set;
    logic [3:0]        band_set;
    logic [10:0]       code_set;
    logic signed [9:0] offset_set;
    logic [7:0]        kp_track;
    logic [7:0]        ki_track;
    logic [7:0]        kp_acquire;
    logic [7:0]        ki_acquire;
    logic [7:0]        slope;
    logic              manual_start;
    logic              restart;

    logic              search_start;
    logic              search_busy;
    logic              search_done;
    logic              search_fail;
    logic [10:0]       search_preset;
    logic [8:0]        search_count;
    logic              count_start;
    logic [7:0]        count_length;
    logic              count_done;
    logic [8:0]        count;
    logic              count_awake;

    logic              trim_start;
    logic              trim_busy;
    logic              trim_done;
    logic signed [9:0] trim_offset;

    logic              acquire_gains;
    logic              filter_enable;
    logic              filter_preset;
    logic              preset_from_search;
    logic              preset_mid_code;
    logic              use_registers;
    logic              lock_enable;
    logic              take_n_sel;
    logic              tracking;
    logic [3:0]        state_code;
    logic              lost;
    logic              lock_keep;
    logic              leaving;
    logic              manual_taken;

    logic [10:0]       preset_code;
    logic              preset_applied;
    logic [7:0]        kp;
    logic [7:0]        ki;
    logic signed [9:0] offset;
    logic [10:0]       code;
    logic [10:0]       code_held;
    logic [16:0]       integral;

    logic              write_clk;
    logic              calibration_clk;
    logic              trim_clk;
    logic              control_clk;
    logic              product_clk;
    logic              calibrating;
    logic              trimming;
    logic              written;
    logic              refresh;
    logic              tracked;   // tracking at the last edge
    logic              control_clk_enable;
    logic [7:0]        kp_next;
    logic [7:0]        ki_next;
    logic signed [9:0] offset_next;

    assign clk = ref_clk;

    // RESET
    reset_sync reference_reset (.clk, .rst_n, .rst_n_out(reset_n));

    // CLOCK GATES
    // Each group is clocked only while it has work. The enables come from
    // flops and the registers' port, so each settles well before the
    // gate's latch closes at the rising edge.
    assign calibrating        = search_start || leaving || search_busy || search_done || count_awake;
    assign trimming           = trim_start || trim_busy || trim_done;
    assign control_clk_enable = !(tracking && tracked) || written;

    clock_gate write_gate (.clk, .enable(reg_we), .gated_clk(write_clk));
    clock_gate calibration_gate (.clk, .enable(calibrating), .gated_clk(calibration_clk));
    clock_gate trim_gate (.clk, .enable(trimming), .gated_clk(trim_clk));
    clock_gate control_gate (.clk, .enable(control_clk_enable), .gated_clk(control_clk));
    clock_gate product_gate (.clk, .enable(refresh), .gated_clk(product_clk));

    // REGISTERS
    registers host (
        .clk, .write_clk, .rst_n(reset_n), .reg_addr, .reg_wdata, .reg_we, .reg_rdata,
        .track_only, .n_sel(n_sel_set), .band_set, .code_set, .offset_set, .kp_track, .ki_track, .kp_acquire,
        .ki_acquire, .slope, .manual_start, .restart,
        .lock, .cal_fail, .relock_req, .tracking, .state_code, .band, .code(code_held), .offset, .count(search_count)
    );

    // SEQUENCER
    sequencer control (
        .clk, .run_clk(control_clk), .rst_n(reset_n), .manual_start, .track_only, .restart,
        .search_start, .search_done, .search_fail, .trim_start, .trim_busy, .trim_done,
        .b, .lock, .lost, .integral_code(integral[16:6]), .offset,
        .fast, .div_rst_n, .cal, .pfd_hold, .range_sel, .acquire_gains, .filter_enable, .filter_preset,
        .preset_from_search, .preset_mid_code, .use_registers, .lock_enable, .lock_keep, .leaving, .manual_taken,
        .take_n_sel, .cal_fail, .relock_req, .tracking, .state_code
    );

    // CALIBRATION
    freq_count counter (
        .clk(calibration_clk), .rst_n(reset_n), .active(search_busy || search_start), .fb, .start(count_start),
        .abort(leaving), .length(count_length), .busy(), .awake(count_awake), .done(count_done), .count,
        .stalled()
    );

    // band comes straight from band_search's register, which takes the
    // registers' band on a manual start
    band_search search (
        .clk(calibration_clk), .rst_n(reset_n), .start(search_start), .abort(leaving), .load(manual_taken),
        .load_band(band_set), .slope, .band, .busy(search_busy), .done(search_done), .preset(search_preset),
        .fail(search_fail), .last_count(search_count), .count_start, .count_length, .count_done, .count
    );

    offset_trim trim (
        .clk(trim_clk), .rst_n(reset_n), .start(trim_start), .b, .busy(trim_busy), .done(trim_done),
        .offset(trim_offset)
    );

    // FILTER CONTROLS
    // Registered, so that the sequencer's state decode stays off the
    // filter's arithmetic, which fills most of the cycle on its own. Each
    // control follows its state one edge late, which the preset and gear
    // lengths absorb. In tracking they change only after a host write.
    assign offset_next = use_registers ? offset_set : trim_offset;
    assign kp_next     = acquire_gains ? kp_acquire : kp_track;
    assign ki_next     = acquire_gains ? ki_acquire : ki_track;

    always_ff @(posedge control_clk or negedge reset_n) begin
        if (!reset_n) begin
            preset_code    <= 11'd1024;
            preset_applied <= 1'b1;
            offset         <= '0;
            kp             <= 8'd0;
            ki             <= 8'd0;
            n_sel          <= 2'b01;
        end else begin
            offset <= offset_next;
            if (preset_mid_code)
                preset_code <= 11'd1024;
            else if (preset_from_search)
                preset_code <= search_preset;
            else
                preset_code <= code_set;
            preset_applied <= filter_preset;
            kp <= kp_next;
            ki <= ki_next;
            if (take_n_sel)
                n_sel <= n_sel_set;
        end
    end

    // The products load in reset and on the edge after kp, ki or the
    // offset change.
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            written <= 1'b0;
            tracked <= 1'b0;
            refresh <= 1'b1;
        end else begin
            written <= reg_we;
            tracked <= tracking;
            refresh <= control_clk_enable && (kp_next != kp || ki_next != ki || offset_next != offset);
        end
    end

    // LOOP
    // The registers read the code on the DAC lines. The next edge's code
    // settles late in the cycle, after the filter's arithmetic and b.
    loop_filter #(.RESET_CODE(11'd1024)) filter (
        .clk, .product_clk, .rst_n(reset_n), .enable(filter_enable), .preset(preset_applied), .preset_code, .b,
        .offset, .kp, .ki,
        .range_sel, .code, .code_held, .integral
    );

    lock_detect detect (
        .clk, .rst_n(reset_n), .enable(lock_enable), .keep(lock_keep), .b, .offset, .lock, .lost
    );

    dac_decode #(.RESET_CODE(11'd1024)) decode (
        .clk, .rst_n(reset_n), .code, .t, .d
    );

endmodule
