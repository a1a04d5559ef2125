// Slot sequencer, preset timer, adaptive step and static decodes of one drawtune channel.
`timescale 1ns / 1ps

module sequencer #(
    parameter int RUN_LENGTH = 12          // equal decisions in a row that raise the step
) (
    input  logic       clk,          // 40 kHz, 50% duty
    input  logic       rst_n,
    input  logic       dec,          // comparator static output
    input  logic [1:0] phase_sel,
    input  logic       phase_inv,
    input  logic [1:0] gain,
    input  logic [1:0] lpf_tune,
    input  logic [1:0] level,
    output logic       az,
    output logic       az_clamp,
    output logic       strobe,
    output logic       up,
    output logic       down,
    output logic       preset,
    output logic [5:0] sel,          // one-hot, lag of 60 * index degrees
    output logic [3:0] step,         // one-hot, 2.5 5 10 20 mV
    output logic [3:0] tune,         // one-hot, tune[0] nominal
    output logic [3:0] dither_level  // one-hot, dither_level[0] the default 100 mV
);

    localparam int PRESET_PERIODS = 16;

    // RESET SYNCHRONISER
    // rst_n comes from outside with no relation to clk. It clears the logic at once and is
    // released on the second rising edge after it rises, so no register leaves reset near an edge.
    logic [1:0] reset_sync;
    logic       rst_core_n;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) reset_sync <= 2'b00;
        else        reset_sync <= {reset_sync[0], 1'b1};

    assign rst_core_n = reset_sync[1];

    // SLOT COUNTER
    // rise_phase toggles on every rising edge and fall_phase follows it on the falling edge, so
    // the pair counts the four half-clock slots in Gray code: S0 10, S1 11, S2 01, S3 00.
    logic rise_phase;
    logic fall_phase;

    always_ff @(posedge clk or negedge rst_core_n)
        if (!rst_core_n) rise_phase <= 1'b0;
        else        rise_phase <= ~rise_phase;

    always_ff @(negedge clk or negedge rst_core_n)
        if (!rst_core_n) fall_phase <= 1'b0;
        else        fall_phase <= rise_phase;

    wire slot0 = rise_phase & ~fall_phase;
    wire slot3 = ~rise_phase & ~fall_phase;

    // PRESET TIMER
    logic [4:0] periods;
    logic       released;

    always_ff @(posedge clk or negedge rst_core_n)
        if (!rst_core_n) begin
            periods  <= '0;
            released <= 1'b0;
        end else if (!rise_phase && !released) begin
            periods  <= periods + 5'd1;
            released <= (periods == 5'(PRESET_PERIODS));
        end

    // DECISION REGISTER
    // Loaded on the rising edge that ends S3, so the step in S0 uses the decision just latched.
    logic step_up;
    logic step_down;

    always_ff @(posedge clk or negedge rst_core_n)
        if (!rst_core_n) begin
            step_up   <= 1'b0;
            step_down <= 1'b0;
        end else if (!rise_phase) begin
            step_up   <= released & dec;
            step_down <= released & ~dec;
        end else begin
            step_up   <= 1'b0;
            step_down <= 1'b0;
        end

    // ADAPTIVE STEP
    // The gear moves on the rising edge that opens S2, one slot after the pulse of the decision
    // that moved it and two before the next pulse, so step is still during every pulse and the
    // newly selected leg settles in S2 and S3. A reversal makes its own pulse with the old step.
    localparam int RUN_BITS = $clog2(RUN_LENGTH + 1);

    logic [1:0]          gear;           // step code, 3 for 20 mV
    logic [1:0]          gear_next;
    logic [RUN_BITS-1:0] run;            // equal decisions since the last reversal or rise
    logic [RUN_BITS-1:0] run_next;
    logic                last_up;        // direction of the previous decision
    logic                have_last;

    wire decided  = step_up | step_down;
    wire reversal = have_last && (step_up != last_up);

    always_comb begin
        gear_next = gear;
        run_next  = run;
        if (decided) begin
            if (reversal) begin
                gear_next = (gear > gain) ? gear - 2'd1 : gain;
                run_next  = RUN_BITS'(1);
            end else if (run == RUN_BITS'(RUN_LENGTH - 1)) begin
                gear_next = (gear == 2'd3) ? gear : gear + 2'd1;
                run_next  = '0;
            end else begin
                run_next  = run + RUN_BITS'(1);
            end
        end
        if (gear_next < gain) gear_next = gain;
    end

    always_ff @(posedge clk or negedge rst_core_n)
        if (!rst_core_n) begin
            gear      <= 2'd3;
            run       <= '0;
            last_up   <= 1'b0;
            have_last <= 1'b0;
            step      <= 4'b1000;
        end else if (rise_phase) begin
            gear      <= gear_next;
            run       <= run_next;
            step      <= 4'b0001 << gear_next;
            if (decided) begin
                last_up   <= step_up;
                have_last <= 1'b1;
            end
        end

    // STATIC DECODES
    logic [2:0] lag_index;

    always_comb begin
        case (phase_sel)
            2'd1:    lag_index = 3'd2;
            2'd2:    lag_index = 3'd4;
            default: lag_index = 3'd0;
        endcase
        if (phase_inv) lag_index = (lag_index == 3'd4) ? 3'd1 : lag_index + 3'd3;
    end

    always_ff @(posedge clk or negedge rst_core_n)
        if (!rst_core_n) begin
            sel          <= 6'b000001;
            tune         <= 4'b0001;
            dither_level <= 4'b0001;
        end else begin
            sel          <= 6'b000001 << lag_index;
            tune         <= 4'b0001 << lpf_tune;
            dither_level <= 4'b0001 << level;
        end

    // OUTPUTS
    assign az       = rise_phase;
    assign az_clamp = slot0;
    assign strobe   = slot3;
    assign up       = step_up & slot0;
    assign down     = step_down & slot0;
    assign preset   = ~released;

endmodule
