// Array logic with one input and one output vector for ngspice's d_cosim.
module logic_cosim (
  input  logic [19:0] in,
  output logic [56:0] out
);

  array_logic logic_core (
    .clk          (in[16]),
    .rst_n        (in[17]),
    .hit          (in[7:0]),
    .peak         (in[15:8]),
    .cfg_enable   (in[18]),
    .cfg_data     (in[19]),
    .accept       (out[7:0]),
    .pileup       (out[15:8]),
    .trim         (out[55:16]),
    .mode         (),
    .cfg_readback (out[56])
  );

endmodule
