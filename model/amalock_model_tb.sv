// Amalock model testbench

`timescale 1ps/1fs
module amalock_model_tb;
  logic en;
  logic [7:0] ph;
  logic locked;
  real en_ps;
  real stop_ns;

  amalock_model model (.en(en), .ph(ph), .locked(locked));

  initial begin
    en_ps = 5000.0;
    stop_ns = 100.0;
    void'($value$plusargs("en_ps=%f", en_ps));
    void'($value$plusargs("stop_ns=%f", stop_ns));

    // Raise EN, run, and let the model report
    en = 1'b0;
    #(en_ps) en = 1'b1;
    #(stop_ns * 1000.0 - en_ps) $finish;
  end
endmodule
