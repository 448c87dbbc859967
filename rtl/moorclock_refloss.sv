// Loss-of-reference detector, clocked by fb.
// The ref domain runs a two-bit Gray beat that the fb domain watches, and four
// fb cycles without a change mark the reference lost. The pump is held and the
// output sent to bypass at once, and pd follows once on_byp is seen, or after
// 16 fb cycles with rstb held low when the bypass clock is stopped.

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

    logic [1:0] beat;
    logic [1:0] beat_sync;
    logic [1:0] beat_last;
    logic [1:0] missed;
    logic [3:0] timer;
    logic       lost_launch;
    logic       clear_n;

    // The ring is stopped once pd is asserted, so nothing in this domain can
    // clear itself. The ref domain clears it asynchronously when it restarts.
    assign clear_n = rst_n && !clear;

    // ref beat
    always_ff @(negedge ref_clk or negedge rst_n) begin
        if (!rst_n)
            beat <= '0;
        else
            beat <= {beat[0], !beat[1]};
    end

    moorclock_sync #(.WIDTH(2)) beat_synchronizer (
        .clk  (fb),
        .rst_n(rst_n),
        .d    (beat),
        .q    (beat_sync)
    );

    moorclock_sync on_byp_synchronizer (
        .clk  (fb),
        .rst_n(rst_n),
        .d    (on_byp),
        .q    (on_byp_fb)
    );

    // missing beats
    always_ff @(posedge fb or negedge clear_n) begin
        if (!clear_n) begin
            beat_last <= '0;
            missed    <= '0;
            lost      <= 1'b0;
        end else begin
            beat_last <= beat_sync;
            if (beat_sync != beat_last)
                missed <= '0;
            else if (missed == 2'd3)
                lost <= 1'b1;
            else
                missed <= missed + 2'd1;
        end
    end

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
