// trim_rtl_tb: self-checking testbench of tp_trim around the ring model
//
// Expected results come from the model's frequencies and the search's rules,
// never from the RTL's counters. A ring that does not run for a whole window
// reads zero (too slow), and a search never ends on a reading of zero. A search
// that sees ens low ends at once with err, on the code it started from.

`timescale 1ns / 1ps

module trim_rtl_tb;

    localparam real F_REF_NOMINAL = 32768.0;
    localparam int  WINDOW_CYCLES = 256;
    localparam int  MAX_WINDOWS   = 7;
    // REFCLK cycles allowed beyond the windows: 20 for each trial (its settling,
    // close handshake and decision, both up to the acknowledge time-out of 8
    // cycles) and 8 for the start synchroniser and the last step
    localparam int  CYCLES_PER_TRIAL = 20;
    localparam int  CYCLES_START     = 8;
    // REFCLK cycles from ens falling to done: its two synchroniser flops and
    // two steps of the search, with one to spare
    localparam int  CYCLES_ENABLE    = 5;

    // ---- clocks and the design -----------------------------------------------

    real        f_ref_hz = F_REF_NOMINAL;
    logic       clk_ref  = 1'b0;
    always #(1.0e9 / (2.0 * f_ref_hz)) clk_ref = ~clk_ref;

    logic       rst_n;          // unknown at power-up, low from 1 ns
    logic       start = 1'b0;
    logic [5:0] code;
    logic       done;
    logic       err;

    // The bench stops the ring two ways: at every code from gate_k up (case c), or
    // from some instant, for good or for a while (cases d and i).
    logic       ck_model;
    logic       ring_run = 1'b1;
    logic       ens      = 1'b1;
    int         gate_k   = 64;
    wire        clk_ring = ck_model & ring_run & (int'(code) < gate_k);

    tp_ring_model ring (.code(code), .ck(ck_model));

    tp_trim dut (
        .clk_ring(clk_ring),
        .clk_ref (clk_ref),
        .rst_n   (rst_n),
        .start   (start),
        .ens     (ens),
        .code    (code),
        .done    (done),
        .err     (err)
    );

    // ---- bookkeeping --------------------------------------------------------

    int    failures = 0;
    string failed_list = "";
    string case_misses;
    int    case_failures;

    function automatic real abs_real(input real value);
        return value < 0.0 ? -value : value;
    endfunction

    function automatic real t_ref_ns();
        return 1.0e9 / f_ref_hz;
    endfunction

    // text, a separator where it is not empty, and more
    function automatic string append(input string text, input string separator, input string more);
        if (text.len() == 0) return more;
        return {text, separator, more};
    endfunction

    task automatic expect_that(input string what, input bit ok);
        if (!ok) begin
            case_failures++;
            case_misses = append(case_misses, ", ", what);
        end
    endtask

    task automatic begin_case();
        case_failures = 0;
        case_misses   = "";
    endtask

    task automatic end_case(input string name, input string line);
        if (case_failures == 0) begin
            $display("case %s PASS  %s", name, line);
        end else begin
            $display("case %s FAIL  %s  [missed: %s]", name, line, case_misses);
            failed_list = append(failed_list, "; ", {name, ": ", case_misses});
        end
        failures += case_failures;
    endtask

    // windows: rising edges of the search's window request
    int  windows;
    int  window_counts[$];
    bit  search_over;
    always @(posedge dut.window_request) windows++;

    // ---- the model's frequencies --------------------------------------------

    real freq [0:63];

    task automatic read_model();
        for (int index = 0; index < 64; index++) begin
            freq[index] = ring.f_mhz(6'(index));
            if (!(freq[index] > 0.0))
                $fatal(1, "trim_rtl_tb: the model's frequency at code %0d is %g MHz", index, freq[index]);
        end
    endtask

    // the code of all 64 whose model frequency is nearest the target
    function automatic int nearest_code(input real target);
        int best = 0;
        for (int index = 1; index < 64; index++)
            if (abs_real(freq[index] - target) < abs_real(freq[best] - target)) best = index;
        return best;
    endfunction

    // one count of a window, in MHz: the target is 7812.5 counts
    function automatic real count_mhz(input real target);
        return target / 7812.5;
    endfunction

    // A code as near the target as the nearest within two counts, which a window
    // of 256 REFCLK cycles cannot tell apart.
    function automatic bit as_near(input int value, input real target);
        return abs_real(freq[value] - target)
               <= abs_real(freq[nearest_code(target)] - target) + 2.0 * count_mhz(target);
    endfunction

    // ---- the rules, read on the model's frequencies -------------------------

    // scenario of the ring for the reference
    int  sc_gate_k;        // no clock at codes from here up
    int  sc_stop_trial;    // stopped for good inside this trial's window (0: never)
    int  sc_pause_trial;   // paused inside this trial's window (0: never)
    real sc_pause_scale;   // share of that window in which it ran

    task automatic scenario_clear();
        sc_gate_k      = 64;
        sc_stop_trial  = 0;
        sc_pause_trial = 0;
        sc_pause_scale = 1.0;
    endtask

    function automatic real reading(input int trial, input int value);
        if (value >= sc_gate_k) return 0.0;
        if (sc_stop_trial > 0 && trial >= sc_stop_trial) return 0.0;
        if (trial == sc_pause_trial) return freq[value] * sc_pause_scale;
        return freq[value];
    endfunction

    int  ref_code;
    bit  ref_err;
    int  ref_trials;
    int  ref_windows;
    bit  ref_marginal;     // some decision within two counts of going the other way
    int  ref_trial_code [1:7];
    real ref_trial_mhz  [1:7];

    task automatic reference(input real target);
        int  base;
        bit  have_high;
        real low_mhz;
        real high_mhz;
        real value_mhz;
        real margin;
        base         = 0;
        have_high    = 1'b0;
        low_mhz      = 0.0;
        high_mhz     = 0.0;
        ref_marginal = 1'b0;
        ref_err      = 1'b0;
        margin       = 2.0 * count_mhz(target);
        ref_trials   = 0;
        for (int bit_index = 5; bit_index >= 0; bit_index--) begin
            ref_trials++;
            ref_trial_code[ref_trials] = base | (1 << bit_index);
            value_mhz = reading(ref_trials, ref_trial_code[ref_trials]);
            ref_trial_mhz[ref_trials] = value_mhz;
            if (abs_real(value_mhz - target) < margin) ref_marginal = 1'b1;
            if (value_mhz > target) begin
                base    = ref_trial_code[ref_trials];
                low_mhz = value_mhz;
            end else begin
                have_high = 1'b1;
                high_mhz  = value_mhz;
            end
        end
        ref_code = base;
        if (base == 0) begin
            ref_trials++;
            ref_trial_code[ref_trials] = 0;
            value_mhz = reading(ref_trials, 0);
            ref_trial_mhz[ref_trials] = value_mhz;
            if (abs_real(value_mhz - target) < margin) ref_marginal = 1'b1;
            if (value_mhz < target) ref_err = 1'b1;
            low_mhz = value_mhz;
        end
        if (!ref_err) begin
            if (!have_high) begin
                ref_err = 1'b1;                     // 63 and still faster
            end else if (high_mhz > 0.0) begin
                if (abs_real((target - high_mhz) - (low_mhz - target)) < margin) ref_marginal = 1'b1;
                if (target - high_mhz < low_mhz - target) ref_code = base + 1;
            end
        end
        ref_windows = (sc_stop_trial > 0 && sc_stop_trial <= ref_trials) ? sc_stop_trial : ref_trials;
    endtask

    function automatic string trial_list();
        string text = "";
        for (int trial = 1; trial <= ref_trials; trial++)
            text = append(text, " ", $sformatf("%0d", ref_trial_code[trial]));
        return text;
    endfunction

    // ---- driving a search ---------------------------------------------------

    real t_start;
    real t_done;
    real t_done_fall;
    always @(posedge done) t_done = $realtime;
    always @(negedge done) t_done_fall = $realtime;

    int  got_code;
    bit  got_err;
    int  got_windows;
    bit  got_done;
    real got_cycles;         // REFCLK cycles from the start edge to done

    task automatic reset_dut();
        @(negedge clk_ref);
        rst_n = 1'b0;
        repeat (4) @(posedge clk_ref);
        #(t_ref_ns() / 3.0);
        rst_n = 1'b1;
        // let both reset synchronisers let go (the ring's needs two ring edges)
        repeat (4) @(posedge clk_ref);
    endtask

    real target;             // MHz, 7812.5 counts a window

    // A case starts with REFCLK scaled to its target, the ring's clock running at
    // every code, and the rules read for that ring.
    task automatic start_case(input real mhz);
        begin_case();
        target   = mhz;
        f_ref_hz = F_REF_NOMINAL * mhz;
        ring_run = 1'b1;
        gate_k   = 64;
        scenario_clear();
        reference(target);
    endtask

    // no clock at codes from gate up, in the rules and on the ring, from a reset on
    task automatic reset_gated(input int gate);
        sc_gate_k = gate;
        reference(target);
        gate_k = gate;
        reset_dut();
    endtask

    // Raises start a third of a REFCLK cycle after an edge, holds it four cycles,
    // and waits for done to fall (when it was high) and to rise, or for a time-out
    // of twice the longest search.
    task automatic search();
        int limit;
        bit was_done;
        was_done    = done;
        windows     = 0;
        search_over = 1'b0;
        @(posedge clk_ref);
        #(t_ref_ns() / 3.0);
        start   = 1'b1;
        t_start = $realtime;
        repeat (4) @(posedge clk_ref);
        start = 1'b0;
        if (was_done) begin
            limit = 0;
            while (done && limit < 16) begin
                @(posedge clk_ref);
                limit++;
            end
        end
        limit = 0;
        while (!done && limit < 2 * (MAX_WINDOWS * (WINDOW_CYCLES + CYCLES_PER_TRIAL) + CYCLES_START)) begin
            @(posedge clk_ref);
            limit++;
        end
        #1;
        got_done    = done === 1'b1;
        got_code    = int'(code);
        got_err     = err === 1'b1;
        got_windows = windows;
        got_cycles  = got_done ? (t_done - t_start) / t_ref_ns() : -1.0;
        search_over = 1'b1;
        window_counts.push_back(windows);
    endtask

    // CK off from at_share of a window's length into the given window, for off_ns
    // (below zero: for good). Gives up when the search ends first.
    // (Static: Icarus 13 does not wake an event control in a process forked from an
    // automatic task.)
    int   stop_window;
    real  stop_share;
    real  stop_off_ns;
    event stop_armed;

    task automatic stop_ring_in_window(input int window_index, input real at_share, input real off_ns);
        windows     = 0;           // call it just before search()
        search_over = 1'b0;
        stop_window = window_index;
        stop_share  = at_share;
        stop_off_ns = off_ns;
        -> stop_armed;
    endtask

    always begin
        @(stop_armed);
        while (windows < stop_window && !search_over) @(windows or search_over);
        if (!search_over) begin
            #(stop_share * WINDOW_CYCLES * t_ref_ns());
            ring_run = 1'b0;
            if (stop_off_ns >= 0.0) begin
                #(stop_off_ns);
                ring_run = 1'b1;
            end
        end
    end

    // Power-down as the analog block does it: ENS falls at a ring edge and the
    // ring parks low two cycles later. On wake the ring runs 16 cycles before
    // ENS rises again.
    real t_ens_fall;

    task automatic power_down();
        @(posedge clk_ring);
        ens        = 1'b0;
        t_ens_fall = $realtime;
        repeat (2) @(negedge clk_ring);
        ring_run = 1'b0;
    endtask

    task automatic wake_up();
        @(negedge ck_model);
        ring_run = 1'b1;
        repeat (16) @(posedge clk_ring);
        ens = 1'b1;
    endtask

    // power-down from at_share into the given window, for off_ns, then a wake
    int   sleep_window;
    real  sleep_share;
    real  sleep_ns;
    event sleep_armed;

    task automatic sleep_in_window(input int window_index, input real at_share, input real off_ns);
        windows      = 0;          // call it just before search()
        search_over  = 1'b0;
        sleep_window = window_index;
        sleep_share  = at_share;
        sleep_ns     = off_ns;
        -> sleep_armed;
    endtask

    always begin
        @(sleep_armed);
        while (windows < sleep_window && !search_over) @(windows or search_over);
        if (!search_over) begin
            #(sleep_share * WINDOW_CYCLES * t_ref_ns());
            power_down();
            #(sleep_ns);
            wake_up();
        end
    end

    // the checks that every search shares
    task automatic check_search(input real target, input bit exact);
        int  bound;
        bound = ref_windows * WINDOW_CYCLES + ref_trials * CYCLES_PER_TRIAL + CYCLES_START;
        expect_that("done never rose", got_done);
        if (exact || !ref_marginal)
            expect_that($sformatf("code %0d, expected %0d", got_code, ref_code), got_code == ref_code);
        else
            expect_that($sformatf("code %0d, expected %0d within one (marginal)", got_code, ref_code),
                        got_code >= ref_code - 1 && got_code <= ref_code + 1);
        expect_that($sformatf("err %0d, expected %0d", got_err, ref_err), got_err == ref_err);
        expect_that($sformatf("%0d windows, expected %0d", got_windows, ref_windows),
                    got_windows == ref_windows);
        expect_that($sformatf("%0d windows, more than %0d", got_windows, MAX_WINDOWS),
                    got_windows <= MAX_WINDOWS);
        expect_that($sformatf("done after %.1f REFCLK cycles, bound %0d", got_cycles, bound),
                    got_done && got_cycles <= bound);
    endtask

    function automatic string search_summary(input real target);
        int bound;
        bound = ref_windows * WINDOW_CYCLES + ref_trials * CYCLES_PER_TRIAL + CYCLES_START;
        return $sformatf("code %0d (%.4f MHz, expected %0d), err %0d (expected %0d), %0d windows (expected %0d), done after %.1f REFCLK cycles (bound %0d)",
                         got_code, freq[got_code], ref_code, got_err, ref_err, got_windows, ref_windows,
                         got_cycles, bound);
    endfunction

    // ---- case b's watches ---------------------------------------------------

    bit watch_reset_code = 1'b0;   // code 4 from reset until start
    int reset_code_samples = 0;
    int reset_code_misses  = 0;
    always @(code or posedge clk_ref)
        if (watch_reset_code) begin
            reset_code_samples++;
            if (code !== 6'd4) reset_code_misses++;
        end

    bit         watch_hold = 1'b0;  // code, done and err held after done
    logic [5:0] hold_code;
    logic       hold_err;
    int         hold_misses = 0;
    always @(code or done or err or posedge clk_ref)
        if (watch_hold && (code !== hold_code || done !== 1'b1 || err !== hold_err)) hold_misses++;

    // case e: CODE + 1 must never wrap 63 to 0
    bit watch_wrap = 1'b0;
    int wraps = 0;
    logic [5:0] last_code;
    always @(code) begin
        if (watch_wrap && last_code == 6'd63 && code == 6'd0) wraps++;
        last_code = code;
    end

    // ---- the cases ----------------------------------------------------------

    initial begin
        string tables_arg;
        int    nearest;
        int    gate;
        int    hit;
        int    max_windows;
        string counts;
        int    code_before;
        real   after_ens;

        if (!$value$plusargs("tables=%s", tables_arg))
            $fatal(1, "trim_rtl_tb: no +tables=");

        #1;
        rst_n = 1'b0;
        #1;                        // the model has read its table
        read_model();
        $display("table: %s", tables_arg);
        $display("model f_mhz: code 0 %.4f, code 63 %.4f", freq[0], freq[63]);

        // a. normal search, and b. code 4 from reset until start, held after done
        start_case(1.0);
        nearest = nearest_code(target);
        #5;
        watch_reset_code = 1'b1;   // reset is asynchronous: code is 4 at once
        reset_dut();
        repeat (20) @(posedge clk_ref);   // ring running, start still low
        fork
            begin
                @(posedge start);
                watch_reset_code = 1'b0;
            end
        join_none
        search();
        expect_that("done never rose", got_done);
        expect_that($sformatf("code %0d, nearest %0d (%.4f MHz)", got_code, nearest, freq[nearest]),
                    as_near(got_code, target));
        expect_that("err high", !got_err);
        expect_that($sformatf("%0d windows, more than %0d", got_windows, MAX_WINDOWS), got_windows <= MAX_WINDOWS);
        expect_that($sformatf("%0d windows, rules give %0d", got_windows, ref_windows), got_windows == ref_windows);
        expect_that($sformatf("done after %.1f REFCLK cycles, bound %0d", got_cycles,
                              got_windows * WINDOW_CYCLES + ref_trials * CYCLES_PER_TRIAL + CYCLES_START),
                    got_done && got_cycles <= got_windows * WINDOW_CYCLES + ref_trials * CYCLES_PER_TRIAL + CYCLES_START);
        end_case("a", $sformatf("normal search at 1.000 MHz: code %0d (%.4f MHz), nearest %0d (%.4f MHz), err %0d, %0d windows (trials %s), done after %.1f REFCLK cycles, %0d windows x 256 + %.1f (bound %0d x 256 + %0d)",
                                got_code, freq[got_code], nearest, freq[nearest], got_err, got_windows, trial_list(),
                                got_cycles, got_windows, got_cycles - got_windows * WINDOW_CYCLES,
                                got_windows, ref_trials * CYCLES_PER_TRIAL + CYCLES_START));

        begin_case();
        hold_code  = code;
        hold_err   = err;
        watch_hold = 1'b1;
        repeat (100) @(posedge clk_ref);
        watch_hold = 1'b0;
        expect_that($sformatf("code left 4 %0d times before start", reset_code_misses), reset_code_misses == 0);
        expect_that("code not watched before start", reset_code_samples > 20);
        expect_that($sformatf("code, done or err moved %0d times after done", hold_misses), hold_misses == 0);
        end_case("b", $sformatf("code 4 from reset to start (%0d samples, %0d off), then %0d held with done and err for 100 REFCLK cycles (%0d moves)",
                                reset_code_samples, reset_code_misses, hold_code, hold_misses));

        // c1. ring stopped at the nearest code and above: ends just below it
        start_case(1.0);
        gate = nearest > 0 ? nearest : 1;
        reset_gated(gate);
        search();
        check_search(target, 1'b0);
        expect_that($sformatf("ended on stopped code %0d", got_code), got_code < gate);
        end_case("c1", {$sformatf("ring stopped at code %0d and up, expected the nearest running code: ", gate),
                        search_summary(target)});

        // c2. ring stopped at 32 and up with code 31 over twice the target: the
        //     zero reading at 32 is nearer in counts, yet no clock is no answer
        start_case(freq[31] / 2.5);
        reset_gated(32);
        search();
        check_search(target, 1'b0);
        expect_that($sformatf("ended on stopped code %0d", got_code), got_code < 32);
        end_case("c2", {$sformatf("ring stopped at code 32 and up, target %.4f MHz (REFCLK %.1f Hz), code 31 at %.4f MHz: ",
                                  target, f_ref_hz, freq[31]),
                        search_summary(target)});

        // d1. ring stops for good at 95% of the window of the first trial that
        //     reads fast with room to spare: that window never closes on the ring's
        //     side, so it and every later trial read zero (no stale count of the
        //     95% it ran), the later ones without a window
        start_case(1.0);
        hit = 1;
        for (int trial = ref_trials; trial >= 1; trial--)
            if (ref_trial_mhz[trial] * 0.95 > target * 1.01) hit = trial;
        sc_stop_trial = hit;
        reference(target);
        reset_dut();
        stop_ring_in_window(hit, 0.95, -1.0);
        search();
        check_search(target, 1'b1);
        end_case("d1", {$sformatf("ring stopped for good at 95%% of window %0d (code %0d, %.4f MHz), expected that and later trials too slow: ",
                                  hit, ref_trial_code[hit], freq[ref_trial_code[hit]]),
                        search_summary(target)});

        // d2. ring paused for a quarter of a window from 30% of the first trial
        //     that reads slow: it reads still slower, as before
        start_case(1.0);
        hit = 1;
        for (int trial = ref_trials; trial >= 1; trial--)
            if (ref_trial_mhz[trial] < target) hit = trial;
        sc_pause_trial = hit;
        sc_pause_scale = 0.75;
        reference(target);
        reset_dut();
        stop_ring_in_window(hit, 0.30, 0.25 * WINDOW_CYCLES * t_ref_ns());
        search();
        check_search(target, 1'b0);
        end_case("d2", {$sformatf("ring paused for 25%% of window %0d (code %0d, %.4f MHz), expected it to read 75%%: ",
                                  hit, ref_trial_code[hit], freq[ref_trial_code[hit]]),
                        search_summary(target)});

        // d3. ring paused for half a window from 25% of the first trial that reads
        //     fast: it reads half its frequency, slow unless over twice the target
        start_case(1.0);
        hit = 1;
        for (int trial = ref_trials; trial >= 1; trial--)
            if (ref_trial_mhz[trial] > target) hit = trial;
        sc_pause_trial = hit;
        sc_pause_scale = 0.5;
        reference(target);
        reset_dut();
        stop_ring_in_window(hit, 0.25, 0.5 * WINDOW_CYCLES * t_ref_ns());
        search();
        check_search(target, 1'b0);
        end_case("d3", {$sformatf("ring paused for 50%% of window %0d (code %0d, %.4f MHz), expected it to read 50%%: ",
                                  hit, ref_trial_code[hit], freq[ref_trial_code[hit]]),
                        search_summary(target)});

        // d4. ring stops at 99% of the window of that trial and runs again 20
        //     REFCLK cycles later, after the window has closed: the trial reads
        //     zero, and so may the next ones while the ring side still holds the
        //     window, but none reads faster than the model, so the search ends
        //     at or below the nearest code, and ends in time
        start_case(1.0);
        reset_dut();
        stop_ring_in_window(hit, 0.99, 20.0 * t_ref_ns());
        search();
        nearest = nearest_code(target);
        expect_that("done never rose", got_done);
        expect_that($sformatf("code %0d above the nearest %0d", got_code, nearest), got_code <= nearest);
        expect_that($sformatf("%0d windows, more than %0d", got_windows, MAX_WINDOWS), got_windows <= MAX_WINDOWS);
        expect_that($sformatf("done after %.1f REFCLK cycles, bound %0d", got_cycles,
                              got_windows * WINDOW_CYCLES + MAX_WINDOWS * CYCLES_PER_TRIAL + CYCLES_START),
                    got_done && got_cycles <= got_windows * WINDOW_CYCLES + MAX_WINDOWS * CYCLES_PER_TRIAL + CYCLES_START);
        end_case("d4", $sformatf("ring stopped at 99%% of window %0d for 20 REFCLK cycles, expected done and code at most %0d: code %0d (%.4f MHz), err %0d, %0d windows, done after %.1f REFCLK cycles",
                                 hit, nearest, got_code, freq[got_code], got_err, got_windows, got_cycles));

        // e. target beyond code 63: REFCLK slowed so the target is 80% of the
        //    model's frequency at 63; ends on 63 with err, never wrapping to 0
        start_case(0.8 * freq[63]);
        reset_dut();
        watch_wrap = 1'b1;
        search();
        hold_code  = code;
        hold_err   = err;
        watch_hold = 1'b1;
        repeat (20) @(posedge clk_ref);
        watch_hold = 1'b0;
        watch_wrap = 1'b0;
        check_search(target, 1'b1);
        expect_that("code not 63", got_code == 63);
        expect_that("err low", got_err);
        expect_that($sformatf("code wrapped from 63 to 0 %0d times", wraps), wraps == 0);
        expect_that("code, done or err moved after done", hold_misses == 0);
        end_case("e", {$sformatf("target %.4f MHz (REFCLK %.1f Hz), model %.4f MHz at 63: ", target, f_ref_hz, freq[63]),
                       search_summary(target), $sformatf(", %0d wraps to 0", wraps)});

        // f. target below code 0: REFCLK sped up so the target is 125% of the
        //    model's frequency at 0; ends on 0 with err after seven windows
        start_case(1.25 * freq[0]);
        reset_dut();
        search();
        check_search(target, 1'b1);
        expect_that("code not 0", got_code == 0);
        expect_that("err low", got_err);
        expect_that($sformatf("%0d windows, not 7", got_windows), got_windows == 7);
        end_case("f", {$sformatf("target %.4f MHz (REFCLK %.1f Hz), model %.4f MHz at 0: ", target, f_ref_hz, freq[0]),
                       search_summary(target)});

        // h. a second start after f's done, without a reset, at 1.000 MHz: done
        //    falls, and a new search ends on the nearest code with err low
        start_case(1.0);
        nearest = nearest_code(target);
        expect_that("f did not leave done high", done === 1'b1);
        search();
        check_search(target, 1'b0);
        expect_that($sformatf("code %0d, nearest %0d", got_code, nearest), as_near(got_code, target));
        expect_that("done did not fall after the start", t_done_fall > t_start);
        end_case("h", {"second start after done, no reset: ", search_summary(target),
                       $sformatf(", done fell %.1f REFCLK cycles after start", (t_done_fall - t_start) / t_ref_ns())});

        // i1. power-down at half of the first window that reads fast with room
        //     to spare, for 40 REFCLK cycles: done and err within CYCLES_ENABLE of ens
        //     falling, no later window, and h's code held through the wake
        start_case(1.0);
        hit = 1;
        for (int trial = ref_trials; trial >= 1; trial--)
            if (ref_trial_mhz[trial] > target * 1.01) hit = trial;
        code_before = int'(code);
        sleep_in_window(hit, 0.5, 40.0 * t_ref_ns());
        search();
        after_ens   = got_done ? (t_done - t_ens_fall) / t_ref_ns() : -1.0;
        hold_code   = code;
        hold_err    = err;
        hold_misses = 0;
        watch_hold  = 1'b1;
        wait (ens === 1'b1);
        repeat (20) @(posedge clk_ref);
        watch_hold = 1'b0;
        expect_that("done never rose", got_done);
        expect_that($sformatf("code %0d, expected %0d from before the search", got_code, code_before),
                    got_code == code_before);
        expect_that("err low", got_err);
        expect_that($sformatf("%0d windows, expected %0d", got_windows, hit), got_windows == hit);
        expect_that($sformatf("done %.1f REFCLK cycles after ens fell, bound %0d", after_ens, CYCLES_ENABLE),
                    got_done && after_ens >= 0.0 && after_ens <= CYCLES_ENABLE);
        expect_that($sformatf("code, done or err moved %0d times after done", hold_misses), hold_misses == 0);
        end_case("i1", $sformatf("power-down at 50%% of window %0d (code %0d) for 40 REFCLK cycles, expected code %0d with done and err at most %0d REFCLK cycles after ens fell: code %0d, err %0d, %0d windows, done %.1f cycles after ens fell, held through the wake (%0d moves)",
                                 hit, ref_trial_code[hit], code_before, CYCLES_ENABLE, got_code, got_err,
                                 got_windows, after_ens, hold_misses));

        // i2. start while powered down: done and err without a window, code held
        begin_case();
        code_before = int'(code);
        power_down();
        repeat (4) @(posedge clk_ref);
        search();
        expect_that("done never rose", got_done);
        expect_that($sformatf("code %0d, expected %0d from before the search", got_code, code_before),
                    got_code == code_before);
        expect_that("err low", got_err);
        expect_that($sformatf("%0d windows, expected 0", got_windows), got_windows == 0);
        expect_that($sformatf("done after %.1f REFCLK cycles, bound %0d", got_cycles, CYCLES_START),
                    got_done && got_cycles <= CYCLES_START);
        expect_that("done did not fall after the start", t_done_fall > t_start);
        end_case("i2", $sformatf("start with ens low, expected code %0d with done and err within %0d REFCLK cycles: code %0d, err %0d, %0d windows, done after %.1f REFCLK cycles",
                                 code_before, CYCLES_START, got_code, got_err, got_windows, got_cycles));

        // i3. wake, then a search without a reset ends as in a
        start_case(1.0);
        nearest = nearest_code(target);
        wake_up();
        repeat (4) @(posedge clk_ref);
        search();
        check_search(target, 1'b0);
        expect_that($sformatf("code %0d, nearest %0d", got_code, nearest), as_near(got_code, target));
        end_case("i3", {"search after the wake, no reset: ", search_summary(target)});

        // g. windows of every search above
        begin_case();
        max_windows = 0;
        foreach (window_counts[index])
            if (window_counts[index] > max_windows) max_windows = window_counts[index];
        expect_that($sformatf("a search opened %0d windows", max_windows), max_windows <= MAX_WINDOWS);
        counts = "";
        foreach (window_counts[index])
            counts = append(counts, " ", $sformatf("%0d", window_counts[index]));
        end_case("g", $sformatf("windows of the %0d searches: %s; at most %0d", window_counts.size(), counts, max_windows));

        if (failures != 0) $display("failed: %s", failed_list);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
