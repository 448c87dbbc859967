// Loss-of-reference detector, clocked by fb.
// Every edge of ref restarts a count of fb edges, and the fifth fb edge after
// the last reference edge marks the reference lost, once four whole fb cycles
// have passed without one. The pump is held and the output sent to bypass at
// once, and pd follows once on_byp is seen, or after 16 fb cycles with rstb
// held low when the bypass clock is stopped.

module moorclock_refloss (
    input  logic ref_clk,
    input  logic fb,
    input  logic rst_n,
    input  logic clear,
    input  logic on_byp,
    output logic lost,
    output logic lost_pd,
    output logic lost_rstb_low,
    output logic lost_sync,
    output logic on_byp_fb
);

    logic       clear_n;
    logic       high_clear_n;
    logic       low_clear_n;
    logic [3:0] high_count;
    logic [3:0] low_count;
    logic       lost_high;
    logic       lost_low;
    logic [3:0] timer;
    logic       lost_launch;

    // The ring is stopped once pd is asserted, so nothing in this domain can
    // clear itself. The ref domain clears it asynchronously when it restarts.
    assign clear_n = rst_n && !clear;

    // The reference itself clears the counts, which shift in ones. A rising ref
    // edge releases the count of fb falling edges and a falling one the count of
    // fb rising edges, so at lock each release sits half an fb cycle from the
    // next edge it counts. Only the first flop can see a release inside its
    // recovery window, and its D is already 1, so it has a whole fb cycle to
    // settle before the second one takes it, as in a reset synchronizer.
    assign high_clear_n = clear_n && ref_clk;
    assign low_clear_n  = clear_n && !ref_clk;

    // fb edges since the last reference edge
    always_ff @(negedge fb or negedge high_clear_n) begin
        if (!high_clear_n)
            high_count <= '0;
        else
            high_count <= {high_count[2:0], 1'b1};
    end

    always_ff @(posedge fb or negedge low_clear_n) begin
        if (!low_clear_n)
            low_count <= '0;
        else
            low_count <= {low_count[2:0], 1'b1};
    end

    // fifth edge, held until the ref domain clears it
    always_ff @(negedge fb or negedge clear_n) begin
        if (!clear_n)
            lost_high <= 1'b0;
        else if (high_count[3])
            lost_high <= 1'b1;
    end

    always_ff @(posedge fb or negedge clear_n) begin
        if (!clear_n)
            lost_low <= 1'b0;
        else if (low_count[3])
            lost_low <= 1'b1;
    end

    assign lost = lost_high || lost_low;

    moorclock_sync on_byp_synchronizer (
        .clk  (fb),
        .rst_n(rst_n),
        .d    (on_byp),
        .q    (on_byp_fb)
    );

    // power down after the bypass switch
    always_ff @(posedge fb or negedge clear_n) begin
        if (!clear_n) begin
            timer         <= '0;
            lost_pd       <= 1'b0;
            lost_rstb_low <= 1'b0;
        end else if (lost) begin
            if (timer != 4'd15)
                timer <= timer + 4'd1;
            if (!on_byp_fb && timer == 4'd15)
                lost_rstb_low <= 1'b1;
            // on_byp is skipped for two cycles after sel rose, as in the sequencer
            if ((on_byp_fb && timer >= 4'd2) || timer == 4'd15)
                lost_pd <= 1'b1;
        end
    end

    // lost into the ref domain
    always_ff @(negedge fb or negedge clear_n) begin
        if (!clear_n)
            lost_launch <= 1'b0;
        else
            lost_launch <= lost;
    end

    moorclock_sync lost_synchronizer (
        .clk  (ref_clk),
        .rst_n(rst_n),
        .d    (lost_launch),
        .q    (lost_sync)
    );

endmodule
