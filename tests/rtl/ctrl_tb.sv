// Self-checking testbench of moorclock_ctrl around a behavioural ring and mux
`timescale 1ps / 1fs

module ctrl_tb;

    localparam real REF_HZ    = 250.0e6;
    localparam real TOP_HZ    = 8.3e9;
    localparam real BAND_STEP = 0.125;

    // stimulus
    logic       ref_clk = 1'b0;
    logic       ref_on = 1'b1;
    logic       bypass_on = 1'b1;
    logic       byp_clk = 1'b0;
    logic       rst_n;
    logic [2:0] reg_addr = 3'd2;
    logic [7:0] reg_wdata = 8'd0;
    logic       reg_we = 1'b0;

    // controls from the logic
    logic [7:0] rdata;
    logic [3:0] band;
    logic [1:0] nsel;
    logic       hold;
    logic       preset;
    logic       sel;
    logic       rstb;
    logic       pd;

    // ring and loop stand-in
    real        shift = 1.0;
    real        fine = 0.0;
    real        fine_limit = 0.10;
    logic       aligned = 1'b0;
    logic       fb_free = 1'b0;
    logic       fb;
    logic       on_byp;

    int         failures = 0;
    int         cases = 0;
    int         cold_start_cycles = -1;
    logic       watch_loss = 1'b1;

    moorclock_ctrl dut (
        .\ref (ref_clk), .fb(fb), .rst_n(rst_n), .on_byp(on_byp),
        .reg_addr(reg_addr), .reg_wdata(reg_wdata), .reg_we(reg_we), .reg_rdata(rdata),
        .band(band), .nsel(nsel), .hold(hold), .preset(preset), .sel(sel), .rstb(rstb), .pd(pd)
    );

    // clocks
    always begin
        #2000;
        if (ref_on)
            ref_clk = 1'b1;
        #2000;
        ref_clk = 1'b0;
    end

    always begin
        #5000;
        if (bypass_on)
            byp_clk = !byp_clk;
    end

    function automatic int divide_ratio(input logic [1:0] code);
        return code == 2'd0 ? 16 : code == 2'd1 ? 20 : 24;
    endfunction

    function automatic real ring_hz(input logic [3:0] code);
        return shift * TOP_HZ / (1.0 + BAND_STEP * code);
    endfunction

    function automatic real magnitude(input real value);
        return value < 0.0 ? -value : value;
    endfunction

    // Ideal count error of a band, in counts of a 64-cycle window.
    function automatic real count_error(input logic [3:0] code, input logic [1:0] divide_code);
        return magnitude(64.0 * ring_hz(code) / (divide_ratio(divide_code) * REF_HZ) - 64.0);
    endfunction

    function automatic real needed_fine(input logic [3:0] code);
        return divide_ratio(nsel) * REF_HZ / ring_hz(code) - 1.0;
    endfunction

    // Fine range whose end leaves the ring exactly 1 % short of the target.
    function automatic real one_percent_short(input real needed);
        return magnitude((needed > 0.0 ? 0.99 : 1.01) * (1.0 + needed) - 1.0);
    endfunction

    // free-running ring at the divider output
    initial begin
        forever begin
            if (pd || shift == 0.0) begin
                fb_free = 1'b0;
                wait (!pd && shift != 0.0);
            end else begin
                #(1.0e12 * divide_ratio(nsel) / (2.0 * ring_hz(band) * (1.0 + fine)));
                fb_free = !fb_free;
            end
        end
    end

    assign fb = aligned ? ref_clk : fb_free;

    // Loop stand-in: preset parks the fine tuning at mid range, hold freezes it,
    // and otherwise it slews toward the target, clamped at the end of its range.
    always #4000 begin
        real target;
        target = needed_fine(band);
        if (target > fine_limit)
            target = fine_limit;
        if (target < -fine_limit)
            target = -fine_limit;
        if (preset)
            fine = 0.0;
        else if (!hold && ref_on) begin
            if (magnitude(target - fine) <= 0.002)
                fine = target;
            else
                fine = fine + (target > fine ? 0.002 : -0.002);
        end
        if (preset || hold || !ref_on || pd || magnitude(needed_fine(band) - fine) > 1.0e-9)
            aligned = 1'b0;
    end

    // Edges of the locked ring are placed exactly on the reference edges.
    always @(negedge ref_clk)
        if (!aligned && !preset && !hold && !pd && ref_on && fb_free == 1'b0
            && magnitude(needed_fine(band) - fine) <= 1.0e-9)
            aligned = 1'b1;

    // output mux stand-in, bypass side only
    logic [1:0] byp_sel;
    always @(posedge byp_clk or negedge rstb)
        if (!rstb)
            byp_sel <= 2'b00;
        else
            byp_sel <= {byp_sel[0], sel};
    assign on_byp = byp_sel[1];

    // checks
    task automatic check(input logic condition, input string message);
        if (!condition) begin
            failures++;
            $display("FAIL at %t: %s", $realtime, message);
        end
    endtask

    // STATUS, read while the port rests at address 2
    logic [7:0] status;
    assign status = reg_addr == 3'd2 ? rdata : 8'hxx;

    // pd only once the bypass side drives the output or rstb parks it
    always @(posedge pd)
        if (rst_n === 1'b1)
            check(sel && (on_byp || !rstb), "pd rose before the output left the ring");

    // the band moves only with the filter preset and the pump held
    logic [3:0] band_before = 4'd0;
    always @(negedge ref_clk) begin
        if (rst_n === 1'b1 && band != band_before && reg_addr == 3'd2 && !rdata[1])
            check(preset && hold, "band changed during search without preset and hold");
        band_before = band;
    end

`ifdef TRACE
    always @(posedge ref_clk)
        if (dut.sequencer.state == 4'd4 && dut.sequencer.ack_done)
            $display("%t trial band %0d count %0d", $realtime, band, dut.sequencer.measured);

    always @(status or sel or rstb or pd or hold or preset or on_byp or band or nsel)
        $display("%t status %b sel %b rstb %b pd %b hold %b preset %b on_byp %b band %0d nsel %0d state %0d",
                 $realtime, status, sel, rstb, pd, hold, preset, on_byp, band, nsel, dut.sequencer.state);
`endif

    // the ring is selected only when locked
    always @(negedge sel)
        if (rst_n === 1'b1)
            check(reg_addr != 3'd2 || rdata[0], "output moved to the ring before lock");

    // no false loss of reference while the reference runs
    realtime ref_started = 0;
    always @(ref_on)
        if (ref_on)
            ref_started = $realtime;
    always @(posedge dut.lost)
        if (watch_loss && ref_on && $realtime - ref_started > 40000.0)
            check(1'b0, "reference declared lost while it runs");

    // The flag rises on the fifth fb edge after the last reference edge, counting
    // fb falling edges while ref is high and rising edges while it is low.
    int fb_rises = 0;
    int fb_falls = 0;
    always @(ref_clk) begin
        fb_rises = 0;
        fb_falls = 0;
    end
    always @(posedge fb)
        fb_rises++;
    always @(negedge fb)
        fb_falls++;
    always @(posedge dut.lost) begin
        #1;
        check((ref_clk ? fb_falls : fb_rises) == 5,
              $sformatf("reference declared lost after %0d fb edges, not 5", ref_clk ? fb_falls : fb_rises));
    end

    // register port
    task automatic write(input logic [2:0] address, input logic [7:0] data);
        @(negedge ref_clk);
        reg_addr  = address;
        reg_wdata = data;
        reg_we    = 1'b1;
        @(negedge ref_clk);
        reg_we   = 1'b0;
        reg_addr = 3'd2;
        #1;
    endtask

    task automatic reset_logic();
        ref_on    = 1'b1;
        aligned   = 1'b0;
        fine      = 0.0;
        reg_we    = 1'b0;
        reg_addr  = 3'd2;
        #1 rst_n  = 1'b0;
        byp_sel   = 2'b00;
        #20000;
        @(negedge ref_clk);
        rst_n = 1'b1;
    endtask

    // Wait up to `limit` reference cycles for STATUS bit `position` to read `value`.
    task automatic wait_status(input int position, input logic value, input int limit, output int cycles);
        cycles = 0;
        while (status[position] !== value && cycles < limit) begin
            @(posedge ref_clk);
            cycles++;
        end
    endtask

    task automatic expect_lock(input string name, input int limit, output int cycles);
        wait_status(0, 1'b1, limit, cycles);
        check(status[0] === 1'b1, {name, ": no lock"});
        check((status[1] === 1'b1 || dut.manual_band) && status[2] === 1'b0,
              {name, ": calibration not passed"});
        repeat (4) @(posedge ref_clk);
        check(!sel && rstb && !preset && !hold && !pd, {name, ": controls wrong at lock"});
    endtask

    task automatic expect_band(input string name);
        real best;
        best = 1.0e9;
        for (int code = 0; code < 16; code++)
            if (count_error(4'(code), nsel) < best)
                best = count_error(4'(code), nsel);
        check(count_error(band, nsel) <= best + 2.0,
              $sformatf("%s: band %0d is %.1f counts off, best %.1f", name, band, count_error(band, nsel), best));
    endtask

    // A ring that cannot reach the target by 1 % must never read locked, and
    // must drop lock and set lock_lost if it drifts there after lock.
    task automatic never_locked(input string name, input int span);
        int seen;
        seen = 0;
        repeat (span) begin
            @(posedge ref_clk);
            if (status[0] === 1'b1)
                seen++;
        end
        check(seen == 0, $sformatf("%s: read locked in %0d of %0d cycles", name, seen, span));
    endtask

    int cycles;

    initial begin
        $timeformat(-9, 1, " ns", 12);

        // cold start
        cases++;
        shift = 1.0;
        fine_limit = 0.10;
        reset_logic();
        check(preset && hold && sel && pd, "cold start: controls wrong after reset");
        expect_lock("cold start", 3000, cycles);
        cold_start_cycles = cycles;
        expect_band("cold start");

        // nsel write while locked
        cases++;
        write(3'd0, 8'h03);
        repeat (2) @(posedge ref_clk);
        check(sel && preset && hold && !status[0], "nsel write: no restart");
        check(nsel == 2'd0 || on_byp, "nsel write: nsel applied before bypass");
        expect_lock("nsel write", 3000, cycles);
        check(nsel == 2'd1, "nsel write: nsel not applied");
        expect_band("nsel write");

        // reference stop and return with auto_relock
        cases++;
        write(3'd0, 8'h13);
        repeat (100) @(posedge ref_clk);
        ref_on = 1'b0;
        #60000;
        check(hold && sel, "reference stop: pump not held or output not on bypass");
        #400000;
        check(pd, "reference stop: ring not powered down");
        check(status[3] === 1'b1, "reference stop: ref_lost not set");
        check(status[0] === 1'b0, "reference stop: locked still reads 1");
        check(status[4] === 1'b1, "reference stop: lock_lost not set");
        check(status[5] === 1'b1, "reference stop: on_bypass not set");
        ref_on = 1'b1;
        expect_lock("reference return", 3000, cycles);
        check(status[3] === 1'b0, "reference return: ref_lost still set");
        check(status[4] === 1'b1, "reference return: lock_lost cleared");
        write(3'd3, 8'h10);
        check(status[4] === 1'b0, "CLEAR: lock_lost still set");

        // Three missed reference edges leave 3.5 fb cycles, so nothing is flagged,
        // and the count difference moves, so lock is lost and found again.
        cases++;
        @(posedge ref_clk);
        ref_on = 1'b0;
        #13000;
        ref_on = 1'b1;
        repeat (2) @(posedge ref_clk);
        check(!dut.lost && !hold && !sel && !pd && status[3] === 1'b0, "three missed edges: reference declared lost");
        wait_status(4, 1'b1, 100, cycles);
        check(status[4] === 1'b1, "three missed edges: lock_lost not set");
        expect_lock("three missed edges", 3000, cycles);
        check(!dut.lost, "three missed edges: reference declared lost after the return");
        write(3'd3, 8'h10);

        // five missed edges leave 5.5 fb cycles, and auto_relock restarts
        cases++;
        @(posedge ref_clk);
        ref_on = 1'b0;
        #21000;
        check(dut.lost && hold && sel, "five missed edges: reference not declared lost");
        ref_on = 1'b1;
        expect_lock("five missed edges", 3000, cycles);
        write(3'd3, 8'h10);

        // 1 % frequency error after lock
        cases++;
        fine_limit = one_percent_short(needed_fine(band));
        wait_status(4, 1'b1, 400, cycles);
        check(status[4] === 1'b1, "1 % drift: lock_lost not set");
        $display("lock_lost_after_drift_cycles = %0d", cycles);
        never_locked("1 % drift", 4000);

        // 1 % frequency error from the start
        cases++;
        shift = 1.0;
        fine_limit = 0.10;
        reset_logic();
        wait_status(1, 1'b1, 3000, cycles);
        check(status[1] === 1'b1 && status[2] === 1'b0, "1 % start: calibration not passed");
        fine_limit = one_percent_short(needed_fine(band));
        never_locked("1 % start", 4000);

        // bypass clock stopped at start-up
        cases++;
        shift = 1.0;
        fine_limit = 0.10;
        bypass_on = 1'b0;
        reset_logic();
        repeat (24) @(posedge ref_clk);
        check(!rstb && !pd, "stopped bypass: rstb not held low or pd not released");
        expect_lock("stopped bypass", 3000, cycles);
        bypass_on = 1'b1;

        // bypass side left enabled with its clock stopped
        cases++;
        reset_logic();
        byp_sel = 2'b11;
        bypass_on = 1'b0;
        expect_lock("stuck bypass", 3000, cycles);
        repeat (72) @(posedge ref_clk);
        check(!on_byp && rstb, "stuck bypass: bypass side not cleared");
        bypass_on = 1'b1;

        // band map shifted against the nominal ring
        for (int index = 0; index < 6; index++) begin
            real shifts [6];
            shifts = '{0.75, 0.8, 0.965, 1.035, 1.2, 1.25};
            cases++;
            shift = shifts[index];
            fine_limit = 0.10;
            reset_logic();
            write(3'd0, 8'h05);
            expect_lock($sformatf("shift %.3f", shift), 3000, cycles);
            expect_band($sformatf("shift %.3f", shift));
        end

        // calibration that cannot succeed
        cases++;
        shift = 0.4;
        reset_logic();
        wait_status(1, 1'b1, 3000, cycles);
        check(status[2] === 1'b1, "slow ring: cal_fail not set");
        never_locked("slow ring", 1000);
        check(sel && preset && hold, "slow ring: output left bypass or loop released");

        // dead ring
        cases++;
        shift = 0.0;
        reset_logic();
        wait_status(1, 1'b1, 3000, cycles);
        check(status[2] === 1'b1, "dead ring: cal_fail not set");
        check(sel && preset && hold, "dead ring: output left bypass or loop released");

        // disable and enable
        cases++;
        shift = 1.0;
        fine_limit = 0.10;
        reset_logic();
        expect_lock("enable", 3000, cycles);
        write(3'd0, 8'h00);
        repeat (40) @(posedge ref_clk);
        check(sel && pd && on_byp, "disable: not parked on bypass");
        write(3'd0, 8'h01);
        expect_lock("enable again", 3000, cycles);

        // reference stop without auto_relock and with the bypass clock stopped
        cases++;
        repeat (20) @(posedge ref_clk);
        bypass_on = 1'b0;
        ref_on = 1'b0;
        #400000;
        check(pd && !rstb && status[3] === 1'b1, "reference stop, no bypass: not parked");
        ref_on = 1'b1;
        repeat (200) @(posedge ref_clk);
        check(status[3] === 1'b1 && status[0] === 1'b0 && pd, "no auto_relock: restarted by itself");
        bypass_on = 1'b1;
        write(3'd0, 8'h01);
        expect_lock("restart after loss", 3000, cycles);

        // manual band
        cases++;
        write(3'd0, 8'h20);
        write(3'd1, 8'h09);
        write(3'd0, 8'h21);
        expect_lock("manual band", 3000, cycles);
        check(band == 4'd9 && status[1] === 1'b0, "manual band: band not taken from BAND");

        // force_bypass while locked
        cases++;
        write(3'd0, 8'h29);
        repeat (20) @(posedge ref_clk);
        check(sel && on_byp && status[0] === 1'b1 && !preset, "force_bypass: not on bypass while locked");
        write(3'd0, 8'h21);
        repeat (20) @(posedge ref_clk);
        check(!sel && !on_byp, "force_bypass: not back on the ring");

        // loss detector against the ring's whole range, one band, no tuning
        for (int index = 0; index < 9; index++) begin
            real ratios [9];
            ratios = '{0.45, 0.5, 0.55, 1.0, 1.6, 1.65, 2.0, 3.2, 7.0};
            cases++;
            fine_limit = 0.0;
            shift = ratios[index] * 16.0 * REF_HZ / TOP_HZ;
            reset_logic();
            write(3'd0, 8'h20);
            write(3'd1, 8'h00);
            write(3'd0, 8'h21);
            repeat (2000) @(posedge ref_clk);
            check(status[3] === 1'b0 && !pd,
                  $sformatf("ratio %.2f: reference reported lost or ring powered down", ratios[index]));
            check((status[0] === 1'b1) == (ratios[index] == 1.0),
                  $sformatf("ratio %.2f: lock reads %b", ratios[index], status[0]));
        end

        $display("failures = %0d", failures);
        $display("cases = %0d", cases);
        $display("cold_start_cycles = %0d", cold_start_cycles);
        $display("ctrl_tb done");
        $finish;
    end

endmodule
