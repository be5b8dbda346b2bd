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

    // Lines that start with # are notes. +tables=PATH names another table file
    // at run time.
    function automatic string next_line(input int file);
        string line;
        do begin
            if ($fgets(line, file) == 0) return "";
        end while (line.len() == 0 || line[0] == "#" || line == "\n");
        return line;
    endfunction

    initial begin
        string path;
        int    file;
        int    code_count;
        real   vb;
        real   rise;
        real   fall;

        path = TABLES;
        void'($value$plusargs("tables=%s", path));
        file = $fopen(path, "r");
        if (file == 0) $fatal(1, "tp_ring_model: cannot open %s", path);

        if ($sscanf(next_line(file), "codes %d", code_count) != 1 || code_count != 64)
            $fatal(1, "tp_ring_model: %s has no 64-code VB table", path);
        for (int index = 0; index < 64; index++)
            if ($sscanf(next_line(file), "%f", vb_at_code[index]) != 1)
                $fatal(1, "tp_ring_model: VB of code %0d missing in %s", index, path);

        if ($sscanf(next_line(file), "points %d", points) != 1 || points < 2 || points > MAX_POINTS)
            $fatal(1, "tp_ring_model: %s has no edge table", path);
        for (int index = 0; index < points; index++) begin
            if ($sscanf(next_line(file), "%f %f %f", vb, rise, fall) != 3 || rise <= 0.0 || fall <= 0.0)
                $fatal(1, "tp_ring_model: edge point %0d missing in %s", index, path);
            if (index > 0 && vb <= vb_point[index-1])
                $fatal(1, "tp_ring_model: edge table of %s not rising in VB", path);
            vb_point[index]   = vb;
            rise_point[index] = rise;
            fall_point[index] = fall;
        end
        $fclose(file);
    end

    // An edge time grows near exponentially with VB, so it is interpolated in its
    // logarithm. VB below the table is held at its first point.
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

    // Above the table's last VB the cell no longer trips and the ring stands.
    function automatic bit running(input logic [5:0] value);
        return vb_of(value) <= vb_point[points-1];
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
        return running(value) ? 1.0e3 / period_ns(value) : 0.0;
    endfunction

    // CK is high while the slow edge passes (STAGES + 1) / 2 stages
    initial begin
        ck = 1'b0;
        #1;
        forever begin
            while (!running(code)) @(code);
            ck = 1'b1;
            #((STAGES + 1) / 2 * t_rise_ns(code) + (STAGES - 1) / 2 * t_fall_ns(code));
            ck = 1'b0;
            #((STAGES - 1) / 2 * t_rise_ns(code) + (STAGES + 1) / 2 * t_fall_ns(code));
        end
    end

endmodule
