// READY sequencer around the model

`timescale 1ps / 1fs

module sequencer_tb;

    localparam int LOCK_CYCLES = 3;
    localparam longint PERIOD = 10_000;
    localparam longint FIRST_EDGE = 5_000;
    localparam longint READY_LIMIT = 60_000;
    localparam longint FALL_LIMIT = 100;
    localparam int RANDOM_PHASES = 48;

    logic clk_sys = 1'b0;
    logic rst_n = 1'b0;
    logic en = 1'b0;
    logic ready;
    logic [7:0] ph;
    logic locked;

    int failures = 0;
    int ready_rises = 0;
    int checked_wakes = 0;
    longint enable_time = 0;
    int seed = 20240611;

    // Pulse widths shorter than the fastest READY (40 ns), and low times after READY
    longint phase_list [4] = '{500, 9_500, 1, 9_999};
    longint short_highs [5] = '{2_000, 5_000, 12_000, 25_000, 38_000};
    longint short_lows [3] = '{1_000, 3_000, 10_000};

    amalock_model model (.en(en), .ph(ph), .locked(locked));

    amalock_ready #(.LOCK_CYCLES(LOCK_CYCLES)) dut (
        .CLK_SYS(clk_sys),
        .RST_N(rst_n),
        .EN(en),
        .READY(ready)
    );

    // System clock, rising edges at FIRST_EDGE + k PERIOD
    initial begin
        #(FIRST_EDGE);
        forever begin
            clk_sys = 1'b1;
            #(PERIOD / 2);
            clk_sys = 1'b0;
            #(PERIOD / 2);
        end
    end

    function automatic void fail(string message);
        failures++;
        $display("FAIL at %0.3f ns: %s", $realtime / 1000.0, message);
    endfunction

    // Count sysclk rising edges in (start, stop]
    function automatic longint edges_between(longint start, longint stop);
        longint first_index;
        longint last_index;
        first_index = (start - FIRST_EDGE) / PERIOD + 1;
        if (start < FIRST_EDGE) first_index = 0;
        last_index = (stop - FIRST_EDGE) / PERIOD;
        return last_index - first_index + 1;
    endfunction

    // Check every READY rise
    always @(posedge ready) begin
        longint now;
        now = $time;
        ready_rises++;
        if (!en) fail("READY rose while EN was low");
        if (locked !== 1'b1) fail("READY rose before the model locked");
        if (now - enable_time > READY_LIMIT)
            fail($sformatf("READY rose %0.3f ns after EN", (now - enable_time) / 1000.0));
        if ((now - FIRST_EDGE) % PERIOD != 0)
            fail("READY rose between sysclk edges");
        else if (edges_between(enable_time, now) != LOCK_CYCLES + 2)
            fail($sformatf("READY rose on sysclk edge %0d after EN, not %0d",
                           edges_between(enable_time, now), LOCK_CYCLES + 2));
    end

    // Check that READY falls with EN
    always @(negedge en) begin
        #(FALL_LIMIT);
        if (ready !== 1'b0 && !en) fail("READY still high after EN fell");
    end

    // Raise EN with its rise phase before a sysclk edge, hold it high, then low
    task automatic pulse(longint phase, longint high_time, longint low_time);
        longint now;
        longint edge_time;
        now = $time;
        edge_time = FIRST_EDGE + ((now - FIRST_EDGE) / PERIOD + 2) * PERIOD;
        #(edge_time - phase - now);
        en = 1'b1;
        enable_time = $time;
        if (high_time >= READY_LIMIT) begin
            #(READY_LIMIT);
            checked_wakes++;
            if (ready !== 1'b1) fail($sformatf("READY low 60 ns after EN (sysclk phase %0d ps)", phase));
            #(high_time - READY_LIMIT);
        end else begin
            #(high_time);
        end
        en = 1'b0;
        #(low_time);
    endtask

    initial begin
        longint phase;
        int start_rises;

        // Reset and release before the first EN
        #(20_000);
        rst_n = 1'b1;
        #(20_000);

        // Wake at the sysclk phases of the row and at fixed-seed ones
        $display("sequencer_tb: wake at %0d sysclk phases", RANDOM_PHASES + 4);
        foreach (phase_list[i]) pulse(phase_list[i], 80_000, 20_000);
        for (int i = 0; i < RANDOM_PHASES; i++) begin
            phase = 1 + $unsigned($random(seed)) % (PERIOD - 1);
            pulse(phase, 80_000, 20_000);
        end

        // Pulse EN high for less than the wake-up, where READY must stay low
        $display("sequencer_tb: short EN pulses");
        start_rises = ready_rises;
        foreach (short_highs[i]) begin
            pulse(500, short_highs[i], 15_000);
            pulse(9_500, short_highs[i], 3_000);
            pulse(4_321, short_highs[i], 1_000);
        end
        if (ready_rises != start_rises)
            fail($sformatf("READY rose %0d times during short EN pulses", ready_rises - start_rises));

        // Drop EN for a few ns after READY, then wake again
        $display("sequencer_tb: EN low pulses after READY");
        foreach (short_lows[i]) begin
            pulse(2_500, 70_000, short_lows[i]);
            pulse(7_500, 70_000, short_lows[i]);
        end
        pulse(500, 80_000, 20_000);

        if (checked_wakes == 0 || ready_rises < checked_wakes)
            fail($sformatf("%0d READY rises for %0d wakes", ready_rises, checked_wakes));
        $display("sequencer_tb: %0d wakes, %0d READY rises", checked_wakes, ready_rises);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
