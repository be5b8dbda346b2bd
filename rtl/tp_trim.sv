// tp_trim: binary trim search of the ring code against REFCLK
//
// On start, tp_trim searches CODE from the MSB down: each trial sets one bit,
// counts ring cycles over 256 REFCLK cycles and keeps the bit while the ring is
// still faster than 1.000 MHz (count above 7812.5). It then ends on whichever of
// CODE and CODE+1 is nearer the target, reusing the counts of the bit trials, so
// at most seven windows are opened. A search needs the analog block's enable ens
// high throughout: one started with ens low, or that sees it low, ends at once
// with done and err high and CODE back at its value before the start. The counter
// runs on the ring clock and acknowledges every window through synchronisers, so a
// ring that is stopped, or stops inside a window, counts zero and reads as too slow.

module tp_trim #(
    parameter int unsigned WINDOW_CYCLES = 256,
    parameter int unsigned TARGET_TWICE  = 15625,  // 2 x 1 MHz x 256 / 32.768 kHz
    parameter int unsigned ACK_TIMEOUT   = 8,
    parameter logic [5:0]  RESET_CODE    = 6'd4
) (
    input  logic       clk_ring,
    input  logic       clk_ref,
    input  logic       rst_n,
    input  logic       start,
    input  logic       ens,
    output logic [5:0] code,
    output logic       done,
    output logic       err
);

    // reset synchronisers, asserted at once and released on each domain's clock
    logic [1:0] ref_reset_sync;
    logic [1:0] ring_reset_sync;
    logic       ref_rst_n;
    logic       ring_rst_n;

    always_ff @(posedge clk_ref or negedge rst_n)
        if (!rst_n) ref_reset_sync <= 2'b00;
        else        ref_reset_sync <= {ref_reset_sync[0], 1'b1};

    always_ff @(posedge clk_ring or negedge rst_n)
        if (!rst_n) ring_reset_sync <= 2'b00;
        else        ring_reset_sync <= {ring_reset_sync[0], 1'b1};

    assign ref_rst_n  = ref_reset_sync[1];
    assign ring_rst_n = ring_reset_sync[1];

    // ring side: window request in, count while it is high, acknowledge back
    logic [1:0]  request_sync;
    logic        request_seen;
    logic [15:0] ring_count;
    logic        window_request;

    always_ff @(posedge clk_ring or negedge ring_rst_n)
        if (!ring_rst_n) request_sync <= 2'b00;
        else             request_sync <= {request_sync[0], window_request};

    always_ff @(posedge clk_ring or negedge ring_rst_n)
        if (!ring_rst_n) request_seen <= 1'b0;
        else             request_seen <= request_sync[1];

    always_ff @(posedge clk_ring or negedge ring_rst_n)
        if (!ring_rst_n)
            ring_count <= '0;
        else if (request_sync[1] && !request_seen)
            ring_count <= 16'd1;
        else if (request_sync[1] && ring_count != 16'hffff)
            ring_count <= ring_count + 16'd1;

    // reference side: acknowledge, start and enable in
    logic [1:0] ack_sync;
    logic [1:0] start_sync;
    logic       start_seen;
    logic [1:0] ens_sync;
    logic       acknowledged;
    logic       enabled;

    always_ff @(posedge clk_ref or negedge ref_rst_n)
        if (!ref_rst_n) begin
            ack_sync   <= 2'b00;
            start_sync <= 2'b00;
            start_seen <= 1'b0;
        end else begin
            ack_sync   <= {ack_sync[0], request_seen};
            start_sync <= {start_sync[0], start};
            start_seen <= start_sync[1];
        end

    // The ring may be stopped when ens falls, so ens is synchronised on REFCLK.
    // It resets low like start, so a start and ens that rise together arrive together.
    always_ff @(posedge clk_ref or negedge ref_rst_n)
        if (!ref_rst_n) ens_sync <= 2'b00;
        else            ens_sync <= {ens_sync[0], ens};

    assign acknowledged = ack_sync[1];
    assign enabled      = ens_sync[1];

    // search
    typedef enum logic [2:0] {
        IDLE,
        SETTLE,
        OPEN,
        CLOSE,
        DECIDE,
        FINISH,
        ABORT
    } state_t;

    state_t      state;
    logic [5:0]  base;          // bits kept so far
    logic [5:0]  start_code;    // CODE before the search, restored by ABORT
    logic [2:0]  bit_index;
    logic        last_trial;    // the extra window at code 0
    logic [8:0]  timer;
    logic [15:0] trial_count;
    logic [15:0] count_low;     // count at the last kept trial, CODE
    logic [15:0] count_high;    // count at the last cleared trial, CODE + 1
    logic        have_high;
    logic [5:0]  trial_code;
    logic [16:0] twice_count;
    logic        faster;        // the trial's ring is faster than the target
    logic [16:0] excess_low;
    logic [16:0] shortfall_high;

    assign trial_code  = last_trial ? 6'd0 : (base | (6'd1 << bit_index));
    assign twice_count = {trial_count, 1'b0};
    assign faster      = twice_count > 17'(TARGET_TWICE);

    // distances of CODE and CODE + 1 from the target, both in doubled counts
    assign excess_low     = {count_low, 1'b0} - 17'(TARGET_TWICE);
    assign shortfall_high = 17'(TARGET_TWICE) - {count_high, 1'b0};

    always_ff @(posedge clk_ref or negedge ref_rst_n)
        if (!ref_rst_n) begin
            state          <= IDLE;
            code           <= RESET_CODE;
            done           <= 1'b0;
            err            <= 1'b0;
            window_request <= 1'b0;
            base           <= '0;
            start_code     <= RESET_CODE;
            bit_index      <= 3'd5;
            last_trial     <= 1'b0;
            timer          <= '0;
            trial_count    <= '0;
            count_low      <= '0;
            count_high     <= '0;
            have_high      <= 1'b0;
        end else if (!enabled && state != IDLE && state != ABORT) begin
            // powered down during the search: every state but IDLE gives up at once
            window_request <= 1'b0;
            state          <= ABORT;
        end else begin
            case (state)
                IDLE:
                    if (start_sync[1] && !start_seen) begin
                        done       <= 1'b0;
                        err        <= 1'b0;
                        start_code <= code;
                        base       <= '0;
                        bit_index  <= 3'd5;
                        last_trial <= 1'b0;
                        have_high  <= 1'b0;
                        timer      <= '0;
                        if (enabled) begin
                            code  <= 6'd32;
                            state <= SETTLE;
                        end else begin
                            state <= ABORT;
                        end
                    end

                // The ring side must have seen the last window close, or its count
                // would run on from that window. A ring stopped at this code never
                // lets go, and the trial counts zero without a window.
                SETTLE:
                    if (!acknowledged) begin
                        window_request <= 1'b1;
                        timer          <= '0;
                        state          <= OPEN;
                    end else if (timer == 9'(ACK_TIMEOUT - 1)) begin
                        trial_count <= '0;
                        state       <= DECIDE;
                    end else begin
                        timer <= timer + 9'd1;
                    end

                OPEN:
                    if (timer == 9'(WINDOW_CYCLES - 1)) begin
                        window_request <= 1'b0;
                        trial_count    <= '0;
                        timer          <= '0;
                        if (acknowledged) state <= CLOSE;
                        else              state <= DECIDE;
                    end else begin
                        timer <= timer + 9'd1;
                    end

                // The count is read only once the ring side has let go, when it no
                // longer moves. A ring that stopped inside the window never lets go.
                CLOSE:
                    if (!acknowledged) begin
                        trial_count <= ring_count;
                        state       <= DECIDE;
                    end else if (timer == 9'(ACK_TIMEOUT - 1)) begin
                        trial_count <= '0;
                        state       <= DECIDE;
                    end else begin
                        timer <= timer + 9'd1;
                    end

                DECIDE: begin
                    timer <= '0;
                    if (last_trial) begin
                        if (twice_count < 17'(TARGET_TWICE)) begin
                            // slower than the target even at code 0
                            code  <= 6'd0;
                            err   <= 1'b1;
                            state <= FINISH;
                        end else begin
                            count_low <= trial_count;
                            code      <= 6'd0;
                            state     <= FINISH;
                        end
                    end else begin
                        if (faster) begin
                            base       <= trial_code;
                            count_low  <= trial_count;
                        end else begin
                            count_high <= trial_count;
                            have_high  <= 1'b1;
                        end

                        if (bit_index != 3'd0) begin
                            bit_index <= bit_index - 3'd1;
                            code      <= (faster ? trial_code : base) | (6'd1 << (bit_index - 3'd1));
                            state     <= SETTLE;
                        end else if (!faster && base == 6'd0) begin
                            // no bit kept: code 0 has not been counted yet
                            last_trial <= 1'b1;
                            code       <= 6'd0;
                            state      <= SETTLE;
                        end else begin
                            code  <= faster ? trial_code : base;
                            state <= FINISH;
                        end
                    end
                end

                // the nearer of CODE and CODE + 1, the lower on a tie; at 63 the ring
                // is still faster than the target and CODE + 1 does not exist. A count
                // of zero at CODE + 1 saw no clock, and is never the nearer.
                FINISH: begin
                    if (!have_high) begin
                        err <= 1'b1;
                    end else if (!err && count_high != '0 && shortfall_high < excess_low) begin
                        code <= code + 6'd1;
                    end
                    done  <= 1'b1;
                    state <= IDLE;
                end

                // A window left open on a stopped ring is closed by the next
                // search's SETTLE, which waits for the acknowledge to fall.
                ABORT: begin
                    code  <= start_code;
                    done  <= 1'b1;
                    err   <= 1'b1;
                    state <= IDLE;
                end

                default:
                    state <= IDLE;
            endcase
        end

endmodule
