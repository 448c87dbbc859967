// Lock detector built on two free-running edge counters, one per clock.
// The fb count crosses into the ref domain in Gray code, and every 32 ref
// cycles we sample the difference of the two counts. Five equal samples in a
// row declare lock, and a move of two or more from the value at lock loses it.

module moorclock_lock (
    input  logic ref_clk,
    input  logic fb,
    input  logic rst_n,
    input  logic run,
    output logic locked,
    output logic lock_dropped
);

    logic       run_launch;
    logic       run_fb;
    logic [7:0] fb_count;
    logic [7:0] fb_gray;
    logic [7:0] fb_gray_sync;
    logic [7:0] fb_seen;
    logic [7:0] ref_count;
    logic [7:0] difference;
    logic [7:0] last_difference;
    logic [7:0] lock_difference;
    logic [7:0] drift;
    logic [2:0] equal_samples;
    logic       sample;
    logic       moved;

    // run into the fb domain
    always_ff @(negedge ref_clk or negedge rst_n) begin
        if (!rst_n)
            run_launch <= 1'b0;
        else
            run_launch <= run;
    end

    moorclock_sync run_synchronizer (
        .clk  (fb),
        .rst_n(rst_n),
        .d    (run_launch),
        .q    (run_fb)
    );

    // fb counter and Gray launch
    always_ff @(posedge fb or negedge rst_n) begin
        if (!rst_n)
            fb_count <= '0;
        else if (!run_fb)
            fb_count <= '0;
        else
            fb_count <= fb_count + 8'd1;
    end

    always_ff @(negedge fb or negedge rst_n) begin
        if (!rst_n)
            fb_gray <= '0;
        else
            fb_gray <= fb_count ^ (fb_count >> 1);
    end

    moorclock_sync #(.WIDTH(8)) gray_synchronizer (
        .clk  (ref_clk),
        .rst_n(rst_n),
        .d    (fb_gray),
        .q    (fb_gray_sync)
    );

    // Gray to binary
    always_comb begin
        for (int i = 0; i < 8; i++)
            fb_seen[i] = ^(fb_gray_sync >> i);
    end

    // ref counter and sampling
    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n)
            ref_count <= '0;
        else if (!run)
            ref_count <= '0;
        else
            ref_count <= ref_count + 8'd1;
    end

    assign sample     = run && ref_count[4:0] == 5'd31;
    assign difference = ref_count - fb_seen;
    assign drift      = difference - lock_difference;
    assign moved      = !(drift == 8'd0 || drift == 8'd1 || drift == 8'd255);

    // lock rule
    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            last_difference <= '0;
            lock_difference <= '0;
            equal_samples   <= '0;
            locked          <= 1'b0;
            lock_dropped    <= 1'b0;
        end else begin
            lock_dropped <= 1'b0;
            if (!run) begin
                last_difference <= '0;
                equal_samples   <= '0;
                locked          <= 1'b0;
            end else if (sample) begin
                last_difference <= difference;
                if (locked) begin
                    if (moved) begin
                        locked        <= 1'b0;
                        lock_dropped  <= 1'b1;
                        equal_samples <= '0;
                    end
                end else if (difference != last_difference) begin
                    equal_samples <= '0;
                end else if (equal_samples == 3'd3) begin
                    locked          <= 1'b1;
                    lock_difference <= difference;
                end else begin
                    equal_samples <= equal_samples + 3'd1;
                end
            end
        end
    end

endmodule
