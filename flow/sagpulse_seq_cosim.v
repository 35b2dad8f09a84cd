// Co-simulation top of the routed sequencer, with its ports in the order that d_cosim maps.
module sagpulse_seq_cosim (
  input  clk,
  input  rst_n,
  input  en,
  output core_en,
  output ref_en,
  output hold,
  output ready
);

  sagpulse_seq sequencer (.*);

endmodule
