// Vector wrapper of the sequencer for ngspice d_cosim, which takes one input and one output vector.
`timescale 1ns / 1ps

module sequencer_cosim (
    input  logic [10:0] pins,      // blank clk rst_n dec phase_sel[1:0] phase_inv gain[1:0] lpf_tune[1:0]
    output logic [19:0] controls   // az az_clamp strobe up down preset sel[5:0] step[3:0] tune[3:0]
);

    logic [19:0] core_controls;

    sequencer core (
        .clk       (pins[9]),
        .rst_n     (pins[8]),
        .dec       (pins[7]),
        .phase_sel (pins[6:5]),
        .phase_inv (pins[4]),
        .gain      (pins[3:2]),
        .lpf_tune  (pins[1:0]),
        .az        (core_controls[19]),
        .az_clamp  (core_controls[18]),
        .strobe    (core_controls[17]),
        .up        (core_controls[16]),
        .down      (core_controls[15]),
        .preset    (core_controls[14]),
        .sel       (core_controls[13:8]),
        .step      (core_controls[7:4]),
        .tune      (core_controls[3:0])
    );

    // d_cosim sends an output only when it changes, and after an ngspice reset it keeps the
    // values of the previous run while the analog side starts from zero. The bench holds blank
    // high for the first microsecond of every run, so every output that is high afterwards
    // changes again. During reset the wrapper gives the sequencer's reset outputs itself, because
    // a run that starts in reset gives the core no reset edge: S3 (strobe), preset, sel for phase
    // 0, step for 5 mV and nominal tune.
    localparam logic [19:0] RESET_CONTROLS = 20'h24121;

    assign controls = pins[10] ? 20'h00000 : pins[8] ? core_controls : RESET_CONTROLS;

endmodule
