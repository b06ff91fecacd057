// Loop filter, lock detector and DAC decode wrapped for d_cosim.
`timescale 1ps / 1ps

module loop_logic #(
    parameter logic [10:0] PRESET_CODE = 11'd1024,
    parameter int          OFFSET      = 0,        // o, 1/256 units
    parameter logic [7:0]  KP          = 8'd77,    // 4.8 LSB in 4.4
    parameter logic [7:0]  KI          = 8'd59,    // 0.23 LSB in 0.8
    parameter logic [1:0]  RANGE       = 2'b00     // tracking, m = 1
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
    logic [62:0] t;
    logic [4:0]  d;
    logic        lock;
    logic        lost;
    logic [69:0] out;   // {lost, lock, d[4:0], t[62:0]}

    assign clk   = in[0];
    assign b     = in[1];
    assign rst_n = in[2];

    // held at the preset code while rst_n is low
    loop_filter #(.RESET_CODE(PRESET_CODE)) filter (
        .clk, .rst_n, .enable(1'b1), .preset(1'b0), .preset_code(PRESET_CODE), .b,
        .offset(10'(OFFSET)), .kp(KP), .ki(KI), .range_sel(RANGE), .code, .integral()
    );

    lock_detect detect (
        .clk, .rst_n, .enable(1'b1), .b, .offset(10'(OFFSET)), .lock, .lost
    );

    dac_decode #(.RESET_CODE(PRESET_CODE)) decode (
        .clk, .rst_n, .code, .t, .d
    );

    // The Icarus shim keeps each port in one 32-bit word and hangs on a
    // wider one, so the vector leaves in three ports, most significant first.
    assign out = {lost, lock, d, t};
    assign {out_high, out_middle, out_low} = out;

endmodule
