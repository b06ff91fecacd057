// Loop filter, lock detector and DAC decode wrapped for d_cosim.
`timescale 1ps / 1ps

module loop_logic #(
    parameter logic [10:0] PRESET_CODE = 11'd1024,
    parameter int          OFFSET      = 0,        // o, 1/256 units
    parameter logic [7:0]  KP          = 8'd64,    // 4.0 LSB in 4.4
    parameter logic [7:0]  KI          = 8'd49,    // 0.19 LSB in 0.8
    parameter logic [1:0]  RANGE       = 2'b00,    // tracking, m = 1
    parameter bit          DEPOSIT     = 1'b0,     // start from the state below at the release
    parameter logic [10:0] DAC_CODE    = 11'd1024,
    parameter logic [16:0] INTEGRAL    = 17'd65536,
    parameter logic [5:0]  RESIDUE     = 6'd0,
    parameter bit          LAST_BIT    = 1'b0,     // b at the last edge
    parameter bit          LAST_VALID  = 1'b0,
    parameter logic [31:0] HISTORY     = 32'd0,
    parameter bit          LOCKED      = 1'b0
) (
    input  logic [2:0]  in,           // {rst_n, b, clk}
    output logic [5:0]  out_high,     // out[69:64]
    output logic [31:0] out_middle,   // out[63:32]
    output logic [31:0] out_low       // out[31:0]
);

    logic        clk;
    logic        b;
    logic        rst_n;
    logic [10:0] code;
    logic [16:0] integral;
    logic [62:0] t;
    logic [4:0]  d;
    logic        lock;
    logic        lost;
    logic [69:0] out;   // {lost, lock, d[4:0], t[62:0]}

    assign clk   = in[0];
    assign b     = in[1];
    assign rst_n = in[2];

    // held at the preset code while rst_n is low, which is also the code
    // that a deposit starts from
    loop_filter #(.RESET_CODE(PRESET_CODE)) filter (
        .clk, .product_clk(clk), .rst_n, .enable(1'b1), .preset(1'b0), .preset_code(PRESET_CODE), .b,
        .offset(10'(OFFSET)), .kp(KP), .ki(KI), .range_sel(RANGE), .code, .integral
    );

    lock_detect detect (
        .clk, .rst_n, .enable(1'b1), .keep(1'b1), .b, .offset(10'(OFFSET)), .lock, .lost
    );

    dac_decode #(.RESET_CODE(DEPOSIT ? DAC_CODE : PRESET_CODE)) decode (
        .clk, .rst_n, .code, .t, .d
    );

    // The Icarus shim keeps each port in one 32-bit word and hangs on a
    // wider one, so the vector leaves in three ports, most significant first.
    assign out = {lost, lock, d, t};
    assign {out_high, out_middle, out_low} = out;

    // LAST 32 BITS
    // The detector keeps block counts, so the bits that a later run starts
    // from are kept here. A deposit starts a new block, with the run that
    // ends at the newest bit but one and the newest bit as the sample.
    logic [31:0] history;   // bit 0 is the newest

    always @(posedge clk or negedge rst_n)
        if (!rst_n)
            history <= '0;
        else
            history <= {history[30:0], b};

    // weight of that run past its first bit, each bit weighed by its
    // trimmed error as lock_detect weighs it
    function automatic logic [13:0] run_beyond(input logic [31:0] bits);
        int length = 1;
        int weight;
        while (length < 31 && bits[length + 1] == bits[1])
            length++;
        weight = bits[1] ? 256 - OFFSET : 256 + OFFSET;
        if (weight < 0)
            weight = 0;
        return 14'((length - 1) * weight > 8192 ? 8192 : (length - 1) * weight);
    endfunction

    // STATE DEPOSIT
    // The reference runs while the chip is in reset, and the filter's product
    // registers load on every edge, so at the release they hold their inputs.
    // The benches start the reference after the release, so the products are
    // loaded here instead. Nothing clocks between the release and the next
    // rising edge, so a value forced at the release and let go stays there.
    always @(posedge rst_n) begin
        force filter.single_low = filter.kp_low;
        force filter.single_high = filter.kp_high;
        force filter.pair_low = filter.kp_low <<< 1;
        force filter.pair_mixed = filter.kp_low + filter.kp_high;
        force filter.pair_high = filter.kp_high <<< 1;
        force filter.ki_low = filter.ki_low_next;
        force filter.ki_high = filter.ki_high_next;
        if (DEPOSIT) begin
            force filter.integral = INTEGRAL;
            force filter.residue = RESIDUE;
            force filter.last_bit = LAST_BIT;
            force filter.last_valid = LAST_VALID;
            force detect.sample = HISTORY[0];
            force detect.valid = 1'b1;
            force detect.position = '0;
            force detect.ones = '0;
            force detect.run_bit = HISTORY[1];
            force detect.run_open = 1'b1;
            force detect.beyond = run_beyond(HISTORY);
            force detect.long_run = 1'b0;
            force detect.lock = LOCKED;
            history = HISTORY;
        end
        #1;
        release filter.single_low;
        release filter.single_high;
        release filter.pair_low;
        release filter.pair_mixed;
        release filter.pair_high;
        release filter.ki_low;
        release filter.ki_high;
        if (DEPOSIT) begin
            release filter.integral;
            release filter.residue;
            release filter.last_bit;
            release filter.last_valid;
            release detect.sample;
            release detect.valid;
            release detect.position;
            release detect.ones;
            release detect.run_bit;
            release detect.run_open;
            release detect.beyond;
            release detect.long_run;
            release detect.lock;
        end
    end

    // STATE DUMP
    // One line at every falling edge, when the state of the last rising edge is settled.
    int state_file;

    initial state_file = $fopen("logic_state.txt", "w");

    always @(negedge clk) begin
        if (rst_n)
            $fdisplay(state_file, "%0d %0d %0d %0d %0d %0d %0d %0d %0d %0d", $time, filter.code_held, $countones(t) * 32 + d,
                      integral, filter.residue, filter.last_bit, filter.last_valid, history, lock, lost);
        $fflush(state_file);
    end

endmodule
