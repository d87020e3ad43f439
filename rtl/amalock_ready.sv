// Amalock READY sequencer

`timescale 1ns / 1ps

module amalock_ready #(
    parameter int LOCK_CYCLES = 3
) (
    input  logic CLK_SYS,
    input  logic RST_N,
    input  logic EN,
    output logic READY
);

    localparam int COUNT_WIDTH = $clog2(LOCK_CYCLES + 1);

    logic clear_n;
    logic enable_meta;
    logic enable_sync;
    logic [COUNT_WIDTH-1:0] count;

    // Clear while EN is low so that READY drops within a gate delay of EN
    assign clear_n = RST_N & EN;

    // Synchronise EN
    always_ff @(posedge CLK_SYS or negedge clear_n) begin
        if (!clear_n) begin
            enable_meta <= 1'b0;
            enable_sync <= 1'b0;
        end else begin
            enable_meta <= 1'b1;
            enable_sync <= enable_meta;
        end
    end

    // Count lock cycles and set READY
    always_ff @(posedge CLK_SYS or negedge clear_n) begin
        if (!clear_n) begin
            count <= '0;
            READY <= 1'b0;
        end else if (enable_sync && !READY) begin
            if (count == COUNT_WIDTH'(LOCK_CYCLES - 1)) begin
                READY <= 1'b1;
            end else begin
                count <= count + 1'b1;
            end
        end
    end

endmodule
