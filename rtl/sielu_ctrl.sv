`timescale 1ns / 1ps
module sielu_ctrl (
    input  logic clk,
    input  logic rst_n,
    input  logic range_i,
    input  logic settle_i,
    output logic sel_high_o,
    output logic sel_low_o,
    output logic settle_o
);

    localparam int SETTLE_CYCLES = 64;

    // reset synchroniser, asserted at once and released on the second edge
    logic [1:0] reset_sync;
    logic       reset_n;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) reset_sync <= 2'b00;
        else        reset_sync <= {reset_sync[0], 1'b1};

    assign reset_n = reset_sync[1];

    // settle timer
    // The two synchroniser edges count among the 64, so settle falls on the 64th edge after rst_n.
    logic [5:0] settle_count;
    logic       settle_hold;

    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) begin
            settle_count <= '0;
            settle_hold  <= 1'b1;
        end else if (settle_hold) begin
            settle_count <= settle_count + 6'd1;
            if (settle_count == 6'(SETTLE_CYCLES - 3)) settle_hold <= 1'b0;
        end

    // settle_i acts at once, because it only closes the settle switches
    assign settle_o = settle_hold | settle_i;

    // range synchroniser and break-before-make
    // Both selects come from the same two flops, one cycle apart, so they can never be high together.
    // Reset opens both, because a reset taken in the low range would otherwise swap them at once.
    logic [1:0] range_sync;
    logic       range_last;

    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) begin
            range_sync <= 2'b11;
            range_last <= 1'b1;
            sel_high_o <= 1'b0;
            sel_low_o  <= 1'b0;
        end else begin
            range_sync <= {range_sync[0], range_i};
            range_last <= range_sync[1];
            sel_high_o <= range_sync[1] & range_last;
            sel_low_o  <= ~range_sync[1] & ~range_last;
        end

endmodule
