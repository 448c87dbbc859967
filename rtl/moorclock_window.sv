// Feedback edge count of one band trial, inside the window opened by the ref domain

module moorclock_window (
    input  logic       fb,
    input  logic       rst_n,
    input  logic       window,
    output logic [6:0] count,
    output logic       ack
);

    logic window_sync;
    logic window_last;

    moorclock_sync window_synchronizer (
        .clk  (fb),
        .rst_n(rst_n),
        .d    (window),
        .q    (window_sync)
    );

    // Count saturates, so that a very fast ring never wraps to a slow reading.
    always_ff @(posedge fb or negedge rst_n) begin
        if (!rst_n) begin
            window_last <= 1'b0;
            count       <= '0;
        end else begin
            window_last <= window_sync;
            if (window_sync && !window_last)
                count <= 7'd1;
            else if (window_sync && count != 7'd127)
                count <= count + 7'd1;
        end
    end

    // ack rises once the count is frozen and falls when the next window opens
    always_ff @(negedge fb or negedge rst_n) begin
        if (!rst_n)
            ack <= 1'b0;
        else if (window_sync)
            ack <= 1'b0;
        else if (window_last)
            ack <= 1'b1;
    end

endmodule
