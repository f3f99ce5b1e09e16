`timescale 1ns/1ps

module reset_tb;

    localparam real PERIOD = 1.0e9 / 32768.0;
    localparam int SEED = 20261226;
    localparam int ACTIVE_CYCLES = 400;

    // outputs are judged from this long after rst_n falls
    localparam real RESET_DELAY = 5.0;

    logic clk = 1'b0;
    logic rst_n = 1'bx;
    logic range_i = 1'bx;
    logic settle_i = 1'bx;
    wire sel_high_o, sel_low_o, settle_o;

    sielu_ctrl dut (
        .clk(clk), .rst_n(rst_n), .range_i(range_i), .settle_i(settle_i),
        .sel_high_o(sel_high_o), .sel_low_o(sel_low_o), .settle_o(settle_o)
    );

    wire [2:0] outputs = {sel_high_o, sel_low_o, settle_o};

    bit judging = 1'b0;
    int samples = 0;
    int unknown = 0;
    int seed = SEED;

    always #(PERIOD / 2.0) clk = ~clk;

    task automatic sample(input string when);
        if (!judging) return;
        samples++;
        if ($isunknown(outputs)) begin
            unknown++;
            if (unknown <= 20)
                $display("UNKNOWN at %0.4f ms after %s: sel_high_o %b sel_low_o %b settle_o %b (rst_n %b range_i %b settle_i %b)",
                    $realtime * 1.0e-6, when, sel_high_o, sel_low_o, settle_o, rst_n, range_i, settle_i);
        end
    endtask

    // every change of an input or an output, and both clock edges
    always @(outputs) #0.001 sample("an output change");
    always @(range_i, settle_i, rst_n) #0.001 sample("an input change");
    always @(posedge clk) #0.001 sample("a rising edge");
    always @(negedge clk) #0.001 sample("a falling edge");

    // judging starts shortly after rst_n first falls
    always @(negedge rst_n) begin
        #(RESET_DELAY);
        judging = 1'b1;
        sample("reset");
    end

    `include "timing.svh"

    task automatic activity(input int cycles);
        real stop;
        stop = $realtime + cycles * PERIOD;
        while ($realtime < stop) begin
            wait_cycles(0.2 + 8.0 * uniform());
            if (uniform() < 0.7) range_i = ~range_i;
            else settle_i = ~settle_i;
        end
    endtask

    // Inputs are unknown at power-up and again during the second reset, so that reset alone
    // must make every output known.
    initial begin
        #(0.37 * PERIOD);
        rst_n = 1'b0;
        wait_cycles(2.3);
        range_i = 1'b0;
        settle_i = 1'b0;
        wait_cycles(2.9);
        rst_n = 1'b1;
        activity(ACTIVE_CYCLES);

        rst_n = 1'b0;
        range_i = 1'bx;
        settle_i = 1'bx;
        wait_cycles(1.6);
        range_i = 1'b1;
        settle_i = 1'b0;
        wait_cycles(1.1);
        rst_n = 1'b1;
        activity(ACTIVE_CYCLES);

        $display("samples %0d", samples);
        if (samples < 2 * ACTIVE_CYCLES) $display("too few samples");
        else $display("unknown_outputs = %0d", unknown);
        $finish;
    end

endmodule
