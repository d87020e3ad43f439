// READY sequencer reset test

`timescale 1ps / 1fs

module reset_tb;

    localparam longint PERIOD = 10_000;
    localparam longint STEP = 250;

    logic clk_sys = 1'b0;
    logic rst_n = 1'bx;
    logic en = 1'bx;
    logic ready;

    int unknown_outputs = 0;
    int samples = 0;
    bit watching = 1'b0;

    amalock_ready dut (
        .CLK_SYS(clk_sys),
        .RST_N(rst_n),
        .EN(en),
        .READY(ready)
    );

    always #(PERIOD / 2) clk_sys = ~clk_sys;

    // Sample READY every STEP once reset has been asserted
    always #(STEP) begin
        if (watching) begin
            samples++;
            if ($isunknown(ready)) begin
                unknown_outputs++;
                if (unknown_outputs <= 10)
                    $display("reset_tb: READY is %b at %0.3f ns", ready, $realtime / 1000.0);
            end
        end
    end

    task automatic expect_ready(logic value, string when);
        if (ready !== value) begin
            $display("reset_tb: READY is %b %s, expected %b", ready, when, value);
            if ($isunknown(ready)) unknown_outputs++;
        end
    endtask

    initial begin
        // Power up with EN unknown and assert reset
        #(12_345);
        rst_n = 1'b0;
        #(1);
        watching = 1'b1;
        $display("reset_tb: reset asserted with EN unknown");
        expect_ready(1'b0, "in reset");
        #(30_000);

        // Release reset with EN low
        en = 1'b0;
        #(10_000);
        rst_n = 1'b1;
        $display("reset_tb: reset released with EN low");
        #(40_000);
        expect_ready(1'b0, "with EN low");

        // Wake and drop EN
        en = 1'b1;
        $display("reset_tb: EN raised");
        #(70_000);
        expect_ready(1'b1, "70 ns after EN");
        en = 1'b0;
        #(1_000);
        expect_ready(1'b0, "after EN fell");

        // Reset in the middle of a wake
        en = 1'b1;
        #(25_000);
        rst_n = 1'b0;
        #(1_000);
        expect_ready(1'b0, "in reset with EN high");
        #(20_000);
        rst_n = 1'b1;
        $display("reset_tb: reset released with EN high");
        #(70_000);
        expect_ready(1'b1, "70 ns after reset");

        $display("reset_tb: %0d samples of READY", samples);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
