// Synthesised logic whose VCD starts when the testbench raises dump.
`timescale 1ns / 1ps

module power_tb (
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
    output logic [1:0]  range_sel,
    output logic        cal,
    output logic        pfd_hold,
    output logic        div_rst_n,
    output logic [1:0]  n_sel,
    output logic        fast,
    output logic        lock,
    output logic        cal_fail,
    output logic        relock_req,
    input  logic        dump
);

    string file;

    ligclk_logic dut (
        .ref_clk, .fb, .rst_n, .b, .reg_addr, .reg_wdata, .reg_we, .reg_rdata, .band, .t, .d, .range_sel, .cal,
        .pfd_hold, .div_rst_n, .n_sel, .fast, .lock, .cal_fail, .relock_req
    );

    // The VCD opens at the window, because OpenSTA's reader takes no
    // $dumpon or $dumpoff. It ends with the simulation.
    initial begin
        if (!$value$plusargs("vcd=%s", file))
            file = "power.vcd";
    end

    always @(posedge dump) begin
        $dumpfile(file);
        $dumpvars(0, dut);
    end

endmodule
