// Real-number model of one drawtune channel around the sequencer RTL.
`timescale 1ns / 1ps

module drawtune_model #(
    parameter int RUN_LENGTH = 12
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic [1:0] phase_sel,
    input  logic       phase_inv,
    input  logic [1:0] gain,
    input  logic [1:0] lpf_tune,
    input  logic [1:0] level,
    input  real        vpreset,
    output real        u,
    output logic       ref_square
);

    localparam real PI = 3.141592653589793;
    localparam real DT = 100e-9;                    // integration step, s
    localparam real HALF_CLOCK = 12.5e-6;           // length of a step pulse, s

    // PARAMETERS
    // Typical values of the schematic at tt. The model bench replaces each one with the figure
    // of its own block runs at the corner, given as a plusarg of the same name (+f_d=9.3e3).
    real f_d          = 9.30e3;     // dither frequency, Hz
    real a_d          = 0.1017;     // dither first harmonic at u, V
    real h2           = 0.016;      // second and third harmonic at u, share of the first
    real h3           = 0.071;
    real lag0         = 6.0;        // lag of the reference behind the dither at u for each
    real lag1         = 60.0;       // one-hot sel index, degrees
    real lag2         = 120.0;
    real lag3         = 180.0;
    real lag4         = 240.0;
    real lag5         = 300.0;
    real tau_buffer   = 2.0e-6;     // buffer settling with the plant load on u, s
    real tau_coupling = 150e-6;     // metric coupling high-pass, Cac and its bias, s
    real path_gain    = 22.0;       // multiplier and lowpass DC gain, V/V
    real f_norm       = 10e3;       // frequency scale of the lowpass coefficients, Hz
    real lp_a0        = 0.5;        // lowpass H(s) = (b2 s^2 + b1 s + b0) / (s^3 + a2 s^2 + a1 s + a0),
    real lp_a1        = 1.0;        // s in units of 2 pi f_norm, b0 = a0 for unit DC gain
    real lp_a2        = 1.2;
    real lp_b0        = 0.5;
    real lp_b1        = 0.0;
    real lp_b2        = 0.125;
    real path_lag     = 62.5e-6;    // large-signal lag of the path beyond the linear fit, s
    real tune1        = 1.08;       // lowpass frequency scale of lpf_tune codes 1 to 3
    real tune2        = 0.93;
    real tune3        = 1.12;
    real v_residual   = 0.0;        // comparator offset after auto-zero, at its input, V
    real v_noise      = 0.0;        // rms noise at the comparator input, V; 0 as in a transient
    integer seed      = 1;
    real step_up      = 5.0e-3;     // hold step a decision at gain code 1 and hold = 0.9 V, V
    real step_down    = 5.0e-3;
    real step_up_slope   = 0.0;     // change of those steps per volt of hold
    real step_down_slope = 0.0;
    real tau_preset   = 98e-6;      // 20 MOhm preset path on the hold node, s
    real clamp_time   = 0.33e-3;    // start-up clamp of hold to vpreset, s
    real plant_scale  = 0.75;       // plant output divider
    real plant_peak   = 0.40;       // plant J(u) without a table: Gaussian, V
    real plant_center = 0.90;       // V
    real plant_sigma  = 0.25;       // V
    real shift        = 0.0;        // move of the plant optimum along u, V
    real shift_time   = 1.0;        // time of that move, s

    // PLANT TABLE
    // J(u) of the bench plant at divider 1, at plant_u0 + index * plant_du
    real    plant_table [0:4095];
    integer plant_points = 0;
    real    plant_u0;
    real    plant_du;

    function automatic real plant_dc(input real voltage);
        real position;
        integer index;
        if (plant_points == 0)
            return plant_peak * $exp(-((voltage - plant_center) ** 2) / (2.0 * plant_sigma ** 2));
        position = (voltage - plant_u0) / plant_du;
        if (position <= 0.0) return plant_table[0];
        if (position >= plant_points - 1) return plant_table[plant_points - 1];
        index = $rtoi(position);
        return plant_table[index] + (position - index) * (plant_table[index + 1] - plant_table[index]);
    endfunction

    initial begin
        string  path;
        integer handle;
        integer count;
        if ($value$plusargs("f_d=%f", f_d)) ;
        if ($value$plusargs("a_d=%f", a_d)) ;
        if ($value$plusargs("h2=%f", h2)) ;
        if ($value$plusargs("h3=%f", h3)) ;
        if ($value$plusargs("lag0=%f", lag0)) ;
        if ($value$plusargs("lag1=%f", lag1)) ;
        if ($value$plusargs("lag2=%f", lag2)) ;
        if ($value$plusargs("lag3=%f", lag3)) ;
        if ($value$plusargs("lag4=%f", lag4)) ;
        if ($value$plusargs("lag5=%f", lag5)) ;
        if ($value$plusargs("tau_buffer=%f", tau_buffer)) ;
        if ($value$plusargs("tau_coupling=%f", tau_coupling)) ;
        if ($value$plusargs("path_gain=%f", path_gain)) ;
        if ($value$plusargs("f_norm=%f", f_norm)) ;
        if ($value$plusargs("lp_a0=%f", lp_a0)) ;
        if ($value$plusargs("lp_a1=%f", lp_a1)) ;
        if ($value$plusargs("lp_a2=%f", lp_a2)) ;
        if ($value$plusargs("lp_b0=%f", lp_b0)) ;
        if ($value$plusargs("lp_b1=%f", lp_b1)) ;
        if ($value$plusargs("lp_b2=%f", lp_b2)) ;
        if ($value$plusargs("path_lag=%f", path_lag)) ;
        if ($value$plusargs("tune1=%f", tune1)) ;
        if ($value$plusargs("tune2=%f", tune2)) ;
        if ($value$plusargs("tune3=%f", tune3)) ;
        if ($value$plusargs("v_residual=%f", v_residual)) ;
        if ($value$plusargs("v_noise=%f", v_noise)) ;
        if ($value$plusargs("seed=%d", seed)) ;
        if ($value$plusargs("step_up=%f", step_up)) ;
        if ($value$plusargs("step_down=%f", step_down)) ;
        if ($value$plusargs("step_up_slope=%f", step_up_slope)) ;
        if ($value$plusargs("step_down_slope=%f", step_down_slope)) ;
        if ($value$plusargs("tau_preset=%f", tau_preset)) ;
        if ($value$plusargs("clamp_time=%f", clamp_time)) ;
        if ($value$plusargs("plant_scale=%f", plant_scale)) ;
        if ($value$plusargs("shift=%f", shift)) ;
        if ($value$plusargs("shift_time=%f", shift_time)) ;

        // the table file holds the point count, the first u, the u step, then J at each point
        if ($value$plusargs("plant=%s", path)) begin
            handle = $fopen(path, "r");
            if (handle == 0) $fatal(1, "plant table %s cannot be opened", path);
            count = $fscanf(handle, "%d %f %f", plant_points, plant_u0, plant_du);
            if (count != 3 || plant_points < 2 || plant_points > 4096 || plant_du <= 0.0)
                $fatal(1, "plant table %s has no valid head", path);
            for (int index = 0; index < plant_points; index++)
                if ($fscanf(handle, "%f", plant_table[index]) != 1)
                    $fatal(1, "plant table %s ends at point %0d", path, index);
            $fclose(handle);
        end
    end

    // SEQUENCER
    logic       dec;
    logic       az;
    logic       az_clamp;
    logic       strobe;
    logic       up;
    logic       down;
    logic       preset;
    logic [5:0] sel;
    logic [3:0] step;
    logic [3:0] tune;
    logic [3:0] dither_level;   // the oscillator's level switch; a_d is measured at the level in use

    sequencer #(.RUN_LENGTH(RUN_LENGTH)) core (
        .clk          (clk),
        .rst_n        (rst_n),
        .dec          (dec),
        .phase_sel    (phase_sel),
        .phase_inv    (phase_inv),
        .gain         (gain),
        .lpf_tune     (lpf_tune),
        .level        (level),
        .az           (az),
        .az_clamp     (az_clamp),
        .strobe       (strobe),
        .up           (up),
        .down         (down),
        .preset       (preset),
        .sel          (sel),
        .step         (step),
        .tune         (tune),
        .dither_level (dither_level)
    );

    // STATIC DECODES
    // A code that is not one-hot selects no tap, step leg or tune leg in the transistors, so the
    // model gives no reference, no step and a frozen lowpass for it.
    real  lag_deg;
    logic tap_selected;
    real  step_scale;
    real  tune_scale;

    always @* begin
        tap_selected = 1'b1;
        case (sel)
            6'b000001: lag_deg = lag0;
            6'b000010: lag_deg = lag1;
            6'b000100: lag_deg = lag2;
            6'b001000: lag_deg = lag3;
            6'b010000: lag_deg = lag4;
            6'b100000: lag_deg = lag5;
            default: begin
                lag_deg = 0.0;
                tap_selected = 1'b0;
            end
        endcase
        case (step)
            4'b0001: step_scale = 0.5;
            4'b0010: step_scale = 1.0;
            4'b0100: step_scale = 2.0;
            4'b1000: step_scale = 4.0;
            default: step_scale = 0.0;
        endcase
        case (tune)
            4'b0001: tune_scale = 1.0;
            4'b0010: tune_scale = tune1;
            4'b0100: tune_scale = tune2;
            4'b1000: tune_scale = tune3;
            default: tune_scale = 0.0;
        endcase
    end

    // ANALOG STATE
    real t = 0.0;
    real phase = 0.0;           // dither phase at u, rad
    real hold = 0.0;            // hold node without the dither, V
    real hold_dither;           // dither at hold, V
    real metric;                // plant output J, V
    real metric_previous = 0.0;
    real coupled = 0.0;         // metric behind the coupling high-pass, V
    real product;               // multiplier output referred to the lowpass input, V
    real state1 = 0.0;          // lowpass states, controllable canonical form
    real state2 = 0.0;
    real state3 = 0.0;
    real gradient = 0.0;        // lowpass output, V
    real gradient_seen = 0.0;   // the lowpass output path_lag earlier, as the comparator sees it
    real omega;
    real buffer_phase;
    real scale;
    real rate1;
    real rate2;
    real rate3;

    // LAG LINE
    // The transistor path crosses zero later than its linear fit when J1 ramps down from a large
    // value, so the comparator is given the fitted output path_lag late.
    localparam int LAG_TAPS = 4096;
    real    lag_line [0:LAG_TAPS-1];
    integer lag_index = 0;
    integer lag_steps;

    initial for (int index = 0; index < LAG_TAPS; index++) lag_line[index] = 0.0;

    initial begin
        hold = vpreset;
        u = vpreset;
        dec = 1'b0;
        ref_square = 1'b0;
    end

    always #(DT * 1e9) begin
        t = t + DT;
        omega = 2.0 * PI * f_d;
        phase = phase + omega * DT;
        if (phase >= 2.0 * PI) phase = phase - 2.0 * PI;

        // DITHER
        // Cc puts the dither on hold, and the buffer passes it with its own lag, so hold
        // leads u by atan(omega tau_buffer) and is larger by the buffer's roll-off.
        buffer_phase = $atan(omega * tau_buffer);
        hold_dither = a_d * $sqrt(1.0 + (omega * tau_buffer) ** 2)
                    * ($sin(phase + buffer_phase) + h2 * $sin(2.0 * (phase + buffer_phase))
                       + h3 * $sin(3.0 * (phase + buffer_phase)));
        ref_square = tap_selected && $sin(phase - lag_deg * PI / 180.0) >= 0.0;

        // CHARGE PUMP AND PRESET
        if (t < clamp_time)
            hold = vpreset;
        else if (preset)
            hold = hold + (vpreset - hold) * DT / tau_preset;
        if (up)
            hold = hold + step_scale * (step_up + step_up_slope * (hold - 0.9)) * DT / HALF_CLOCK;
        if (down)
            hold = hold - step_scale * (step_down + step_down_slope * (hold - 0.9)) * DT / HALF_CLOCK;

        // BUFFER
        u = u + (hold + hold_dither - u) * DT / tau_buffer;

        // PLANT AND COUPLING
        metric = plant_scale * plant_dc(t < shift_time ? u : u - shift);
        coupled = coupled + (metric - metric_previous) - coupled * DT / tau_coupling;
        metric_previous = metric;

        // MULTIPLIER
        product = path_gain * coupled * (ref_square ? 1.0 : -1.0);

        // LOWPASS
        scale = 2.0 * PI * f_norm * tune_scale;
        rate1 = state2;
        rate2 = state3;
        rate3 = product - lp_a0 * state1 - lp_a1 * state2 - lp_a2 * state3;
        state1 = state1 + scale * DT * rate1;
        state2 = state2 + scale * DT * rate2;
        state3 = state3 + scale * DT * rate3;
        gradient = lp_b0 * state1 + lp_b1 * state2 + lp_b2 * state3;

        // LAG
        lag_steps = $rtoi(path_lag / DT + 0.5);
        if (lag_steps < 0) lag_steps = 0;
        if (lag_steps > LAG_TAPS - 1) lag_steps = LAG_TAPS - 1;
        lag_line[lag_index] = gradient;
        gradient_seen = lag_line[(lag_index - lag_steps + LAG_TAPS) % LAG_TAPS];
        lag_index = (lag_index + 1) % LAG_TAPS;
    end

    // COMPARATOR
    // The latch resolves as strobe rises and its static output holds the decision. The noise is
    // drawn afresh for every decision, because the lowpass output decorrelates within about one
    // decision period.
    real noise_sample;

    always @(posedge strobe) begin
        noise_sample = v_noise * $dist_normal(seed, 0, 1000000) / 1.0e6;
        dec <= gradient_seen + noise_sample > v_residual;
    end

endmodule
