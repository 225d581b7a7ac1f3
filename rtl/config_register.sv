// Serial configuration chain and the trim and mode register that it loads.
module config_register #(
  parameter int CHANNELS = 8,
  parameter int TRIM_BITS = 5,
  parameter int MODE_BITS = 8
) (
  input  logic                          clk,
  input  logic                          rst_n,
  input  logic                          cfg_enable,
  input  logic                          cfg_data,
  output logic [CHANNELS*TRIM_BITS-1:0] trim,
  output logic [MODE_BITS-1:0]          mode,
  output logic                          cfg_readback
);

  localparam int LENGTH = MODE_BITS + CHANNELS * TRIM_BITS;
  // Trim words are two's complement, so zero is the discriminators' middle code.
  localparam logic [LENGTH-1:0] RESET_VALUE = '0;

  logic [LENGTH-1:0] chain;     // mode on top, channel 0 at the bottom
  logic [LENGTH-1:0] active;
  logic              enable_last;

  // The chain resets to the same value as the active register, so a read-back
  // straight after reset returns what the outputs hold.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      chain       <= RESET_VALUE;
      active      <= RESET_VALUE;
      enable_last <= 1'b0;
    end else begin
      enable_last <= cfg_enable;
      if (cfg_enable) chain <= {chain[LENGTH-2:0], cfg_data};
      if (enable_last && !cfg_enable) active <= chain;
    end

  assign {mode, trim}  = active;
  assign cfg_readback = chain[LENGTH-1];

endmodule
