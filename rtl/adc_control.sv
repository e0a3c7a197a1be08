`timescale 1ns / 1ps

module adc_control (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        test_mode,
    input  logic        dec_up,
    input  logic        dec_dn,
    output logic        track,
    output logic [9:0]  code,
    output logic [19:0] raw,
    output logic        valid
);

    localparam int LAST_CLOCK = 11;
    localparam int TRACK_END = 7;

    logic [3:0]  clock_index;
    logic [19:0] decisions;
    logic        stepping;
    logic        stepping_rise;
    logic        restart_fall;

    // two-bit decision: 00 = -1, 01 = 0, 10 = +1; both comparators set reads as 0
    function automatic logic [1:0] encode(input logic up, input logic dn);
        if (up && !dn)
            encode = 2'b10;
        else if (dn && !up)
            encode = 2'b00;
        else
            encode = 2'b01;
    endfunction

    // code = S >> 1 with S = sum of (D_i + 1) * 2^(10 - i)
    function automatic logic [9:0] correct(input logic [19:0] bits);
        logic [11:0] sum;
        sum = '0;
        for (int i = 0; i < 10; i++)
            sum = sum + (12'(bits[19 - 2 * i -: 2]) << (9 - i));
        correct = sum[10:1];
    endfunction

    // clock index: clock k holds half-periods h(2k) and h(2k+1)
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            clock_index <= 4'(LAST_CLOCK);
        else if (clock_index == 4'(LAST_CLOCK))
            clock_index <= '0;
        else
            clock_index <= clock_index + 4'd1;
    end

    // Track falls on the rise that starts h14 and rises on the fall that starts h23.
    // The phase generator retimes it on both edges, so it takes effect one half-period later.
    // Only one of the two flops changes at any edge, so the OR below cannot glitch.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            stepping_rise <= 1'b0;
        else
            stepping_rise <= clock_index >= 4'(TRACK_END - 1) && clock_index < 4'(LAST_CLOCK);
    end

    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n)
            restart_fall <= 1'b0;
        else
            restart_fall <= clock_index == 4'(LAST_CLOCK);
    end

    assign track = !stepping_rise || restart_fall;

    // odd decisions on rising edges: D1 ends h15 at the rise into clock 8, D9 ends h23 at the rise into clock 0
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            decisions[19:18] <= 2'b01;
            decisions[15:14] <= 2'b01;
            decisions[11:10] <= 2'b01;
            decisions[7:6]   <= 2'b01;
            decisions[3:2]   <= 2'b01;
        end else begin
            case (clock_index)
                4'd7:  decisions[19:18] <= encode(dec_up, dec_dn);
                4'd8:  decisions[15:14] <= encode(dec_up, dec_dn);
                4'd9:  decisions[11:10] <= encode(dec_up, dec_dn);
                4'd10: decisions[7:6]   <= encode(dec_up, dec_dn);
                4'd11: decisions[3:2]   <= encode(dec_up, dec_dn);
                default: ;
            endcase
        end
    end

    // even decisions on falling edges: D2 ends h16 in clock 8, D10 ends h0 in clock 0
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            decisions[17:16] <= 2'b01;
            decisions[13:12] <= 2'b01;
            decisions[9:8]   <= 2'b01;
            decisions[5:4]   <= 2'b01;
            decisions[1:0]   <= 2'b01;
            stepping <= 1'b0;
            code <= '0;
            raw <= '0;
            valid <= 1'b0;
        end else begin
            valid <= 1'b0;
            case (clock_index)
                4'd7:  stepping <= 1'b1;
                4'd8:  decisions[17:16] <= encode(dec_up, dec_dn);
                4'd9:  decisions[13:12] <= encode(dec_up, dec_dn);
                4'd10: decisions[9:8]   <= encode(dec_up, dec_dn);
                4'd11: decisions[5:4]   <= encode(dec_up, dec_dn);
                4'd0: if (stepping) begin
                    decisions[1:0] <= encode(dec_up, dec_dn);
                    code <= correct({decisions[19:2], encode(dec_up, dec_dn)});
                    raw <= test_mode ? {decisions[19:2], encode(dec_up, dec_dn)} : '0;
                    valid <= 1'b1;
                    stepping <= 1'b0;
                end
                default: ;
            endcase
        end
    end

endmodule
