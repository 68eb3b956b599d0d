// Control decoder for the Pawcap cell array.
//
// The sector and the two unary counts are registered on the rising edge of the
// 80 MHz clock, and every output is decoded from those registers, so a code
// written before an edge reaches the array one clock later. Mux A selects phase
// PH[sector] and mux B selects PH[sector+1 mod 8], cells 1..a are enabled on A
// and the next b cells on B, with b clipped so that a + b never exceeds 31.
// Reset clears the registers, which gives sector 0's selects and leaves every
// cell idle.

`timescale 1ns / 1ps

module pawcap_decoder (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [2:0]  sector,
    input  logic [4:0]  count_a,
    input  logic [4:0]  count_b,
    output logic [7:0]  sel_a,
    output logic [7:0]  sel_b,
    output logic [30:0] en_a,
    output logic [30:0] en_b
);

    localparam int Cells = 31;

    logic [2:0] sector_q;
    logic [4:0] count_a_q;
    logic [4:0] count_b_q;

    // Code registers
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            sector_q  <= '0;
            count_a_q <= '0;
            count_b_q <= '0;
        end else begin
            sector_q  <= sector;
            count_a_q <= count_a;
            count_b_q <= count_b;
        end
    end

    // Phase selects
    logic [2:0] sector_next;

    assign sector_next = sector_q + 3'd1;

    always_comb begin
        sel_a = '0;
        sel_b = '0;
        sel_a[sector_q]    = 1'b1;
        sel_b[sector_next] = 1'b1;
    end

    // Cell enables
    // The end of the B group is compared as a 6-bit sum. Cell indices stop at
    // 30, so a sum above 31 enables B up to the last cell, which is the clip.
    logic [5:0] end_b;

    assign end_b = {1'b0, count_a_q} + {1'b0, count_b_q};

    always_comb begin
        for (int i = 0; i < Cells; i++) begin
            en_a[i] = (i < count_a_q);
            en_b[i] = (i >= count_a_q) && (i < end_b);
        end
    end

endmodule
