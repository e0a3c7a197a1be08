`timescale 1ns / 1ps

module adc_control_tb;

    localparam real HALF = 83.333;

    logic        clk = 1'b0;
    logic        rst_n = 1'b1;
    logic        test_mode = 1'b1;
    logic        dec_up = 1'b0;
    logic        dec_dn = 1'b0;
    logic        track;
    logic [9:0]  code;
    logic [19:0] raw;
    logic        valid;

    logic [29:0] vectors [0:255];
    int          count;
    int          failures = 0;
    int          valids = 0;

    adc_control dut (.*);

    int half = -1;

    task automatic apply(input logic [1:0] bits);
        dec_up = bits == 2'b10;
        dec_dn = bits == 2'b00;
    endtask

    initial begin
        if (!$value$plusargs("count=%d", count)) count = 0;
        $readmemh("vectors.hex", vectors);

        // power-on reset pulse before the first rise
        #0.5 rst_n = 1'b0;
        #2.5 rst_n = 1'b1;
        #(5.0 - 3.0);
        if (track !== 1'b1 || valid !== 1'b0 || $isunknown({code, raw})) begin
            $display("FAIL reset state track=%b valid=%b code=%h", track, valid, code);
            failures++;
        end
    end

    // clock: first rise at 5 ns starts h0 of conversion 0
    initial begin
        #5.0;
        forever begin
            clk = 1'b1;
            #HALF clk = 1'b0;
            #HALF;
        end
    end

    // decisions: D_k is shown during half-period 14 + k of its conversion, D10 in h0 of the next
    int conversion;
    int position;
    logic [29:0] word;
    always @(clk) begin
        half = half + 1;
        conversion = half / 24;
        position = half % 24;
        #1.0;
        if (half >= 0) begin
            if (position >= 15 && conversion < count) begin
                word = vectors[conversion];
                apply(word[29 - 2 * (position - 15) -: 2]);
            end else if (position == 0 && conversion >= 1 && conversion <= count) begin
                word = vectors[conversion - 1];
                apply(word[11:10]);
            end
            else
                apply(2'b01);
        end
    end

    // track: low from h14 through h22 as the logic drives it
    always @(clk) begin
        #20.0;
        if (half >= 0) begin
            if (track !== (half % 24 < 14 || half % 24 == 23)) begin
                $display("FAIL track=%b in h%0d", track, half % 24);
                failures++;
            end
        end
    end

    // results
    always @(posedge valid) begin
        #1.0;
        if (code !== vectors[valids][9:0] || raw !== vectors[valids][29:10]) begin
            $display("FAIL conversion %0d code=%0d raw=%h expected code=%0d raw=%h",
                     valids, code, raw, vectors[valids][9:0], vectors[valids][29:10]);
            failures++;
        end
        valids++;
    end

    initial begin
        #(5.0 + HALF * (24 * 8 + 4));
        if (valids != 8 || count < 8) begin
            $display("FAIL %0d results for %0d conversions", valids, count);
            failures++;
        end
        $display("adc_control_tb failures = %0d", failures);
        $finish;
    end

endmodule
