// Register block, written on ref and read without a clock

module moorclock_regs (
    input  logic       clk,
    input  logic       rst_n,
    input  logic [2:0] reg_addr,
    // Bits 7:6 of every register are reserved.
    /* verilator lint_off UNUSEDSIGNAL */
    input  logic [7:0] reg_wdata,
    /* verilator lint_on UNUSEDSIGNAL */
    input  logic       reg_we,
    output logic [7:0] reg_rdata,

    output logic       enable,
    output logic [1:0] nsel,
    output logic       force_bypass,
    output logic       auto_relock,
    output logic       manual_band,
    output logic       start_request,
    output logic       enable_write,
    output logic       band_write,

    input  logic [3:0] band,
    input  logic       locked,
    input  logic       cal_done,
    input  logic       cal_fail,
    input  logic       ref_lost,
    input  logic       lock_lost_set,
    input  logic       lock_lost_now,
    input  logic       on_bypass
);

    localparam logic [2:0] CTRL   = 3'd0;
    localparam logic [2:0] BAND   = 3'd1;
    localparam logic [2:0] STATUS = 3'd2;
    localparam logic [2:0] CLEAR  = 3'd3;

    logic ctrl_write;
    logic lock_lost;

    assign ctrl_write    = reg_we && reg_addr == CTRL;
    assign band_write    = reg_we && reg_addr == BAND;
    assign enable_write  = ctrl_write && reg_wdata[0];
    assign start_request = enable_write && (!enable || reg_wdata[2:1] != nsel);

    // CTRL
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            enable       <= 1'b1;
            nsel         <= 2'd0;
            force_bypass <= 1'b0;
            auto_relock  <= 1'b0;
            manual_band  <= 1'b0;
        end else if (ctrl_write) begin
            enable       <= reg_wdata[0];
            nsel         <= reg_wdata[2:1];
            force_bypass <= reg_wdata[3];
            auto_relock  <= reg_wdata[4];
            manual_band  <= reg_wdata[5];
        end
    end

    // sticky lock_lost
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            lock_lost <= 1'b0;
        else if (lock_lost_set)
            lock_lost <= 1'b1;
        else if (reg_we && reg_addr == CLEAR && reg_wdata[4])
            lock_lost <= 1'b0;
    end

    // read
    always_comb begin
        case (reg_addr)
            CTRL:    reg_rdata = {2'b00, manual_band, auto_relock, force_bypass, nsel, enable};
            BAND:    reg_rdata = {4'b0000, band};
            STATUS:  reg_rdata = {2'b00, on_bypass, lock_lost || lock_lost_now, ref_lost,
                                  cal_fail, cal_done, locked};
            default: reg_rdata = 8'd0;
        endcase
    end

endmodule
