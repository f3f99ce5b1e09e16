`timescale 1ns / 1ps

// Defaults are the tt figures of the model bench (signoff sim signoff/sielu.toml model --corner tt,
// 2026-12-25, schematic). The bench overrides every one of them at its own corner.
module sielu_channel #(
    parameter real    GAIN_HIGH      = 102.8896,   // V/V, source to ADC input, signed
    parameter real    GAIN_LOW       = 25.7282,
    parameter real    GAIN_SECOND    = 10.6843,    // second stage and followers, V/V
    parameter real    VSAT_SECOND    = 0.063004,   // 2 ID/gm of the second pair, V
    parameter real    FHP_HZ         = 2.2659,
    parameter real    FPOLE1_HIGH_HZ = 9856.8,
    parameter real    FPOLE2_HIGH_HZ = 459223.0,
    parameter real    FPOLE1_LOW_HZ  = 9803.6,
    parameter real    FPOLE2_LOW_HZ  = 211137.0,
    parameter real    VCM_OUT        = 0.65554,    // V
    parameter real    NOISE_WHITE    = 1.4363e-15, // input-referred, V2/Hz
    parameter real    NOISE_FLICKER  = 2.5870e-12, // V2, density NOISE_FLICKER/f
    parameter real    NOISE_SHOT     = 1.2833e-10, // V2 Hz, density NOISE_SHOT/f^2
    parameter int     NOISE_SEED     = 1,
    parameter real    RELEASE_STEP   = 0.0,        // gate offset left by a settle release, V
    parameter real    STEP_S         = 1.0e-6
) (
    input  real  inp, inn,      // electrode-side input voltages, V
    output real  outp, outn,    // to the ADC, V
    input  logic clk, rst_n,    // SoC 32.768 kHz clock, active-low reset
    input  logic range,         // 1: 40 dB, 0: 28 dB
    input  logic settle         // 1 forces settle
);

    localparam real PI = 3.14159265358979;
    localparam real STEP_NS = STEP_S * 1.0e9;
    localparam int  FLICKER_TAPS = 22;
    localparam real FLICKER_LOW_HZ = 0.01;
    localparam real FLICKER_SPACING = 2.15443469003188;  // three taps a decade

    logic sel_high, sel_low, settle_active;

    sielu_ctrl control (
        .clk        (clk),
        .rst_n      (rst_n),
        .range_i    (range),
        .settle_i   (settle),
        .sel_high_o (sel_high),
        .sel_low_o  (sel_low),
        .settle_o   (settle_active)
    );

    // one-pole step coefficient
    // The coefficient matches the continuous pole's magnitude response, because the plain
    // exponential moves a 460 kHz pole by 38 % at a 1 us step.
    function automatic real pole_step(input real f_hz);
        real x, s;
        x = 2.0 * PI * f_hz * STEP_S;
        s = (-x + $sqrt(x * x + 4.0)) / 2.0;
        return 1.0 - s * s;
    endfunction

    // seeded gaussian source
    // $dist_normal is the standard's own generator, so a seed gives the same record in any
    // simulator. Its integer result is taken in millionths of a standard deviation.
    integer noise_state;

    function automatic real gaussian();
        return $dist_normal(noise_state, 0, 1000000) * 1.0e-6;
    endfunction

    // noise sources
    // 1/f is a sum of one-pole taps, three a decade from 0.01 Hz to 100 kHz, weighted by 1/f of
    // their corner and started from their stationary spread, so that a record needs no warm-up.
    // Each tap is updated every power of two of steps that gives at least 32 updates a corner period,
    // so that the slower taps need no visit on most steps and long records stay fast.
    real white_drive, shot_drive;
    real flicker_state [FLICKER_TAPS];
    real flicker_decay [FLICKER_TAPS];
    real flicker_drive [FLICKER_TAPS];
    int  flicker_every [FLICKER_TAPS];
    longint step_count;
    real flicker_sum;

    function automatic real input_noise();
        real sample;
        sample = 0.0;
        if (NOISE_WHITE > 0.0) sample = white_drive * gaussian();
        if (NOISE_FLICKER > 0.0) begin
            // taps run from the fastest down, and a slower tap is due only when the faster one is
            for (int k = FLICKER_TAPS - 1; k >= 0; k--) begin
                if (step_count % flicker_every[k] != 0) break;
                flicker_sum = flicker_sum - flicker_state[k];
                flicker_state[k] = flicker_decay[k] * flicker_state[k] + flicker_drive[k] * gaussian();
                flicker_sum = flicker_sum + flicker_state[k];
            end
            step_count = step_count + 1;
            sample = sample + flicker_sum;
        end
        return sample;
    endfunction

    // analog path state
    real coupling, coupling_alpha;
    real first_out, second_out, pole1, pole2;
    real pole1_high, pole2_high, pole1_low, pole2_low;
    logic was_settling, low_selected;

    initial begin
        real f, spacing_ln, weight, tap_step;

        if (VSAT_SECOND <= 0.0 || FHP_HZ <= 0.0 || GAIN_SECOND == 0.0)
            $fatal(1, "sielu_channel: VSAT_SECOND, FHP_HZ and GAIN_SECOND must be set");

        noise_state = NOISE_SEED;
        white_drive = $sqrt(NOISE_WHITE / (2.0 * STEP_S));
        spacing_ln = $ln(FLICKER_SPACING);
        f = FLICKER_LOW_HZ;
        flicker_sum = 0.0;
        step_count = 0;
        for (int k = 0; k < FLICKER_TAPS; k++) begin
            flicker_every[k] = 1;
            while (flicker_every[k] * 64.0 * f * STEP_S <= 1.0) flicker_every[k] = flicker_every[k] * 2;
            tap_step = flicker_every[k] * STEP_S;
            weight = 2.0 * spacing_ln / PI * NOISE_FLICKER / f;
            flicker_decay[k] = $exp(-2.0 * PI * f * tap_step);
            flicker_drive[k] = (1.0 - flicker_decay[k]) * $sqrt(weight / (2.0 * tap_step));
            flicker_state[k] = 0.0;
            if (NOISE_FLICKER > 0.0)
                flicker_state[k] = flicker_drive[k] / $sqrt(1.0 - flicker_decay[k] ** 2) * gaussian();
            flicker_sum = flicker_sum + flicker_state[k];
            f = f * FLICKER_SPACING;
        end

        // The 1/f^2 part is the gate's shot current on Cin, so it is driven into the coupling
        // state, where the high-pass corner bounds it as it does in the circuit.
        coupling_alpha = 1.0 - $exp(-2.0 * PI * FHP_HZ * STEP_S);
        shot_drive = coupling_alpha * $sqrt(NOISE_SHOT / (FHP_HZ * FHP_HZ) / (2.0 * STEP_S));

        pole1_high = pole_step(FPOLE1_HIGH_HZ);
        pole2_high = pole_step(FPOLE2_HIGH_HZ);
        pole1_low  = pole_step(FPOLE1_LOW_HZ);
        pole2_low  = pole_step(FPOLE2_LOW_HZ);

        coupling = 0.0;
        first_out = 0.0;
        second_out = 0.0;
        pole1 = 0.0;
        pole2 = 0.0;
        was_settling = 1'b1;
        low_selected = 1'b0;
        outp = VCM_OUT;
        outn = VCM_OUT;
    end

    // fixed-step update
    // The 1 us default gives the dominant pole about 80 steps a period at its fastest corner
    // (12 kHz). Records that stay below 5 kHz can run at 10 us.
    always #(STEP_NS) begin
        real source, gate, pole1_alpha, pole2_alpha;

        source = inp - inn + input_noise();

        // coupling: the settle switches tie the gates to VCMI, so Cin follows the source
        if (settle_active) begin
            coupling = source;
            gate = 0.0;
        end else begin
            if (was_settling) coupling = coupling - RELEASE_STEP;
            gate = source - coupling;
            coupling = coupling + coupling_alpha * (source - coupling);
            if (NOISE_SHOT > 0.0) coupling = coupling - shot_drive * gaussian();
        end
        was_settling = settle_active;

        // first stage and range switches; with both open the second pair's gates hold
        if (sel_high && sel_low)
            $error("sielu_channel: both range selects high at %0t", $time);
        else if (sel_high)
            first_out = GAIN_HIGH / GAIN_SECOND * gate;
        else if (sel_low)
            first_out = GAIN_LOW / GAIN_SECOND * gate;

        // second pair compresses as a weak-inversion pair
        second_out = GAIN_SECOND * VSAT_SECOND * $tanh(first_out / VSAT_SECOND);

        // upper poles of the last selected range
        if (sel_high) low_selected = 1'b0;
        else if (sel_low) low_selected = 1'b1;
        pole1_alpha = low_selected ? pole1_low : pole1_high;
        pole2_alpha = low_selected ? pole2_low : pole2_high;
        pole1 = pole1 + pole1_alpha * (second_out - pole1);
        pole2 = pole2 + pole2_alpha * (pole1 - pole2);

        outp = VCM_OUT + 0.5 * pole2;
        outn = VCM_OUT - 0.5 * pole2;
    end

endmodule
