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
    localparam logic [3:0] STEP_RESET   = 4'b1000;
    localparam logic [3:0] TUNE_RESET   = 4'b0001;
    localparam logic [3:0] LEVEL_RESET  = 4'b0001;
    localparam int         TOP_GEAR     = 3;

    // CHANNEL
    // Every logic input starts unknown and stays so until reset has been asserted.
    logic       clk;
    logic       rst_n;
    logic [1:0] phase_sel;
    logic       phase_inv;
    logic [1:0] gain;
    logic [1:0] lpf_tune;
    logic [1:0] level;
    real        vpreset = 0.65;
    real        u;
    logic       ref_square;

    drawtune_model channel (.*);

    wire [23:0] outputs = {channel.az, channel.az_clamp, channel.strobe, channel.up, channel.down,
                           channel.preset, channel.sel, channel.step, channel.tune, channel.dither_level};
    wire [17:0] decodes_now = {channel.sel, channel.step, channel.tune, channel.dither_level};

    // the step rule's run length, as built into the model's sequencer
    int run_length;
    initial run_length = channel.core.RUN_LENGTH;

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
        for (int index = 0; index < 24; index++)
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
    logic [3:0] expected_level = LEVEL_RESET;
    bit         reset_seen = 1'b0;
    real        edge_time = -1.0;
    real        reset_time = -1.0;

    // pulses seen and due in the current decision period
    int         up_pulses = 0;
    int         down_pulses = 0;
    logic       period_up = 1'b0;
    logic       period_down = 1'b0;

    // gear by the step rule
    int         expected_gear = TOP_GEAR;
    int         run_count = 0;          // equal decisions since the last reversal or rise
    logic       last_decision = 1'b0;
    bit         have_last = 1'b0;

    // coverage
    int         edges_checked = 0;
    int         steps_up = 0;
    int         steps_down = 0;
    int         preset_windows = 0;
    int         starts_at_top = 0;      // preset fell with the step at 20 mV
    int         resets_below_top = 0;   // reset asserted with the gear under 20 mV
    bit [511:0] codes_seen = '0;
    bit [3:0]   drops_from = '0;        // gear left on a reversal
    bit [3:0]   rises_from = '0;        // gear left after a run
    bit [3:0]   floors_held = '0;       // reversal at the gain code, by gain code
    bit         ceiling_held = 1'b0;    // full run at 20 mV

    task automatic move_gear;
        if (period_up || period_down) begin
            if (have_last && period_up != last_decision) begin
                if (expected_gear > gain) begin
                    drops_from[expected_gear] = 1'b1;
                    expected_gear--;
                end else begin
                    floors_held[gain] = 1'b1;
                end
                run_count = 1;
            end else if (run_count == run_length - 1) begin
                if (expected_gear < TOP_GEAR) begin
                    rises_from[expected_gear] = 1'b1;
                    expected_gear++;
                end else begin
                    ceiling_held = 1'b1;
                end
                run_count = 0;
            end else begin
                run_count++;
            end
            last_decision = period_up;
            have_last = 1'b1;
        end
        if (expected_gear < gain) expected_gear = gain;
        expected_step = 4'b0001 << expected_gear;
    endtask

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
        if (channel.dither_level !== expected_level)
            fail($sformatf("dither_level is %b in %s, expected %b", channel.dither_level, where,
                           expected_level));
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
        if (clk === 1'b1 && rises == PRESET_EDGE) begin
            preset_windows++;
            if (expected_step == 4'b1000) starts_at_top++;
        end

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

        // the gear moves on the rising edge that opens S2, by the decision of that period
        if (slot == 2 && clk === 1'b1) move_gear;

        // static decodes load on rising edges once the core is out of reset
        if (clk === 1'b1 && rises >= FIRST_SLOT_EDGE) begin
            expected_sel = tap(phase_sel, phase_inv);
            expected_tune = 4'b0001 << lpf_tune;
            expected_level = 4'b0001 << level;
            if ((^{phase_sel, phase_inv, gain, lpf_tune, level}) !== 1'bx)
                codes_seen[{phase_sel, phase_inv, gain, lpf_tune, level}] = 1'b1;
        end else if (clk === 1'b1) begin
            expected_sel = SEL_RESET;
            expected_step = STEP_RESET;
            expected_tune = TUNE_RESET;
            expected_level = LEVEL_RESET;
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

    task automatic set_inputs(input logic [8:0] code);
        {phase_sel, phase_inv, gain, lpf_tune, level} = code;
    endtask

    // The reference returns to reset at once, and the outputs must follow before any clock edge.
    task automatic assert_reset;
        if (reset_seen && expected_gear != TOP_GEAR) resets_below_top++;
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
        expected_level = LEVEL_RESET;
        expected_gear = TOP_GEAR;
        run_count = 0;
        have_last = 1'b0;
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

    // decision forced onto the comparator output for the next S0, set in the middle of S2
    logic forced_decision = 1'b0;

    task automatic decide(input logic direction);
        do begin
            @(posedge clk);
            #(HALF_PERIOD / 2.0);
        end while (slot != 2);
        forced_decision = direction;
        force channel.dec = forced_decision;
    endtask

    task automatic decide_run(input logic direction, input int count);
        repeat (count) decide(direction);
    endtask

    // GEAR PATTERN
    // Up to the ceiling and a full run there, alternation down to the floor and a reversal at it,
    // a run one short of a rise ended by a reversal, and then a run that rises only when it
    // counts the reversal that began it.
    task automatic gear_pattern(input logic [1:0] code);
        @(negedge clk);
        #(HALF_PERIOD / 2.0);
        set_inputs({2'd1, 1'b0, code, 2'd1, 2'd3});
        decide_run(1'b1, 4 * run_length);
        repeat (3) begin
            decide(1'b0);
            decide(1'b1);
        end
        decide_run(1'b1, run_length - 2);
        decide(1'b0);
        decide_run(1'b0, run_length - 1);
        decide(1'b1);
    endtask

    logic [17:0] decodes;

    initial begin
        // power-up with unknown inputs, then reset and known inputs
        wait_until(2000.0);
        assert_reset;
        wait_until(5000.0);
        set_inputs({2'd0, 1'b0, 2'd1, 2'd0, 2'd0});
        wait_until(30100.0);
        rst_n = 1'b1;

        // closed loop at nominal codes, through preset and into lock
        wait_until(5.0e6);

        // every static code, one clock period each, changed between edges
        for (int code = 0; code < 512; code++) begin
            @(negedge clk);
            #(HALF_PERIOD / 2.0);
            decodes = decodes_now;
            set_inputs(code[8:0]);
            #SETTLE;
            if (decodes_now !== decodes)
                fail($sformatf("decodes moved from %b to %b with the inputs, before a clock edge",
                               decodes, decodes_now));
        end

        // every gear transition at every gain code, from forced decisions
        gear_pattern(2'd0);
        gear_pattern(2'd1);
        gear_pattern(2'd3);
        gear_pattern(2'd2);

        // reset in S0 while a step is on and no output is at its reset value, the gear just
        // dropped to 10 mV by the last reversal
        decide(1'b1);
        wait_mid_s0;
        if (channel.up !== 1'b1 && channel.down !== 1'b1)
            fail("no step is on in the S0 chosen for the reset test");
        assert_reset;
        release channel.dec;
        set_inputs({2'd3, 1'b0, 2'd2, 2'd1, 2'd1});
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
            fail($sformatf("only %0d of 512 static codes reached a clock edge", $countones(codes_seen)));
        if (preset_windows != 3)
            fail($sformatf("%0d preset windows ran to their end, expected 3", preset_windows));
        if (starts_at_top != preset_windows)
            fail($sformatf("%0d of %0d preset windows ended with the step at 20 mV", starts_at_top,
                           preset_windows));
        if (drops_from[3:1] !== 3'b111)
            fail($sformatf("drops seen from gears %b of 3, 2 and 1", drops_from[3:1]));
        if (rises_from[2:0] !== 3'b111)
            fail($sformatf("rises seen from gears %b of 2, 1 and 0", rises_from[2:0]));
        if (floors_held !== 4'b1111)
            fail($sformatf("reversals at the floor seen for gain codes %b of 3 to 0", floors_held));
        if (!ceiling_held) fail("no full run at 20 mV was checked");
        if (resets_below_top == 0) fail("no reset was asserted with the step under 20 mV");
        $display("checked %0d edges, %0d up and %0d down steps, %0d static codes, %0d preset windows",
                 edges_checked, steps_up, steps_down, $countones(codes_seen), preset_windows);
        $display("run length %0d, drops from %b, rises from %b, floors %b, ceiling %b",
                 run_length, drops_from, rises_from, floors_held, ceiling_held);
        $display("unknowns = %0d", unknowns);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
