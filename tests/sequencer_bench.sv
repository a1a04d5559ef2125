// Self-checking testbench of the sequencer in the closed loop of the channel model.
`timescale 1ns / 1ps

module sequencer_bench;

    localparam real FIRST_EDGE  = 22500.0;      // ns
    localparam real HALF_PERIOD = 12500.0;      // ns, 40 kHz clock
    localparam real SETTLE      = 1.0;          // ns from an edge to the output sample

    // The core leaves reset on the second rising edge after rst_n rises and rests in S3 up to
    // the third, which opens the first decision period. Preset covers 16 decision periods from
    // there, so it must fall on rising edge 3 + 2 * 16 = 35 counted from the rise of rst_n
    // (897.5 us with the edges of the channel decks used here).
    localparam int FIRST_SLOT_EDGE = 3;
    localparam int PRESET_EDGE     = FIRST_SLOT_EDGE + 2 * 16;

    localparam logic [3:0] AZ_SLOTS     = 4'b0011;     // bit index is the slot
    localparam logic [3:0] CLAMP_SLOTS  = 4'b0001;
    localparam logic [3:0] STROBE_SLOTS = 4'b1000;
    localparam logic [5:0] SEL_RESET    = 6'b000001;
    localparam logic [3:0] STEP_RESET   = 4'b0010;
    localparam logic [3:0] TUNE_RESET   = 4'b0001;

    // CHANNEL
    // Every logic input starts unknown and stays so until reset has been asserted.
    logic       clk;
    logic       rst_n;
    logic [1:0] phase_sel;
    logic       phase_inv;
    logic [1:0] gain;
    logic [1:0] lpf_tune;
    real        vpreset = 0.65;
    real        u;
    logic       ref_square;

    drawtune_model channel (.*);

    wire [19:0] outputs = {channel.az, channel.az_clamp, channel.strobe, channel.up, channel.down,
                           channel.preset, channel.sel, channel.step, channel.tune};

    // RESULTS
    int failures = 0;
    int unknowns = 0;

    task automatic fail(input string message);
        $display("FAIL at %0.3f us: %s", $realtime / 1000.0, message);
        failures++;
    endtask

    task automatic count_unknowns(input string where);
        int bits;
        bits = 0;
        for (int index = 0; index < 20; index++)
            if (outputs[index] !== 1'b0 && outputs[index] !== 1'b1) bits++;
        if (bits > 0) begin
            $display("UNKNOWN at %0.3f us, %s: %0d output bits in %b", $realtime / 1000.0, where,
                     bits, outputs);
            unknowns += bits;
        end
    endtask

    // OSCILLATOR TAP TABLE
    // sel index k lags out3p by 60 k degrees
    function automatic logic [5:0] tap(input logic [1:0] code, input logic invert);
        int lag;
        case (code)
            2'd1:    lag = 120;
            2'd2:    lag = 240;
            default: lag = 0;
        endcase
        if (invert) lag += 180;
        return 6'b000001 << ((lag % 360) / 60);
    endfunction

    // REFERENCE
    int         rises = 0;                  // rising edges since rst_n rose
    int         slot = 3;
    logic       expected_preset = 1'b1;
    logic       free_decision = 1'b0;       // the decision in hand was latched after preset fell
    logic       decision;
    logic       expected_up = 1'b0;
    logic       expected_down = 1'b0;
    logic [5:0] expected_sel = SEL_RESET;
    logic [3:0] expected_step = STEP_RESET;
    logic [3:0] expected_tune = TUNE_RESET;
    bit         reset_seen = 1'b0;
    real        edge_time = -1.0;
    real        reset_time = -1.0;

    // pulses seen and due in the current decision period
    int         up_pulses = 0;
    int         down_pulses = 0;
    logic       period_up = 1'b0;
    logic       period_down = 1'b0;

    // coverage
    int         edges_checked = 0;
    int         steps_up = 0;
    int         steps_down = 0;
    int         preset_windows = 0;
    bit [127:0] codes_seen = '0;

    task automatic compare_outputs(input string where);
        if (channel.az !== AZ_SLOTS[slot])
            fail($sformatf("az is %b in %s, expected %b", channel.az, where, AZ_SLOTS[slot]));
        if (channel.az_clamp !== CLAMP_SLOTS[slot])
            fail($sformatf("az_clamp is %b in %s, expected %b", channel.az_clamp, where, CLAMP_SLOTS[slot]));
        if (channel.strobe !== STROBE_SLOTS[slot])
            fail($sformatf("strobe is %b in %s, expected %b", channel.strobe, where, STROBE_SLOTS[slot]));
        if (channel.strobe === 1'b1 && channel.az === 1'b1)
            fail($sformatf("strobe overlaps az in %s", where));
        if (channel.up !== expected_up)
            fail($sformatf("up is %b in %s, expected %b", channel.up, where, expected_up));
        if (channel.down !== expected_down)
            fail($sformatf("down is %b in %s, expected %b", channel.down, where, expected_down));
        if (channel.preset === 1'b1 && (channel.up === 1'b1 || channel.down === 1'b1))
            fail($sformatf("step pulse while preset is asserted in %s", where));
        if (channel.preset !== expected_preset)
            fail($sformatf("preset is %b in %s, expected %b", channel.preset, where, expected_preset));
        if (channel.sel !== expected_sel)
            fail($sformatf("sel is %b in %s, expected %b", channel.sel, where, expected_sel));
        if (channel.step !== expected_step)
            fail($sformatf("step is %b in %s, expected %b", channel.step, where, expected_step));
        if (channel.tune !== expected_tune)
            fail($sformatf("tune is %b in %s, expected %b", channel.tune, where, expected_tune));
    endtask

    task automatic check_pulses(input string where);
        if (up_pulses != period_up || down_pulses != period_down)
            fail($sformatf("%0d up and %0d down pulses by %s, expected %0d and %0d",
                           up_pulses, down_pulses, where, period_up, period_down));
    endtask

    always @(posedge channel.up) up_pulses++;
    always @(posedge channel.down) down_pulses++;

    // CLOCK
    initial begin
        #FIRST_EDGE;
        forever begin
            edge_time = $realtime;
            clk = 1'b1;
            #HALF_PERIOD;
            edge_time = $realtime;
            clk = 1'b0;
            #HALF_PERIOD;
        end
    end

    // EDGE CHECKS
    // The reference moves on each edge, and the outputs are compared once they have settled.
    always @(clk) begin
        string edge_name;
        string where;

        if (clk === 1'b1 && rst_n === 1'b1) rises++;
        if (rises < FIRST_SLOT_EDGE)                  slot = 3;
        else if ((rises - FIRST_SLOT_EDGE) % 2 == 0) slot = (clk === 1'b1) ? 0 : 1;
        else                                          slot = (clk === 1'b1) ? 2 : 3;
        expected_preset = rises < PRESET_EDGE;
        if (clk === 1'b1 && rises == PRESET_EDGE) preset_windows++;

        // step due by the decision registered on this edge
        expected_up = 1'b0;
        expected_down = 1'b0;
        if (slot == 0 && clk === 1'b1) begin
            decision = channel.dec;
            if (free_decision && decision !== 1'b0 && decision !== 1'b1) begin
                fail($sformatf("decision is %b at rising edge %0d", decision, rises));
                decision = 1'b0;
            end
            expected_up = free_decision & decision;
            expected_down = free_decision & ~decision;
            period_up = expected_up;
            period_down = expected_down;
        end

        // static decodes load on rising edges once the core is out of reset
        if (clk === 1'b1 && rises >= FIRST_SLOT_EDGE) begin
            expected_sel = tap(phase_sel, phase_inv);
            expected_step = 4'b0001 << gain;
            expected_tune = 4'b0001 << lpf_tune;
            if ((^{phase_sel, phase_inv, gain, lpf_tune}) !== 1'bx)
                codes_seen[{phase_sel, phase_inv, gain, lpf_tune}] = 1'b1;
        end else if (clk === 1'b1) begin
            expected_sel = SEL_RESET;
            expected_step = STEP_RESET;
            expected_tune = TUNE_RESET;
        end

        #SETTLE;
        if (reset_seen) begin
            edge_name = (clk === 1'b1) ? "rising" : "falling";
            where = $sformatf("S%0d after %s edge %0d", slot, edge_name, rises);
            count_unknowns(where);
            compare_outputs(where);
            edges_checked++;

            // one pulse per decision, in S0 alone
            if (slot == 1) begin
                check_pulses(where);
                steps_up += period_up;
                steps_down += period_down;
            end
            if (slot == 3 && clk === 1'b0) begin
                check_pulses(where);
                up_pulses = 0;
                down_pulses = 0;
                period_up = 1'b0;
                period_down = 1'b0;
                free_decision = !expected_preset;
            end
        end
    end

    // CHANGES BETWEEN EDGES
    // An output may move only on a clock edge or on the fall of rst_n.
    always @(outputs)
        if (reset_seen && $realtime != edge_time && $realtime != reset_time)
            fail($sformatf("outputs changed to %b between clock edges", outputs));

    // STIMULUS
    task automatic wait_until(input real time_ns);
        #(time_ns - $realtime);
    endtask

    task automatic set_inputs(input logic [6:0] code);
        {phase_sel, phase_inv, gain, lpf_tune} = code;
    endtask

    // The reference returns to reset at once, and the outputs must follow before any clock edge.
    task automatic assert_reset;
        reset_time = $realtime;
        reset_seen = 1'b1;
        rst_n = 1'b0;
        rises = 0;
        slot = 3;
        expected_preset = 1'b1;
        free_decision = 1'b0;
        expected_up = 1'b0;
        expected_down = 1'b0;
        expected_sel = SEL_RESET;
        expected_step = STEP_RESET;
        expected_tune = TUNE_RESET;
        up_pulses = 0;
        down_pulses = 0;
        period_up = 1'b0;
        period_down = 1'b0;
        #0.001;
        count_unknowns("just after rst_n fell");
        compare_outputs("reset, just after rst_n fell");
    endtask

    // middle of the next S0 by the reference
    task automatic wait_mid_s0;
        do begin
            @(posedge clk);
            #(HALF_PERIOD / 2.0);
        end while (slot != 0);
    endtask

    logic [13:0] decodes;

    initial begin
        // power-up with unknown inputs, then reset and known inputs
        wait_until(2000.0);
        assert_reset;
        wait_until(5000.0);
        set_inputs({2'd0, 1'b0, 2'd1, 2'd0});
        wait_until(30100.0);
        rst_n = 1'b1;

        // closed loop at nominal codes, through preset and into lock
        wait_until(5.0e6);

        // every static code, one clock period each, changed between edges
        for (int code = 0; code < 128; code++) begin
            @(negedge clk);
            #(HALF_PERIOD / 2.0);
            decodes = {channel.sel, channel.step, channel.tune};
            set_inputs(code[6:0]);
            #SETTLE;
            if ({channel.sel, channel.step, channel.tune} !== decodes)
                fail($sformatf("decodes moved from %b to %b with the inputs, before a clock edge",
                               decodes, {channel.sel, channel.step, channel.tune}));
        end

        // reset in S0 while a step is on and no decode is at its reset value
        @(negedge clk);
        #(HALF_PERIOD / 2.0);
        set_inputs({2'd1, 1'b0, 2'd2, 2'd1});
        wait_mid_s0;
        if (channel.up !== 1'b1 && channel.down !== 1'b1)
            fail("no step is on in the S0 chosen for the reset test");
        assert_reset;
        set_inputs({2'd3, 1'b0, 2'd2, 2'd1});
        #61300.0;
        rst_n = 1'b1;
        #1.4e6;

        // reset pulse that no clock edge sees
        wait_mid_s0;
        #HALF_PERIOD;
        assert_reset;
        #3000.0;
        rst_n = 1'b1;
        #1.5e6;

        // COVERAGE
        // A check that never ran counts as failed.
        if (steps_up == 0) fail("no up step was checked");
        if (steps_down == 0) fail("no down step was checked");
        if (codes_seen !== '1)
            fail($sformatf("only %0d of 128 static codes reached a clock edge", $countones(codes_seen)));
        if (preset_windows != 3)
            fail($sformatf("%0d preset windows ran to their end, expected 3", preset_windows));
        $display("checked %0d edges, %0d up and %0d down steps, %0d static codes, %0d preset windows",
                 edges_checked, steps_up, steps_down, $countones(codes_seen), preset_windows);
        $display("unknowns = %0d", unknowns);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
