`timescale 1ns / 1ps

module array_logic_reset_tb;

  localparam int  CHANNELS = 8;
  localparam int  WINDOW   = 70;
  localparam real PERIOD   = 100.0;   // ns
  localparam int  SAMPLES  = WINDOW + 30;

  logic                clk = 1'b0;
  logic                rst_n = 1'b1;
  logic [CHANNELS-1:0] hit = 8'b0011_0101;
  logic [CHANNELS-1:0] peak = 8'b0101_0011;
  logic                cfg_enable = 1'b0;
  logic                cfg_data = 1'b1;
  logic [CHANNELS-1:0] accept, pileup;
  logic [39:0]         trim;
  logic [7:0]          mode;
  logic                cfg_readback;
  int                  unknown_before = 0;
  int                  x_outputs = 0;

  array_logic dut (.*);

  always #(PERIOD / 2) clk = ~clk;

  function automatic int unknown_bits();
    logic [64:0] outputs;   // accept, pileup, trim, mode, cfg_readback
    int count;
    outputs = {accept, pileup, trim, mode, cfg_readback};
    count = 0;
    for (int k = 0; k < $bits(outputs); k++) count += $isunknown(outputs[k]);
    return count;
  endfunction

  // Every register of the design starts unknown in four-state simulation. The clock
  // runs for a few cycles before reset, so a register that reset misses stays unknown.
  initial begin
    repeat (3) @(negedge clk);
    unknown_before = unknown_bits();

    #(13.0) rst_n = 1'b0;
    repeat (4) @(negedge clk);
    #(27.0) rst_n = 1'b1;

    fork
      repeat (SAMPLES) @(negedge clk) x_outputs += unknown_bits();

      // flip the held inputs once, so that an event is seen after reset
      begin
        repeat (5) @(negedge clk);
        #(31.0) hit = ~hit;
        repeat (10) @(negedge clk);
        #(7.0) hit = ~hit;
      end

      // shift a few ones into the chain and load them
      begin
        repeat (20) @(negedge clk);
        #(7.0) cfg_enable = 1'b1;
        repeat (12) @(negedge clk);
        #(7.0) cfg_enable = 1'b0;
      end
    join

    $display("unknown_before_reset = %0d", unknown_before);
    $display("x_outputs = %0d", x_outputs);
    $finish;
  end

endmodule
