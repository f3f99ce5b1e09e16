`timescale 1ns / 1ps

module model_tb #(
    parameter real GAIN_HIGH      = 100.0,
    parameter real GAIN_LOW       = 25.0,
    parameter real GAIN_SECOND    = 10.0,
    parameter real VSAT_SECOND    = 0.06,
    parameter real FHP_HZ         = 2.0,
    parameter real FPOLE1_HIGH_HZ = 1.0e4,
    parameter real FPOLE2_HIGH_HZ = 4.0e5,
    parameter real FPOLE1_LOW_HZ  = 1.0e4,
    parameter real FPOLE2_LOW_HZ  = 2.0e5,
    parameter real VCM_OUT        = 0.65,
    parameter real TONE_HZ        = 300.0,
    parameter real TONE_V         = 1.0e-5,
    parameter int  TONE_PERIODS   = 10,
    parameter real SWEEP_START_HZ = 1.0e3,
    parameter int  SWEEP_PER_DECADE = 12,
    parameter int  SWEEP_POINTS   = 25,
    parameter real SWEEP_WINDOW_S = 2.0e-3
);

    localparam real PI = 3.14159265358979;
    localparam real STEP_S = 1.0e-6;
    localparam real CLOCK_NS = 1.0e9 / 32768.0;
    localparam real BODY_V = 0.6;

    real inp, inn, outp, outn;
    logic clk = 1'b0, rst_n = 1'b0, range = 1'b1, settle = 1'b0;

    // noise is left out, so that each tone reads the model's gain alone
    sielu_channel #(
        .GAIN_HIGH(GAIN_HIGH), .GAIN_LOW(GAIN_LOW), .GAIN_SECOND(GAIN_SECOND),
        .VSAT_SECOND(VSAT_SECOND), .FHP_HZ(FHP_HZ),
        .FPOLE1_HIGH_HZ(FPOLE1_HIGH_HZ), .FPOLE2_HIGH_HZ(FPOLE2_HIGH_HZ),
        .FPOLE1_LOW_HZ(FPOLE1_LOW_HZ), .FPOLE2_LOW_HZ(FPOLE2_LOW_HZ),
        .VCM_OUT(VCM_OUT), .NOISE_WHITE(0.0), .NOISE_FLICKER(0.0), .NOISE_SHOT(0.0),
        .STEP_S(STEP_S)
    ) dut (
        .inp(inp), .inn(inn), .outp(outp), .outn(outn),
        .clk(clk), .rst_n(rst_n), .range(range), .settle(settle)
    );

    always #(CLOCK_NS / 2.0) clk = ~clk;

    // source, updated half a step after the model so that neither races the other
    real frequency = 0.0, amplitude = 0.0, phase = 0.0, drive = 0.0;

    initial begin
        inp = BODY_V;
        inn = BODY_V;
        #(STEP_S * 0.5e9);
        forever begin
            drive = amplitude * $sin(phase);
            inp = BODY_V + 0.5 * drive;
            inn = BODY_V - 0.5 * drive;
            phase = phase + 2.0 * PI * frequency * STEP_S;
            if (phase > 2.0 * PI) phase = phase - 2.0 * PI;
            #(STEP_S * 1.0e9);
        end
    end

    // record of input and output, one line a step
    task automatic record(input int file, input real length_s);
        int samples;
        samples = $rtoi(length_s / STEP_S);
        for (int n = 0; n < samples; n++) begin
            $fdisplay(file, "%.10e %.10e %.10e %.10e", frequency, $realtime * 1.0e-9,
                      inp - inn, outp - outn);
            #(STEP_S * 1.0e9);
        end
    endtask

    initial begin
        int file;
        real f;

        // samples fall a quarter step after each model update
        #(STEP_S * 0.25e9);

        // reset, then the settle that follows it
        #100us rst_n = 1'b1;
        #3ms;

        // 300 Hz in each range
        // The tone starts at the phase where the steady-state voltage on Cin is zero, which is the
        // state that the settle left, so the high-pass corner adds no transient to the record.
        frequency = TONE_HZ;
        amplitude = TONE_V;
        phase = PI / 2.0 - $atan(FHP_HZ / TONE_HZ);
        #2ms;
        file = $fopen("tone_high.txt", "w");
        record(file, TONE_PERIODS / TONE_HZ + 2.0e-5);
        $fclose(file);

        range = 1'b0;
        #2ms;
        file = $fopen("tone_low.txt", "w");
        record(file, TONE_PERIODS / TONE_HZ + 2.0e-5);
        $fclose(file);

        // stepped sweep of the high range for its upper corner
        range = 1'b1;
        #2ms;
        file = $fopen("sweep_high.txt", "w");
        for (int k = 0; k < SWEEP_POINTS; k++) begin
            f = SWEEP_START_HZ * 10.0 ** (real'(k) / SWEEP_PER_DECADE);
            frequency = f;
            #300us;
            record(file, $ceil(SWEEP_WINDOW_S * f) / f + 2.0e-5);
        end
        $fclose(file);
        $finish;
    end

endmodule
