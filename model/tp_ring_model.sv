// tp_ring_model: real-number model of tp_bias and tp_ring, from block tables

`timescale 1ns / 1ps

module tp_ring_model #(
    parameter string TABLES = "model.tab",
    parameter int    STAGES = 11,
    parameter int    MAX_POINTS = 64
) (
    input  logic [5:0] code,
    output logic       ck
);

    // tables: VB at each code from tp_bias, one loaded cell's edges against VB
    real vb_at_code [0:63];
    real vb_point   [0:MAX_POINTS-1];
    real rise_point [0:MAX_POINTS-1];
    real fall_point [0:MAX_POINTS-1];
    int  points;

    initial begin
        int  file;
        int  code_count;
        real vb;
        real rise;
        real fall;

        file = $fopen(TABLES, "r");
        if (file == 0) $fatal(1, "tp_ring_model: cannot open %s", TABLES);

        if ($fscanf(file, "codes %d\n", code_count) != 1 || code_count != 64)
            $fatal(1, "tp_ring_model: %s has no 64-code VB table", TABLES);
        for (int index = 0; index < 64; index++)
            if ($fscanf(file, "%f\n", vb_at_code[index]) != 1)
                $fatal(1, "tp_ring_model: VB of code %0d missing in %s", index, TABLES);

        if ($fscanf(file, "points %d\n", points) != 1 || points < 2 || points > MAX_POINTS)
            $fatal(1, "tp_ring_model: %s has no edge table", TABLES);
        for (int index = 0; index < points; index++) begin
            if ($fscanf(file, "%f %f %f\n", vb, rise, fall) != 3 || rise <= 0.0 || fall <= 0.0)
                $fatal(1, "tp_ring_model: edge point %0d missing in %s", index, TABLES);
            if (index > 0 && vb <= vb_point[index-1])
                $fatal(1, "tp_ring_model: edge table of %s not rising in VB", TABLES);
            vb_point[index]   = vb;
            rise_point[index] = rise;
            fall_point[index] = fall;
        end
        $fclose(file);
    end

    // An edge time grows near exponentially with VB, so it is interpolated in its
    // logarithm. VB outside the table is held at the nearest end.
    function automatic real edge_at(input real vb, input bit rising);
        int  low;
        real share;
        real below;
        real above;

        low = 0;
        while (low < points - 2 && vb > vb_point[low+1]) low++;
        share = (vb - vb_point[low]) / (vb_point[low+1] - vb_point[low]);
        if (share < 0.0) share = 0.0;
        if (share > 1.0) share = 1.0;
        below = rising ? rise_point[low]   : fall_point[low];
        above = rising ? rise_point[low+1] : fall_point[low+1];
        return $exp((1.0 - share) * $ln(below) + share * $ln(above));
    endfunction

    function automatic real vb_of(input logic [5:0] value);
        return vb_at_code[value];
    endfunction

    function automatic real t_rise_ns(input logic [5:0] value);
        return edge_at(vb_of(value), 1'b1);
    endfunction

    function automatic real t_fall_ns(input logic [5:0] value);
        return edge_at(vb_of(value), 1'b0);
    endfunction

    // every stage takes one slow and one fast edge a period
    function automatic real period_ns(input logic [5:0] value);
        return STAGES * (t_rise_ns(value) + t_fall_ns(value));
    endfunction

    function automatic real f_mhz(input logic [5:0] value);
        return 1.0e3 / period_ns(value);
    endfunction

    // CK is high while the slow edge passes (STAGES + 1) / 2 stages
    initial begin
        ck = 1'b0;
        #1;
        forever begin
            ck = 1'b1;
            #((STAGES + 1) / 2 * t_rise_ns(code) + (STAGES - 1) / 2 * t_fall_ns(code));
            ck = 1'b0;
            #((STAGES - 1) / 2 * t_rise_ns(code) + (STAGES + 1) / 2 * t_fall_ns(code));
        end
    end

endmodule
