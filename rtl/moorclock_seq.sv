// Start-up sequencer and band search, clocked by ref.
// Every start moves the output to bypass, applies nsel with the filter preset,
// and then runs a four-bit successive-approximation search over the band code,
// counting fb edges in 64-cycle windows. The neighbour of the final code is
// counted too, and the code nearer 64 counts is kept before the loop is let go.

module moorclock_seq #(
    parameter int TOL  = 7,
    parameter int WAIT = 100
) (
    input  logic       clk,
    input  logic       rst_n,

    input  logic       enable,
    input  logic [1:0] nsel_request,
    input  logic       force_bypass,
    input  logic       auto_relock,
    input  logic       manual_band,
    input  logic       start_request,
    input  logic       enable_write,
    input  logic       band_write,
    input  logic [3:0] band_wdata,

    input  logic       on_byp_sync,
    input  logic       lost_sync,
    input  logic       locked,
    input  logic       ack_sync,
    input  logic [6:0] count,

    output logic       window,
    output logic       loss_clear,
    output logic       run,
    output logic [3:0] band_reg,
    output logic [3:0] band,
    output logic [1:0] nsel,
    output logic       hold,
    output logic       preset,
    output logic       sel,
    output logic       rstb,
    output logic       pd,
    output logic       cal_done,
    output logic       cal_fail
);

    typedef enum logic [3:0] {
        START, SETTLE, TRIAL, COUNT, ACK, RUN, FAIL, STOP, OFF
    } state_t;

    localparam int TIMER_BITS = $clog2(WAIT > 64 ? WAIT : 64);
    localparam logic [TIMER_BITS-1:0] SETTLE_LAST  = TIMER_BITS'(WAIT - 1);
    localparam logic [TIMER_BITS-1:0] TRIAL_LAST   = TIMER_BITS'(7);
    localparam logic [TIMER_BITS-1:0] WINDOW_LAST  = TIMER_BITS'(63);
    localparam logic [TIMER_BITS-1:0] TIMEOUT_LAST = TIMER_BITS'(15);
    localparam logic [6:0] TARGET    = 7'd64;
    localparam logic [6:0] TOLERANCE = 7'(TOL);

    state_t                state;
    state_t                state_next;
    logic [TIMER_BITS-1:0] timer;
    logic [3:0]            code;
    logic [3:0]            code_next;
    logic [1:0]            bit_index;
    logic [1:0]            bit_index_next;
    logic                  neighbour;
    logic [3:0]            first_code;
    logic [6:0]            first_error;
    logic                  ack_opened;
    logic                  stopped_by_loss;
    logic                  ring_ok;
    logic                  ring_ok_next;
    logic                  rstb_low;
    logic [5:0]            ring_wait;
    logic                  restart;
    logic                  bypass_ready;
    logic                  ack_done;
    logic [6:0]            measured;
    logic [6:0]            error;
    logic                  too_fast;
    logic                  finish;
    logic [3:0]            finish_code;
    logic [6:0]            finish_error;
    logic                  searching_next;

    // trial result
    assign measured = (ack_sync && ack_opened) ? count : 7'd0;
    assign error    = measured >= TARGET ? measured - TARGET : TARGET - measured;
    assign too_fast = measured > TARGET;
    assign ack_done = (ack_sync && ack_opened) || timer == TIMEOUT_LAST;

    // Trust on_byp only from the third cycle after sel rose. An earlier value left
    // the synchronizer before sel did, and may show the bypass side on its way out.
    assign bypass_ready = (on_byp_sync && timer >= TIMER_BITS'(2)) || timer == TIMEOUT_LAST;
    assign restart = start_request
                  || (enable_write && (state == OFF || state == FAIL))
                  || (state == OFF && enable && auto_relock && stopped_by_loss);

    // next state
    always_comb begin
        state_next = state;
        if (restart)
            state_next = START;
        else if (!enable && state != STOP && state != OFF)
            state_next = STOP;
        else if (lost_sync && (state != START || timer >= TIMER_BITS'(4)) && state != STOP && state != OFF)
            state_next = STOP;
        else begin
            case (state)
                START:   if (bypass_ready && !lost_sync) state_next = SETTLE;
                SETTLE:  if (timer == SETTLE_LAST) begin
                             if (manual_band)
                                 state_next = RUN;
                             else
                                 state_next = TRIAL;
                         end
                TRIAL:   if (timer == TRIAL_LAST) state_next = COUNT;
                COUNT:   if (timer == WINDOW_LAST) state_next = ACK;
                ACK:     if (ack_done) state_next = TRIAL;
                STOP:    if (bypass_ready) state_next = OFF;
                default: state_next = state;
            endcase
        end

        // search step
        code_next      = code;
        bit_index_next = bit_index;
        finish         = 1'b0;
        finish_code    = code;
        finish_error   = error;
        if (state == ACK && state_next == TRIAL) begin
            if (neighbour) begin
                finish = 1'b1;
                if (first_error <= error) begin
                    finish_code  = first_code;
                    finish_error = first_error;
                end
            end else if (bit_index != 2'd0) begin
                code_next      = too_fast ? code : code & ~(4'd1 << bit_index);
                code_next      = code_next | (4'd1 << (bit_index - 2'd1));
                bit_index_next = bit_index - 2'd1;
            end else if (too_fast && code == 4'd15) begin
                finish = 1'b1;
            end else begin
                code_next = too_fast ? code + 4'd1 : code - 4'd1;
            end
            if (finish && finish_error > TOLERANCE)
                state_next = FAIL;
            else if (finish)
                state_next = RUN;
        end
        if (state_next == START)
            code_next = 4'd8;

        searching_next = state_next == TRIAL || state_next == COUNT || state_next == ACK
                      || (state_next == SETTLE && !manual_band);
        ring_ok_next   = state_next == RUN && (ring_ok || locked);
    end

    // state, timer and search registers
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state           <= START;
            timer           <= '0;
            code            <= 4'd8;
            bit_index       <= 2'd3;
            neighbour       <= 1'b0;
            first_code      <= '0;
            first_error     <= '0;
            ack_opened      <= 1'b0;
            stopped_by_loss <= 1'b0;
            band_reg        <= '0;
            cal_done        <= 1'b0;
            cal_fail        <= 1'b0;
        end else begin
            state <= state_next;
            if (state_next != state)
                timer <= '0;
            else if (timer != '1)
                timer <= timer + 1'b1;

            code      <= code_next;
            bit_index <= state_next == START ? 2'd3 : bit_index_next;
            if (state_next == START)
                neighbour <= 1'b0;
            else if (state == ACK && state_next == TRIAL && bit_index == 2'd0 && !neighbour) begin
                neighbour   <= 1'b1;
                first_code  <= code;
                first_error <= error;
            end

            if (state == TRIAL)
                ack_opened <= 1'b0;
            else if (state == COUNT && !ack_sync)
                ack_opened <= 1'b1;

            if (state == START)
                stopped_by_loss <= 1'b0;
            else if (lost_sync)
                stopped_by_loss <= 1'b1;

            if (finish)
                band_reg <= finish_code;
            else if (band_write && manual_band)
                band_reg <= band_wdata;

            if (state_next == START) begin
                cal_done <= 1'b0;
                cal_fail <= 1'b0;
            end else if (finish) begin
                cal_done <= 1'b1;
                cal_fail <= finish_error > TOLERANCE;
            end
        end
    end

    // analog controls
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            band     <= '0;
            nsel     <= '0;
            hold     <= 1'b1;
            preset   <= 1'b1;
            sel      <= 1'b1;
            rstb_low <= 1'b0;
            ring_wait <= '0;
            pd       <= 1'b1;
            run      <= 1'b0;
            ring_ok  <= 1'b0;
        end else begin
            if (searching_next)
                band <= code_next;
            else if (finish)
                band <= finish_code;
            else if (band_write && manual_band)
                band <= band_wdata;
            else
                band <= band_reg;

            if (state == START && state_next == SETTLE)
                nsel <= nsel_request;

            hold    <= state_next != RUN;
            preset  <= state_next != RUN;
            run     <= state_next == RUN;
            pd      <= state_next == OFF || ((state_next == START || state_next == STOP) && pd);
            ring_ok <= ring_ok_next;
            sel     <= !(ring_ok_next && !force_bypass);

            // Hold rstb low when the bypass side did not answer, because its clock
            // may be stopped with the mux stuck on the other side.
            if (state_next == START && state != START)
                rstb_low <= 1'b0;
            else if (((state == START && state_next == SETTLE) || (state == STOP && state_next == OFF))
                     && !on_byp_sync)
                rstb_low <= 1'b1;
            else if (ring_wait == 6'd62 && on_byp_sync)
                rstb_low <= 1'b1;
            else if (ring_ok_next && !force_bypass)
                rstb_low <= 1'b0;

            // A bypass side whose clock stopped while it was enabled never lets go.
            // When on_byp stays high for 64 cycles after sel fell, we pulse rstb.
            // That is long enough for two cycles of a bypass clock down to 8 MHz.
            if (sel || state != RUN)
                ring_wait <= '0;
            else if (on_byp_sync && ring_wait != 6'd63)
                ring_wait <= ring_wait + 6'd1;
        end
    end

    assign rstb = !rstb_low;

    // launches into the fb domain
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            window     <= 1'b0;
            loss_clear <= 1'b1;
        end else begin
            window     <= state == COUNT;
            loss_clear <= state == START && timer < TIMER_BITS'(2);
        end
    end

endmodule
