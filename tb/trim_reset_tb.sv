// trim_reset_tb: no unknown output or register of tp_trim from reset on, with the ring running, stopped, late or powered down
//
// Every change of code, done and err, and every clock edge, counts an unknown
// sample, from 6 ns on: through reset, release, a search, a second reset in the
// middle of a search, and a last search. On every clock edge in that time each
// register of each copy is probed too, and counts once if any of its bits is X
// or Z. The bench compiles the list of registers, TRIM_FLOPS, ahead of this file.

`timescale 1ns / 1ps

module trim_reset_tb;

    localparam int    COPIES = 5;
    localparam real   T_REF_NS  = 1.0e9 / 32768.0;
    localparam real   T_RING_NS = 997.0;          // near 1 MHz, no fixed ratio to REFCLK
    string NAMES [COPIES];
    initial begin
        NAMES[0] = "running";
        NAMES[1] = "stalled0";
        NAMES[2] = "stalled1";
        NAMES[3] = "late";
        NAMES[4] = "asleep";
    end

    logic clk_ref = 1'b0;
    always #(T_REF_NS / 2.0) clk_ref = ~clk_ref;

    logic ring_free = 1'b0;
    always #(T_RING_NS / 2.0) ring_free = ~ring_free;

    logic late_run = 1'b0;

    // The asleep copy is powered down through the first reset and search, wakes,
    // sleeps again inside the second search and through the second reset, and
    // wakes for the last search. ens moves only while its ring is low.
    logic awake = 1'b0;

    wire [COPIES-1:0] clk_ring;
    wire [COPIES-1:0] ens;
    assign clk_ring[0] = ring_free;
    assign clk_ring[1] = 1'b0;
    assign clk_ring[2] = 1'b1;
    assign clk_ring[3] = ring_free & late_run;
    assign clk_ring[4] = ring_free & awake;
    assign ens = {awake, 4'b1111};

    logic rst_n;                   // unknown until 5 ns
    logic start = 1'b0;

    wire [6*COPIES-1:0] codes;
    wire [COPIES-1:0]   dones;
    wire [COPIES-1:0]   errs;

    genvar copy;
    generate
        for (copy = 0; copy < COPIES; copy++) begin : copies
            tp_trim dut (
                .clk_ring(clk_ring[copy]),
                .clk_ref (clk_ref),
                .rst_n   (rst_n),
                .start   (start),
                .ens     (ens[copy]),
                .code    (codes[6*copy +: 6]),
                .done    (dones[copy]),
                .err     (errs[copy])
            );
        end
    endgenerate

    // ---- checks -------------------------------------------------------------

    localparam int PHASES = 5;
    string PHASE_NAMES [PHASES];
    initial begin
        PHASE_NAMES[0] = "reset";
        PHASE_NAMES[1] = "released";
        PHASE_NAMES[2] = "search";
        PHASE_NAMES[3] = "re-reset";
        PHASE_NAMES[4] = "re-search";
    end

    bit    checking = 1'b0;
    int    phase    = 0;
    int    unknown_outputs = 0;
    int    unknown_at [COPIES][PHASES];
    int    samples = 0;

    function automatic bit unknown(input int index);
        return (^{codes[6*index +: 6], dones[index], errs[index]}) === 1'bx;
    endfunction

    always @(codes or dones or errs or clk_ref or clk_ring)
        if (checking) begin
            samples++;
            for (int index = 0; index < COPIES; index++)
                if (unknown(index)) begin
                    if (unknown_at[index][phase] == 0)
                        $display("unknown: %s in phase %s at %0t ps: code %b done %b err %b",
                                 NAMES[index], PHASE_NAMES[phase], $time,
                                 codes[6*index +: 6], dones[index], errs[index]);
                    unknown_at[index][phase]++;
                    unknown_outputs++;
                end
        end

    // registers of each copy seen unknown
    localparam int FLOPS = `TRIM_FLOP_COUNT;
    bit flop_unknown [COPIES][FLOPS];

`define TRIM_FLOP(index, name) \
                if ((^copies[copy].dut.name) === 1'bx && !flop_unknown[copy][index]) begin \
                    flop_unknown[copy][index] = 1'b1; \
                    $display("unknown register: %s in phase %s at %0t ps: %s %b", \
                             NAMES[copy], PHASE_NAMES[phase], $time, `"name`", copies[copy].dut.name); \
                end

    generate
        for (copy = 0; copy < COPIES; copy++) begin : probes
            always @(clk_ref or clk_ring[copy])
                if (checking) begin
                    `TRIM_FLOPS
                end
        end
    endgenerate

    // ---- sequence -----------------------------------------------------------

    task automatic set_awake(input logic value);
        @(negedge ring_free);
        awake = value;
    endtask

    task automatic pulse_start();
        @(posedge clk_ref);
        #(T_REF_NS / 3.0);
        start = 1'b1;
        repeat (4) @(posedge clk_ref);
        start = 1'b0;
    endtask

    // until every copy is done, or a time-out longer than any search
    task automatic wait_done(output int cycles);
        cycles = 0;
        while (dones !== {COPIES{1'b1}} && cycles < 2500) begin
            @(posedge clk_ref);
            cycles++;
        end
    endtask

    function automatic string code_list();
        string text = "";
        for (int index = 0; index < COPIES; index++)
            text = {text, index ? " " : "", $sformatf("%0d", codes[6*index +: 6])};
        return text;
    endfunction

    initial begin
        int cycles;
        int unknown_flops;
        string line;

        foreach (unknown_at[index, step]) unknown_at[index][step] = 0;

        #5;
        rst_n = 1'b0;
        #1;
        checking = 1'b1;

        phase = 0;
        repeat (10) @(posedge clk_ref);
        #(T_REF_NS / 3.0);
        rst_n = 1'b1;

        phase = 1;
        fork
            begin
                #(2.0e6);
                late_run = 1'b1;
            end
        join_none
        repeat (50) @(posedge clk_ref);

        phase = 2;
        pulse_start();
        wait_done(cycles);
        $display("search: copies done %b after %0d REFCLK cycles, codes %s, err %b",
                 dones, cycles, code_list(), errs);

        phase = 3;
        set_awake(1'b1);
        pulse_start();
        repeat (400) @(posedge clk_ref);
        set_awake(1'b0);
        repeat (3 * 256 - 400) @(posedge clk_ref);
        #(T_REF_NS / 5.0);
        rst_n = 1'b0;
        repeat (10) @(posedge clk_ref);
        $display("re-reset: codes %s, done %b, err %b", code_list(), dones, errs);
        #(T_REF_NS / 3.0);
        rst_n = 1'b1;

        phase = 4;
        set_awake(1'b1);
        repeat (10) @(posedge clk_ref);
        pulse_start();
        wait_done(cycles);
        $display("re-search: copies done %b after %0d REFCLK cycles, codes %s, err %b",
                 dones, cycles, code_list(), errs);
        repeat (10) @(posedge clk_ref);
        checking = 1'b0;

        for (int index = 0; index < COPIES; index++) begin
            line = "";
            for (int step = 0; step < PHASES; step++)
                line = {line, $sformatf(" %s %0d", PHASE_NAMES[step], unknown_at[index][step])};
            $display("copy %s: unknown samples by phase:%s", NAMES[index], line);
        end
        $display("samples checked: %0d", samples);
        $display("registers probed: %0d in each copy", FLOPS);
        unknown_flops = 0;
        foreach (flop_unknown[index, flop])
            unknown_flops += flop_unknown[index][flop];
        $display("unknown_outputs = %0d", unknown_outputs);
        $display("unknown_flops = %0d", unknown_flops);
        $finish;
    end

endmodule
