// Array logic with one input vector and outputs of at most 32 bits for ngspice's d_cosim.
module logic_cosim (
  input  logic [19:0] in,
  output logic [15:0] flags,       // pileup[7:0], accept[7:0]
  output logic [19:0] trim_high,   // channels 7 to 4
  output logic [19:0] trim_low,    // channels 3 to 0
  output logic        cfg_readback
);

  // The Icarus shim of ngspice 45 passes a port's value as one 32-bit word, so a wider
  // output loses its upper bits and can hang the shim. The trims are split for that reason.
  logic [39:0] trim;

  array_logic logic_core (
    .clk          (in[16]),
    .rst_n        (in[17]),
    .hit          (in[7:0]),
    .peak         (in[15:8]),
    .cfg_enable   (in[18]),
    .cfg_data     (in[19]),
    .accept       (flags[7:0]),
    .pileup       (flags[15:8]),
    .trim         (trim),
    .mode         (),
    .cfg_readback (cfg_readback)
  );

  assign trim_high = trim[39:20];
  assign trim_low  = trim[19:0];

endmodule
