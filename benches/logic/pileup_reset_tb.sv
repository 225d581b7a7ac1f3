`timescale 1ns / 1ps

module pileup_reset_tb;

  localparam int  CHANNELS = 8;
  localparam int  WINDOW   = 70;
  localparam real PERIOD   = 100.0;   // ns
  localparam int  SAMPLES  = WINDOW + 30;

  logic                clk = 1'b0;
  logic                rst_n = 1'b1;
  logic [CHANNELS-1:0] hit = 8'b0011_0101;
  logic [CHANNELS-1:0] peak = 8'b0101_0011;
  logic [CHANNELS-1:0] accept, pileup;
  int                  unknown_before = 0;
  int                  x_outputs = 0;

  pileup #(.CHANNELS(CHANNELS), .WINDOW(WINDOW)) dut (.*);

  always #(PERIOD / 2) clk = ~clk;

  // Every register of the design starts unknown in four-state simulation. The clock
  // runs for a few cycles before reset, so a register that reset misses stays unknown.
  initial begin
    repeat (3) @(negedge clk);
    for (int c = 0; c < CHANNELS; c++)
      unknown_before += $isunknown(accept[c]) + $isunknown(pileup[c]);

    #(13.0) rst_n = 1'b0;
    repeat (4) @(negedge clk);
    #(27.0) rst_n = 1'b1;

    fork
      repeat (SAMPLES) @(negedge clk)
        for (int c = 0; c < CHANNELS; c++)
          x_outputs += $isunknown(accept[c]) + $isunknown(pileup[c]);

      // flip the held inputs once, so that an event is seen after reset
      begin
        repeat (5) @(negedge clk);
        #(31.0) hit = ~hit;
        repeat (10) @(negedge clk);
        #(7.0) hit = ~hit;
      end
    join

    $display("unknown_before_reset = %0d", unknown_before);
    $display("x_outputs = %0d", x_outputs);
    $finish;
  end

endmodule
