// Control logic of moorclock, clocked only by the reference and the feedback clock.
// The ref domain holds the registers, the start-up sequencer with its band search,
// and the ref side of the lock detector. The fb domain counts feedback edges for
// the search and the lock detector, and watches the reference so that it can park
// the loop on its own when the reference stops.

module moorclock_ctrl #(
    parameter int TOL  = 7,
    parameter int WAIT = 100
) (
    input  logic       \ref ,
    input  logic       fb,
    input  logic       rst_n,
    input  logic       on_byp,

    input  logic [2:0] reg_addr,
    input  logic [7:0] reg_wdata,
    input  logic       reg_we,
    output logic [7:0] reg_rdata,

    output logic [3:0] band,
    output logic [1:0] nsel,
    output logic       hold,
    output logic       preset,
    output logic       sel,
    output logic       rstb,
    output logic       pd
);

    logic       enable;
    logic [1:0] nsel_request;
    logic       force_bypass;
    logic       auto_relock;
    logic       manual_band;
    logic       start_request;
    logic       enable_write;
    logic       band_write;
    logic [3:0] band_reg;
    logic       on_byp_ref;
    logic       on_byp_fb;
    logic       window;
    logic       ack;
    logic       ack_sync;
    logic [6:0] count;
    logic       run;
    logic       locked;
    logic       lock_dropped;
    logic       loss_clear;
    logic       lost;
    logic       lost_pd;
    logic       lost_rstb_low;
    logic       lost_sync;
    logic       cal_done;
    logic       cal_fail;
    logic       seq_hold;
    logic       seq_sel;
    logic       seq_rstb;
    logic       seq_pd;

    moorclock_regs registers (
        .clk          (\ref ),
        .rst_n        (rst_n),
        .reg_addr     (reg_addr),
        .reg_wdata    (reg_wdata),
        .reg_we       (reg_we),
        .reg_rdata    (reg_rdata),
        .enable       (enable),
        .nsel         (nsel_request),
        .force_bypass (force_bypass),
        .auto_relock  (auto_relock),
        .manual_band  (manual_band),
        .start_request(start_request),
        .enable_write (enable_write),
        .band_write   (band_write),
        .band         (band_reg),
        .locked       (locked && !lost),
        .cal_done     (cal_done),
        .cal_fail     (cal_fail),
        .ref_lost     (lost),
        .lock_lost_set(lock_dropped || (lost_sync && locked)),
        .lock_lost_now(lost && locked),
        .on_bypass    (lost ? on_byp_fb : on_byp_ref)
    );

    moorclock_sync on_byp_synchronizer (
        .clk  (\ref ),
        .rst_n(rst_n),
        .d    (on_byp),
        .q    (on_byp_ref)
    );

    moorclock_seq #(
        .TOL (TOL),
        .WAIT(WAIT)
    ) sequencer (
        .clk          (\ref ),
        .rst_n        (rst_n),
        .enable       (enable),
        .nsel_request (nsel_request),
        .force_bypass (force_bypass),
        .auto_relock  (auto_relock),
        .manual_band  (manual_band),
        .start_request(start_request),
        .enable_write (enable_write),
        .band_write   (band_write),
        .band_wdata   (reg_wdata[3:0]),
        .on_byp_sync  (on_byp_ref),
        .lost_sync    (lost_sync),
        .locked       (locked),
        .ack_sync     (ack_sync),
        .count        (count),
        .window       (window),
        .loss_clear   (loss_clear),
        .run          (run),
        .band_reg     (band_reg),
        .band         (band),
        .nsel         (nsel),
        .hold         (seq_hold),
        .preset       (preset),
        .sel          (seq_sel),
        .rstb         (seq_rstb),
        .pd           (seq_pd),
        .cal_done     (cal_done),
        .cal_fail     (cal_fail)
    );

    // band search count
    moorclock_window window_counter (
        .fb    (fb),
        .rst_n (rst_n),
        .window(window),
        .count (count),
        .ack   (ack)
    );

    moorclock_sync ack_synchronizer (
        .clk  (\ref ),
        .rst_n(rst_n),
        .d    (ack),
        .q    (ack_sync)
    );

    moorclock_lock lock_detector (
        .ref_clk     (\ref ),
        .fb          (fb),
        .rst_n       (rst_n),
        .run         (run),
        .locked      (locked),
        .lock_dropped(lock_dropped)
    );

    moorclock_refloss reference_monitor (
        .ref_clk      (\ref ),
        .fb           (fb),
        .rst_n        (rst_n),
        .clear        (loss_clear),
        .on_byp       (on_byp),
        .lost         (lost),
        .lost_pd      (lost_pd),
        .lost_rstb_low(lost_rstb_low),
        .lost_sync    (lost_sync),
        .on_byp_fb    (on_byp_fb)
    );

    // The fb domain overrides the sequencer while the reference is gone.
    assign hold = seq_hold || lost;
    assign sel  = seq_sel || lost;
    assign pd   = seq_pd || lost_pd;
    assign rstb = seq_rstb && !lost_rstb_low;

endmodule
