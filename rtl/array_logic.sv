// Pile-up logic and configuration register of the eight-channel array.
module array_logic (
  input  logic        clk,
  input  logic        rst_n,
  input  logic [7:0]  hit,
  input  logic [7:0]  peak,
  input  logic        cfg_enable,
  input  logic        cfg_data,
  output logic [7:0]  accept,
  output logic [7:0]  pileup,
  output logic [39:0] trim,
  output logic [7:0]  mode,
  output logic        cfg_readback
);

  pileup #(.CHANNELS(8)) pileup_core (
    .clk    (clk),
    .rst_n  (rst_n),
    .hit    (hit),
    .peak   (peak),
    .accept (accept),
    .pileup (pileup)
  );

  config_register #(.CHANNELS(8), .TRIM_BITS(5), .MODE_BITS(8)) config_chain (
    .clk          (clk),
    .rst_n        (rst_n),
    .cfg_enable   (cfg_enable),
    .cfg_data     (cfg_data),
    .trim         (trim),
    .mode         (mode),
    .cfg_readback (cfg_readback)
  );

endmodule
