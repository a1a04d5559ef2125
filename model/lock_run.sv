// Closed-loop run of the channel model from a preset start, tracing u.
`timescale 1ns / 1ps

module lock_run #(
    parameter int RUN_LENGTH = 12
);

    logic       clk = 1'b0;
    logic       rst_n;
    logic [1:0] phase_sel = 2'd0;
    logic       phase_inv = 1'b0;
    logic [1:0] gain = 2'd1;
    logic [1:0] lpf_tune = 2'd0;
    logic [1:0] level = 2'd0;
    real        vpreset = 0.65;
    real        u;
    logic       ref_square;
    real        run_end = 5.01e-3;

    drawtune_model #(.RUN_LENGTH(RUN_LENGTH)) channel (.*);

    // CLOCK AND RESET
    // the same edges as the channel decks: first rising edge at 22.5 us, rst_n up at 30.1 us
    initial begin
        #22500;
        forever begin
            clk = 1'b1;
            #12500;
            clk = 1'b0;
            #12500;
        end
    end

    initial begin
        rst_n = 1'b0;
        #30100 rst_n = 1'b1;
    end

    // TRACE
    string  path = "u.txt";
    integer trace;
    integer code;

    initial begin
        if ($value$plusargs("vpreset=%f", vpreset)) ;
        if ($value$plusargs("gain=%d", code)) gain = code[1:0];
        if ($value$plusargs("phase_sel=%d", code)) phase_sel = code[1:0];
        if ($value$plusargs("phase_inv=%d", code)) phase_inv = code[0];
        if ($value$plusargs("lpf_tune=%d", code)) lpf_tune = code[1:0];
        if ($value$plusargs("level=%d", code)) level = code[1:0];
        if ($value$plusargs("trace=%s", path)) ;
        if ($value$plusargs("run_end=%f", run_end)) ;
        trace = $fopen(path, "w");
        if (trace == 0) $fatal(1, "cannot write %s", path);
        $fwrite(trace, "time preset ref u step\n");
        #1000;
        while ($realtime < run_end * 1e9) begin
            $fwrite(trace, "%.9e %0d %0d %.9e %0d\n", $realtime * 1e-9, channel.preset, ref_square, u,
                    channel.step);
            #1000;
        end
        $fclose(trace);
        $finish;
    end

endmodule
