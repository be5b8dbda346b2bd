// model_tb: the ring model's frequency at one code, from two whole CK cycles

`timescale 1ns / 1ps

module model_tb;

    logic [5:0] code;
    logic       ck;
    realtime    first;

    tp_ring_model ring (.code(code), .ck(ck));

    // without +code, the model's frequency at every code
    initial begin
        if (!$value$plusargs("code=%d", code)) begin
            code = 6'd0;
            #1;
            for (int index = 0; index < 64; index++)
                $display("f_code %0d %.6f", index, ring.f_mhz(6'(index)));
            $finish;
        end
    end

    // the same edges as the transistor bench: CK rises 2 to 4
    initial begin
        repeat (2) @(posedge ck);
        first = $realtime;
        repeat (2) @(posedge ck);
        $display("f_model_mhz = %.6f", 2.0e3 / ($realtime - first));
        $display("f_equation_mhz = %.6f", ring.f_mhz(code));
        $finish;
    end

endmodule
