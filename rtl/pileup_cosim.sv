// Pile-up logic with one input and one output vector for ngspice's d_cosim.
module pileup_cosim (
  input  logic [17:0] in,
  output logic [15:0] out
);

  pileup logic_core (
    .clk    (in[16]),
    .rst_n  (in[17]),
    .hit    (in[7:0]),
    .peak   (in[15:8]),
    .accept (out[7:0]),
    .pileup (out[15:8])
  );

endmodule
