// Vector wrapper of the sequencer for ngspice d_cosim, which takes one input and one output vector.
`timescale 1ns / 1ps

module sequencer_cosim (
    input  logic [12:0] pins,      // blank clk rst_n dec phase_sel[1:0] phase_inv gain[1:0] lpf_tune[1:0] level[1:0]
    output logic [23:0] controls   // az az_clamp strobe up down preset sel[5:0] step[3:0] tune[3:0] dither_level[3:0]
);

    logic [23:0] core_controls;

    sequencer core (
        .clk          (pins[11]),
        .rst_n        (pins[10]),
        .dec          (pins[9]),
        .phase_sel    (pins[8:7]),
        .phase_inv    (pins[6]),
        .gain         (pins[5:4]),
        .lpf_tune     (pins[3:2]),
        .level        (pins[1:0]),
        .az           (core_controls[23]),
        .az_clamp     (core_controls[22]),
        .strobe       (core_controls[21]),
        .up           (core_controls[20]),
        .down         (core_controls[19]),
        .preset       (core_controls[18]),
        .sel          (core_controls[17:12]),
        .step         (core_controls[11:8]),
        .tune         (core_controls[7:4]),
        .dither_level (core_controls[3:0])
    );

    // d_cosim sends an output only when it changes, and after an ngspice reset it keeps the
    // values of the previous run while the analog side starts from zero. The bench holds blank
    // high for the first microsecond of every run, so every output that is high afterwards
    // changes again. During reset the wrapper gives the sequencer's reset outputs itself, because
    // a run that starts in reset gives the core no reset edge: S3 (strobe), preset, sel for phase
    // 0, step for 20 mV, nominal tune and the default dither level.
    localparam logic [23:0] RESET_CONTROLS = 24'h241811;

    assign controls = pins[12] ? 24'h000000 : pins[10] ? core_controls : RESET_CONTROLS;

endmodule
