// Segmented decode of the DAC code, registered so that every cell switches on one edge.
module dac_decode #(
    parameter logic [10:0] RESET_CODE = 11'd1024
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [10:0] code,
    output logic [62:0] t,      // unary, 32 LSB each
    output logic [4:0]  d       // binary, d[0] = 1 LSB
);

    function automatic logic [62:0] thermometer(input logic [5:0] level);
        logic [62:0] lines;
        for (int k = 0; k < 63; k++)
            lines[k] = (level > 6'(k));
        return lines;
    endfunction

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            t <= thermometer(RESET_CODE[10:5]);
            d <= RESET_CODE[4:0];
        end else begin
            t <= thermometer(code[10:5]);
            d <= code[4:0];
        end
    end

endmodule
