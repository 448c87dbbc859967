// Unknown outputs of moorclock_ctrl after reset, with clocks running and stopped
`timescale 1ps / 1ps

module reset_tb;

    logic       ref_clk = 1'b0;
    logic       fb = 1'b0;
    logic       rst_n;
    logic       on_byp = 1'b0;
    logic [2:0] reg_addr = 3'd0;
    logic [7:0] reg_wdata = 8'd0;
    logic       reg_we = 1'b0;
    logic       clocks_on = 1'b0;
    int         unknowns = 0;

    logic [7:0] rdata   [2];
    logic [3:0] band    [2];
    logic [1:0] nsel    [2];
    logic       hold    [2];
    logic       preset  [2];
    logic       sel     [2];
    logic       rstb    [2];
    logic       pd      [2];

    // Instance 0 sees the clocks; instance 1 never gets an edge.
    logic       ref_gated;
    logic       fb_gated;
    assign ref_gated = ref_clk && clocks_on;
    assign fb_gated  = fb && clocks_on;

    moorclock_ctrl running (
        .\ref (ref_gated), .fb(fb_gated), .rst_n(rst_n), .on_byp(on_byp),
        .reg_addr(reg_addr), .reg_wdata(reg_wdata), .reg_we(reg_we), .reg_rdata(rdata[0]),
        .band(band[0]), .nsel(nsel[0]), .hold(hold[0]), .preset(preset[0]),
        .sel(sel[0]), .rstb(rstb[0]), .pd(pd[0])
    );

    moorclock_ctrl stopped (
        .\ref (1'b0), .fb(1'b0), .rst_n(rst_n), .on_byp(on_byp),
        .reg_addr(reg_addr), .reg_wdata(reg_wdata), .reg_we(reg_we), .reg_rdata(rdata[1]),
        .band(band[1]), .nsel(nsel[1]), .hold(hold[1]), .preset(preset[1]),
        .sel(sel[1]), .rstb(rstb[1]), .pd(pd[1])
    );

    always #2000 ref_clk = !ref_clk;
    always #1650 fb = !fb;

    task automatic count_unknown(input string name, input logic unknown);
        if (unknown) begin
            unknowns++;
            $display("unknown: %s at %0t ps", name, $time);
        end
    endtask

    task automatic check(input int side, input string phase);
        for (int address = 0; address < 8; address++) begin
            reg_addr = 3'(address);
            #1;
            count_unknown($sformatf("%s reg_rdata at address %0d", phase, address), ^rdata[side] === 1'bx);
        end
        reg_addr = 3'd2;
        count_unknown({phase, " band"},   ^band[side] === 1'bx);
        count_unknown({phase, " nsel"},   ^nsel[side] === 1'bx);
        count_unknown({phase, " hold"},   hold[side] === 1'bx || hold[side] === 1'bz);
        count_unknown({phase, " preset"}, preset[side] === 1'bx || preset[side] === 1'bz);
        count_unknown({phase, " sel"},    sel[side] === 1'bx || sel[side] === 1'bz);
        count_unknown({phase, " rstb"},   rstb[side] === 1'bx || rstb[side] === 1'bz);
        count_unknown({phase, " pd"},     pd[side] === 1'bx || pd[side] === 1'bz);
    endtask

    initial begin
        // reset with both clocks stopped
        #1 rst_n = 1'b0;
        #5000;
        check(1, "stopped, in reset");
        rst_n = 1'b1;
        #5000;
        check(1, "stopped, after reset");

        // reset with both clocks running
        rst_n = 1'b0;
        clocks_on = 1'b1;
        #20000;
        check(0, "running, in reset");
        rst_n = 1'b1;
        #400000;
        check(0, "running, after reset");

        $display("reset_unknowns = %0d", unknowns);
        $display("reset_tb done");
        $finish;
    end

endmodule
