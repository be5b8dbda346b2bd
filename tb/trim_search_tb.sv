// trim_search_tb: the search on the ring model, against the code nearest 1.000 MHz

`timescale 1ns / 1ps

module trim_search_tb;

    localparam real T_REF_NS = 1.0e9 / 32768.0;

    logic       clk_ref = 1'b0;
    always #(T_REF_NS / 2.0) clk_ref = ~clk_ref;

    logic       rst_n;
    logic       start = 1'b0;
    logic [5:0] code;
    logic       done;
    logic       err;
    logic       clk_ring;

    tp_ring_model ring (.code(code), .ck(clk_ring));

    tp_trim dut (
        .clk_ring(clk_ring),
        .clk_ref (clk_ref),
        .rst_n   (rst_n),
        .start   (start),
        .ens     (1'b1),
        .code    (code),
        .done    (done),
        .err     (err)
    );

    int windows = 0;
    always @(posedge dut.window_request) windows++;

    function automatic real abs_real(input real value);
        return value < 0.0 ? -value : value;
    endfunction

    initial begin
        string tables_arg;
        int    nearest;
        int    cycles;
        int    result;
        real   t_start;

        if (!$value$plusargs("tables=%s", tables_arg))
            $fatal(1, "trim_search_tb: no +tables=");

        #1;
        rst_n = 1'b0;
        #1;                                  // the model has read its table
        nearest = 0;
        for (int index = 1; index < 64; index++)
            if (abs_real(ring.f_mhz(6'(index)) - 1.0) < abs_real(ring.f_mhz(6'(nearest)) - 1.0))
                nearest = index;

        repeat (4) @(posedge clk_ref);
        #(T_REF_NS / 3.0);
        rst_n = 1'b1;
        repeat (10) @(posedge clk_ref);
        #(T_REF_NS / 3.0);
        start   = 1'b1;
        t_start = $realtime;
        repeat (4) @(posedge clk_ref);
        start = 1'b0;

        cycles = 0;
        while (done !== 1'b1 && cycles < 4000) begin
            @(posedge clk_ref);
            cycles++;
        end
        if (done !== 1'b1)
            $fatal(1, "trim_search_tb: done did not rise within 4000 REFCLK cycles (code %b, %0d windows)", code, windows);
        if ((^code) === 1'bx)
            $fatal(1, "trim_search_tb: code %b is unknown at done", code);

        result = int'(code);
        $display("search: table %s, err %0d, %0d windows, done after %.1f REFCLK cycles",
                 tables_arg, err, windows, ($realtime - t_start) / T_REF_NS);
        $display("code = %0d", result);
        $display("nearest = %0d", nearest);
        $display("f_mhz = %.6f", ring.f_mhz(6'(result)));
        $display("code_error = %0d", result > nearest ? result - nearest : nearest - result);
        $finish;
    end

endmodule
