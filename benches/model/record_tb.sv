`timescale 1ns / 1ps

// MODE 0 records the output noise with the inputs at rest in the high range, MODE 1 a 100 Hz tone
// in the low range at rising amplitudes. benches/model/records.tcl sets every model parameter.
module record_tb #(
    parameter int  MODE           = 0,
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
    parameter real NOISE_WHITE    = 1.0e-15,
    parameter real NOISE_FLICKER  = 1.0e-12,
    parameter real NOISE_SHOT     = 1.0e-10,
    parameter int  NOISE_SEED     = 1,
    parameter real NOISE_RECORD_S = 32.0,
    parameter int  NOISE_EVERY    = 2,
    parameter real TONE_HZ        = 100.0,
    parameter int  TONE_PERIODS   = 10,
    parameter real SWING_MAX_VPP  = 0.6,
    parameter int  SWING_POINTS   = 12,
    parameter real STEP_S         = 1.0e-5
);

    localparam real PI = 3.14159265358979;
    localparam real STEP_NS = STEP_S * 1.0e9;
    localparam real CLOCK_NS = 1.0e9 / 32768.0;
    localparam real BODY_V = 0.6;
    localparam real COUPLING_S = 1.0 / (2.0 * PI * FHP_HZ);
    localparam real QUIET_PHASE = PI / 2.0 - $atan(FHP_HZ / TONE_HZ);

    real inp, inn, outp, outn;
    logic clk = 1'b0, rst_n = 1'b0, range = (MODE == 0), settle = 1'b0;

    sielu_channel #(
        .GAIN_HIGH(GAIN_HIGH), .GAIN_LOW(GAIN_LOW), .GAIN_SECOND(GAIN_SECOND),
        .VSAT_SECOND(VSAT_SECOND), .FHP_HZ(FHP_HZ),
        .FPOLE1_HIGH_HZ(FPOLE1_HIGH_HZ), .FPOLE2_HIGH_HZ(FPOLE2_HIGH_HZ),
        .FPOLE1_LOW_HZ(FPOLE1_LOW_HZ), .FPOLE2_LOW_HZ(FPOLE2_LOW_HZ),
        .VCM_OUT(VCM_OUT),
        .NOISE_WHITE(MODE == 0 ? NOISE_WHITE : 0.0),
        .NOISE_FLICKER(MODE == 0 ? NOISE_FLICKER : 0.0),
        .NOISE_SHOT(MODE == 0 ? NOISE_SHOT : 0.0),
        .NOISE_SEED(NOISE_SEED), .STEP_S(STEP_S)
    ) dut (
        .inp(inp), .inn(inn), .outp(outp), .outn(outn),
        .clk(clk), .rst_n(rst_n), .range(range), .settle(settle)
    );

    always #(CLOCK_NS / 2.0) clk = ~clk;

    // source, half a step after each model update
    real amplitude = 0.0, phase = 0.0, drive = 0.0;

    initial begin
        inp = BODY_V;
        inn = BODY_V;
        #(STEP_NS * 0.5);
        forever begin
            drive = amplitude * $sin(phase);
            inp = BODY_V + 0.5 * drive;
            inn = BODY_V - 0.5 * drive;
            phase = phase + 2.0 * PI * TONE_HZ * STEP_S;
            if (phase > 2.0 * PI) phase = phase - 2.0 * PI;
            #(STEP_NS);
        end
    end

    initial begin
        int file, samples;
        real sum, swing, previous;

        #(STEP_NS * 0.25);
        #100us rst_n = 1'b1;
        #3ms;

        if (MODE == 0) begin
            // noise: each sample is the mean of NOISE_EVERY steps, which nulls the aliases
            // of the sampling rate
            #(5.0 * COUPLING_S * 1.0e9);
            file = $fopen("noise_record.txt", "w");
            samples = $rtoi(NOISE_RECORD_S / (NOISE_EVERY * STEP_S));
            for (int n = 0; n < samples; n++) begin
                sum = 0.0;
                for (int k = 0; k < NOISE_EVERY; k++) begin
                    sum = sum + (outp - outn);
                    #(STEP_NS);
                end
                $fdisplay(file, "%.9e", sum / NOISE_EVERY);
            end
            $fclose(file);
        end else begin
            // linearity: each amplitude step falls where the steady-state voltage on Cin is zero,
            // so that it starts no high-pass transient, and is recorded five coupling time
            // constants later
            file = $fopen("linearity_record.txt", "w");
            for (int point = 1; point <= SWING_POINTS; point++) begin
                swing = SWING_MAX_VPP * point / SWING_POINTS;
                previous = phase;
                while (!(previous < QUIET_PHASE && phase >= QUIET_PHASE)) begin
                    previous = phase;
                    #(STEP_NS);
                end
                amplitude = 0.5 * swing / GAIN_LOW;
                #(5.0 * COUPLING_S * 1.0e9);
                samples = $rtoi(TONE_PERIODS / TONE_HZ / STEP_S);
                for (int n = 0; n <= samples; n++) begin
                    $fdisplay(file, "%.6e %.10e %.10e %.10e", swing, $realtime * 1.0e-9, inp - inn, outp - outn);
                    #(STEP_NS);
                end
            end
            $fclose(file);
        end
        $finish;
    end

endmodule
