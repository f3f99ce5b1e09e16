`timescale 1ns/1ps

// names inside the model
`ifndef CTRL
`define CTRL dut.control
`endif
`ifndef MODEL_GAIN_HIGH
`define MODEL_GAIN_HIGH dut.GAIN_HIGH
`endif
`ifndef MODEL_GAIN_LOW
`define MODEL_GAIN_LOW dut.GAIN_LOW
`endif

module channel_tb;

    localparam real PERIOD = 1.0e9 / 32768.0;
    localparam int SETTLE_CYCLES = 64;
    localparam int RANDOM_CYCLES = 3000;
    localparam int SEED = 20261225;

    // loose, because the model bench holds the gain to the transistors
    localparam real GAIN_TOLERANCE_DB = 1.0;
    localparam real SINE_HZ = 100.0;
    localparam real SINE_AMPLITUDE = 1.0e-3;
    localparam real INPUT_COMMON = 0.0;
    localparam real INPUT_STEP = 1000.0;

    localparam logic [1:0] OPEN = 2'b00, LOW = 2'b01, HIGH = 2'b10, BOTH = 2'b11;

    logic clk = 1'b0;
    logic rst_n;
    logic range = 1'b1;
    logic settle = 1'b0;
    real inp = INPUT_COMMON;
    real inn = INPUT_COMMON;
    real outp, outn;

    sielu_channel dut (
        .inp(inp), .inn(inn), .outp(outp), .outn(outn),
        .clk(clk), .rst_n(rst_n), .range(range), .settle(settle)
    );

    wire sel_high = `CTRL.sel_high_o;
    wire sel_low = `CTRL.sel_low_o;
    wire settle_out = `CTRL.settle_o;
    wire [1:0] selects = {sel_high, sel_low};

    int failures = 0;
    int edge_checks = 0;
    int change_checks = 0;
    int range_changes = 0;

    function automatic string ms(input real time_ns);
        return $sformatf("%0.4f ms", time_ns * 1.0e-6);
    endfunction

    function automatic string state_name(input logic [1:0] state);
        case (state)
            OPEN:    return "O";
            LOW:     return "L";
            HIGH:    return "H";
            BOTH:    return "B";
            default: return "X";
        endcase
    endfunction

    task automatic fail(input string what);
        failures++;
        $display("FAIL at %s: %s", ms($realtime), what);
    endtask

    // SoC clock
    always #(PERIOD / 2.0) clk = ~clk;

    // input sine, differential about INPUT_COMMON
    // The input moves half a step away from the model's own steps to avoid a race with them.
    initial begin
        #(INPUT_STEP / 2.0);
        forever begin
            inp = INPUT_COMMON + 0.5 * SINE_AMPLITUDE * $sin(2.0 * 3.141592653589793 * SINE_HZ * $realtime * 1.0e-9);
            inn = 2.0 * INPUT_COMMON - inp;
            #(INPUT_STEP);
        end
    end

    // reference: edges since reset and range_i at the last four edges
    int edges;
    logic [3:0] sampled;
    logic [3:0] sampled_known;

    always @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            edges <= 0;
            sampled_known <= '0;
        end else begin
            sampled <= {sampled[2:0], range};
            sampled_known <= {sampled_known[2:0], edges >= 2};
            edges <= edges + 1;
        end

    // The selects after edge n follow range_i at edges n-2 and n-3 (two synchroniser flops and
    // the registered selects). Samples taken while the synchroniser is held in reset are unknown.
    always @(posedge clk) begin
        logic [1:0] expected;
        #0.001;
        if (rst_n === 1'b1 && sampled_known[3:2] == 2'b11) begin
            edge_checks++;
            if (sampled[2] != sampled[3]) expected = OPEN;
            else expected = sampled[2] ? HIGH : LOW;
            if (selects !== expected)
                fail($sformatf("selects %s after edge %0d, expected %s (range_i %b %b at edges %0d, %0d)",
                    state_name(selects), edges, state_name(expected), sampled[3], sampled[2],
                    edges - 3, edges - 2));
        end
    end

    // settle_o against the reset count and settle_i
    always @(settle_out, settle, rst_n, edges) begin
        logic expected;
        #0.001;
        if (!$isunknown(rst_n)) begin
            change_checks++;
            expected = !rst_n || edges < SETTLE_CYCLES || settle;
            if (settle_out !== expected)
                fail($sformatf("settle_o %b, expected %b (rst_n %b, %0d edges after reset, settle_i %b, range_i %b)",
                    settle_out, expected, rst_n, edges, settle, range));
        end
    end

    // select sequence at every change
    // Reset opens both selects, so a swap from one range to the other with no open time fails
    // under reset as well as at a range change.
    initial begin
        logic [1:0] settled;
        logic [1:0] now;
        wait (rst_n === 1'b0);
        #10;
        settled = selects;
        forever begin
            @(selects);
            #0.001;
            now = selects;
            change_checks++;
            if ($isunknown(now))
                fail($sformatf("selects unknown (%b)", now));
            else if (now == BOTH)
                fail($sformatf("both selects high (was %s)", state_name(settled)));
            else if ((settled == HIGH && now == LOW) || (settled == LOW && now == HIGH))
                fail($sformatf("selects went from %s to %s with no open time (rst_n %b)",
                    state_name(settled), state_name(now), rst_n));
            settled = now;
        end
    end

    always @(range) range_changes++;

    // directed helpers

    task automatic at_phase(input real phase);
        @(posedge clk);
        #(phase * PERIOD);
    endtask

    task automatic reset_for(input real cycles);
        rst_n = 1'b0;
        #(cycles * PERIOD);
        rst_n = 1'b1;
    endtask

    // selects seen after each of the next count edges
    task automatic record_selects(input int count, output string seen);
        seen = "";
        repeat (count) begin
            @(posedge clk);
            #0.001;
            seen = {seen, state_name(selects)};
        end
    endtask

    // a ? in the expected states takes any state
    task automatic expect_selects(input string what, input int count, input string expected);
        string seen;
        bit match;
        record_selects(count, seen);
        match = seen.len() == expected.len();
        for (int i = 0; match && i < seen.len(); i++)
            if (expected[i] != "?" && expected[i] != seen[i]) match = 1'b0;
        if (!match)
            fail($sformatf("%s: selects after the next %0d edges %s, expected %s", what, count, seen, expected));
        #(0.2 * PERIOD);
    endtask

    // settle_o must fall on the 64th edge after the release
    task automatic expect_settle_count(input string what);
        while (settle_out === 1'b1 && edges < SETTLE_CYCLES + 16) begin
            @(posedge clk);
            #0.001;
        end
        if (edges != SETTLE_CYCLES)
            fail($sformatf("%s: settle_o fell on edge %0d after reset, expected %0d", what, edges, SETTLE_CYCLES));
    endtask

    task automatic change_range(input logic value, input string what, input string expected);
        at_phase(0.4);
        range = value;
        expect_selects(what, 6, expected);
    endtask

    // A release at a zero crossing of the sine leaves no offset on the coupling capacitors,
    // which would otherwise decay through the lock-in window for several time constants.
    task automatic release_at_zero_crossing();
        real target, phase;
        target = ($floor($realtime * SINE_HZ * 1.0e-9) + 1.0) * 1.0e9 / SINE_HZ;
        phase = (target - PERIOD / 2.0) / PERIOD;
        phase = phase - $floor(phase);
        while (phase < 0.05 || phase > 0.95) begin
            target += 1.0e9 / SINE_HZ;
            phase = (target - PERIOD / 2.0) / PERIOD;
            phase = phase - $floor(phase);
        end
        #(target - $realtime);
        settle = 1'b0;
    endtask

    // lock-in over whole periods of the input sine
    task automatic measure_gain(output real gain_db, output real phase_deg);
        real in_phase, quadrature, difference, angle, amplitude;
        int samples;
        in_phase = 0.0;
        quadrature = 0.0;
        samples = 0;
        while (samples < 4000) begin
            #(10.0e3);
            angle = 2.0 * 3.141592653589793 * SINE_HZ * $realtime * 1.0e-9;
            difference = outp - outn;
            in_phase += difference * $sin(angle);
            quadrature += difference * $cos(angle);
            samples++;
        end
        amplitude = 2.0 * $sqrt(in_phase * in_phase + quadrature * quadrature) / samples;
        gain_db = 20.0 * $log10(amplitude / SINE_AMPLITUDE + 1.0e-30);
        phase_deg = $atan2(quadrature, in_phase) * 180.0 / 3.141592653589793;
    endtask

    task automatic check_gain(input string range_name, input real expected_db);
        real gain_db, phase_deg;
        measure_gain(gain_db, phase_deg);
        $display("gain at 100 Hz, %s range: %0.2f dB, phase %0.1f degrees", range_name, gain_db, phase_deg);
        if (gain_db < expected_db - GAIN_TOLERANCE_DB || gain_db > expected_db + GAIN_TOLERANCE_DB)
            fail($sformatf("%s range gain at 100 Hz %0.2f dB, expected %0.1f dB within %0.1f dB",
                range_name, gain_db, expected_db, GAIN_TOLERANCE_DB));
        if (phase_deg < -45.0 || phase_deg > 45.0)
            fail($sformatf("%s range output at 100 Hz is %0.1f degrees from the input, expected the same sign",
                range_name, phase_deg));
    endtask

    // seeded activity

    int seed = SEED;

    `include "timing.svh"

    // each pulse that starts before stop is completed
    task automatic range_activity(input real stop);
        while ($realtime < stop) begin
            if (uniform() < 0.3) wait_cycles(0.1 + 1.9 * uniform());
            else wait_cycles(2.0 + 38.0 * uniform());
            range = ~range;
        end
    endtask

    task automatic settle_activity(input real stop);
        while ($realtime < stop) begin
            wait_cycles(5.0 + 200.0 * uniform());
            settle = 1'b1;
            if (uniform() < 0.3) wait_cycles(0.1 + 0.8 * uniform());
            else wait_cycles(1.0 + 20.0 * uniform());
            settle = 1'b0;
        end
    endtask

    task automatic reset_activity(input real stop);
        while ($realtime < stop) begin
            wait_cycles(200.0 + 600.0 * uniform());
            rst_n = 1'b0;
            wait_cycles(0.2 + 4.0 * uniform());
            rst_n = 1'b1;
        end
    endtask

    // directed cases, then random activity, then the gain in each range
    initial begin
        real stop;
        #1;
        rst_n = 1'b0;
        #(3.3 * PERIOD);

        // power-up settle
        rst_n = 1'b1;
        expect_settle_count("power-up");
        repeat (4) @(posedge clk);

        // range changes
        change_range(1'b0, "change to low", "HHOLLL");
        change_range(1'b1, "change to high", "LLOHHH");
        if (settle_out !== 1'b0) fail("settle_o high after range changes");

        // settle_i alone
        at_phase(0.3);
        settle = 1'b1;
        repeat (10) @(posedge clk);
        #(0.6 * PERIOD);
        settle = 1'b0;
        at_phase(0.2);
        settle = 1'b1;
        #(0.3 * PERIOD);
        settle = 1'b0;

        // settle_i during a range change
        at_phase(0.5);
        range = 1'b0;
        settle = 1'b1;
        expect_selects("change to low under settle_i", 6, "HHOLLL");
        settle = 1'b0;
        change_range(1'b1, "change to high", "LLOHHH");

        // settle_i held across the end of the reset settle, then released inside it
        at_phase(0.5);
        reset_for(1.2);
        at_phase(0.7);
        settle = 1'b1;
        repeat (70) @(posedge clk);
        #(0.4 * PERIOD);
        settle = 1'b0;
        at_phase(0.5);
        reset_for(2.0);
        at_phase(0.3);
        settle = 1'b1;
        repeat (20) @(posedge clk);
        #(0.1 * PERIOD);
        settle = 1'b0;
        expect_settle_count("settle_i released inside the reset settle");

        // reset in the middle of a settle
        at_phase(0.5);
        reset_for(1.3);
        repeat (30) @(posedge clk);
        #(0.6 * PERIOD);
        reset_for(2.5);
        expect_settle_count("reset again after 30 edges of settle");

        // reset at each step of a change to low, range_i staying low
        for (int step = 1; step <= 4; step++) begin
            at_phase(0.4);
            range = 1'b0;
            repeat (step) @(posedge clk);
            #(0.5 * PERIOD);
            reset_for(1.3);
            expect_selects($sformatf("reset %0d edges into a change to low", step), 6, "??HHOL");
            expect_settle_count($sformatf("reset %0d edges into a change to low", step));
            change_range(1'b1, "change to high", "LLOHHH");
        end

        // reset in the middle of a change to high
        change_range(1'b0, "change to low", "HHOLLL");
        at_phase(0.4);
        range = 1'b1;
        repeat (3) @(posedge clk);
        #(0.5 * PERIOD);
        reset_for(1.3);
        expect_selects("reset 3 edges into a change to high", 6, "??HHHH");
        expect_settle_count("reset 3 edges into a change to high");

        // range_i pulses shorter than a cycle, between edges and across one
        at_phase(0.2);
        range = 1'b0;
        #(0.4 * PERIOD);
        range = 1'b1;
        expect_selects("range_i pulse between edges", 6, "HHHHHH");
        at_phase(0.8);
        range = 1'b0;
        #(0.5 * PERIOD);
        range = 1'b1;
        expect_selects("range_i pulse across an edge", 6, "HOOHHH");
        change_range(1'b0, "change to low", "HHOLLL");
        at_phase(0.8);
        range = 1'b1;
        #(0.5 * PERIOD);
        range = 1'b0;
        expect_selects("range_i pulse across an edge", 6, "LOOLLL");
        if (settle_out !== 1'b0) fail("settle_o high after range_i pulses");

        // seeded random activity
        stop = $realtime + RANDOM_CYCLES * PERIOD;
        fork
            range_activity(stop);
            settle_activity(stop);
            reset_activity(stop);
        join
        #(2.0 * PERIOD);

        // gain in each range
        at_phase(0.5);
        range = 1'b1;
        settle = 1'b1;
        reset_for(1.3);
        repeat (SETTLE_CYCLES + 2) @(posedge clk);
        release_at_zero_crossing();
        #(10.0e6);
        check_gain("high", 20.0 * $log10($abs(`MODEL_GAIN_HIGH)));
        at_phase(0.5);
        range = 1'b0;
        #(5.0e6);
        check_gain("low", 20.0 * $log10($abs(`MODEL_GAIN_LOW)));
        if (settle_out !== 1'b0) fail("settle_o high after the change to the low range");

        if (edge_checks < RANDOM_CYCLES || range_changes < 100)
            fail($sformatf("too little checked (%0d edges, %0d range changes)", edge_checks, range_changes));
        $display("checked edges %0d, checked changes %0d, range changes %0d", edge_checks, change_checks, range_changes);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
