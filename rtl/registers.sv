// Host registers in the reference clock domain.
module registers (
    input  logic              clk,
    input  logic              write_clk,   // clk gated by reg_we
    input  logic              rst_n,
    input  logic [3:0]        reg_addr,
    input  logic [7:0]        reg_wdata,
    input  logic              reg_we,
    output logic [7:0]        reg_rdata,

    // settings
    output logic              track_only,
    output logic [1:0]        n_sel,
    output logic [3:0]        band_set,
    output logic [10:0]       code_set,
    output logic signed [9:0] offset_set,
    output logic [7:0]        kp_track,
    output logic [7:0]        ki_track,
    output logic [7:0]        kp_acquire,
    output logic [7:0]        ki_acquire,
    output logic [7:0]        slope,

    // one-cycle strobes
    output logic              manual_start,
    output logic              restart,

    // read-back
    input  logic              lock,
    input  logic              cal_fail,
    input  logic              relock_req,
    input  logic              tracking,
    input  logic [3:0]        state_code,
    input  logic [3:0]        band,
    input  logic [10:0]       code,
    input  logic signed [9:0] offset,
    input  logic [8:0]        count
);

    // ADDRESSES
    localparam logic [3:0] CONTROL     = 4'd0;
    localparam logic [3:0] N_SEL       = 4'd1;
    localparam logic [3:0] STATUS      = 4'd2;
    localparam logic [3:0] BAND        = 4'd3;
    localparam logic [3:0] CODE_LOW    = 4'd4;
    localparam logic [3:0] CODE_HIGH   = 4'd5;
    localparam logic [3:0] OFFSET_LOW  = 4'd6;
    localparam logic [3:0] OFFSET_HIGH = 4'd7;
    localparam logic [3:0] KP_TRACK    = 4'd8;
    localparam logic [3:0] KI_TRACK    = 4'd9;
    localparam logic [3:0] KP_ACQUIRE  = 4'd10;
    localparam logic [3:0] KI_ACQUIRE  = 4'd11;
    localparam logic [3:0] SLOPE       = 4'd12;
    localparam logic [3:0] COUNT_LOW   = 4'd13;
    localparam logic [3:0] COUNT_HIGH  = 4'd14;

    logic manual;

    // STROBES
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            manual_start <= 1'b0;
            restart      <= 1'b0;
        end else begin
            manual_start <= reg_we && reg_addr == CONTROL && reg_wdata[0];
            restart      <= reg_we && (reg_addr == CONTROL && reg_wdata[2] && !reg_wdata[0] || reg_addr == N_SEL);
        end
    end

    // WRITES
    always_ff @(posedge write_clk or negedge rst_n) begin
        if (!rst_n) begin
            manual       <= 1'b0;
            track_only   <= 1'b0;
            n_sel        <= 2'b01;        // N = 16
            band_set     <= 4'd8;
            code_set     <= 11'd1024;
            offset_set   <= '0;
            kp_track     <= 8'd64;        // 4.0 LSB, 4.4, 1.5 MHz at 94 kHz per LSB
            ki_track     <= 8'd49;        // 0.19 LSB, 0.8
            kp_acquire   <= 8'd94;        // 5.9 LSB, 2.2 MHz
            ki_acquire   <= 8'd105;       // 0.41 LSB
            slope        <= 8'd66;        // codes per count at 94 kHz per LSB
        end else if (reg_we) begin
            case (reg_addr)
                CONTROL: begin
                    manual     <= reg_wdata[0];
                    track_only <= reg_wdata[1];
                end
                N_SEL:       n_sel             <= reg_wdata[1:0];
                BAND:        band_set          <= reg_wdata[3:0];
                CODE_LOW:    code_set[7:0]     <= reg_wdata;
                CODE_HIGH:   code_set[10:8]    <= reg_wdata[2:0];
                OFFSET_LOW:  offset_set[7:0]   <= reg_wdata;
                OFFSET_HIGH: offset_set[9:8]   <= reg_wdata[1:0];
                KP_TRACK:    kp_track          <= reg_wdata;
                KI_TRACK:    ki_track          <= reg_wdata;
                KP_ACQUIRE:  kp_acquire        <= reg_wdata;
                KI_ACQUIRE:  ki_acquire        <= reg_wdata;
                SLOPE:       slope             <= reg_wdata;
                default: ;
            endcase
        end
    end

    // READS
    always_comb begin
        case (reg_addr)
            CONTROL:     reg_rdata = {6'd0, track_only, manual};
            N_SEL:       reg_rdata = {6'd0, n_sel};
            STATUS:      reg_rdata = {state_code, tracking, relock_req, cal_fail, lock};
            BAND:        reg_rdata = {4'd0, band};
            CODE_LOW:    reg_rdata = code[7:0];
            CODE_HIGH:   reg_rdata = {5'd0, code[10:8]};
            OFFSET_LOW:  reg_rdata = offset[7:0];
            OFFSET_HIGH: reg_rdata = {{6{offset[9]}}, offset[9:8]};
            KP_TRACK:    reg_rdata = kp_track;
            KI_TRACK:    reg_rdata = ki_track;
            KP_ACQUIRE:  reg_rdata = kp_acquire;
            KI_ACQUIRE:  reg_rdata = ki_acquire;
            SLOPE:       reg_rdata = slope;
            COUNT_LOW:   reg_rdata = count[7:0];
            COUNT_HIGH:  reg_rdata = {7'd0, count[8]};
            default:     reg_rdata = 8'd0;
        endcase
    end

endmodule
