// READY sequencer for ngspice's d_cosim

`timescale 1ps / 1ps

module ready_cosim (
    input  logic [2:0] pins,
    output logic [0:0] ready
);

    // Take CLK_SYS, RST_N and EN in the order of the deck's input list
    amalock_ready sequencer (
        .CLK_SYS(pins[2]),
        .RST_N(pins[1]),
        .EN(pins[0]),
        .READY(ready[0])
    );

endmodule
