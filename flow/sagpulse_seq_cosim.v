// Co-simulation top of the routed sequencer, with its ports in the order that d_cosim maps.
module sagpulse_seq_cosim (
  input  clk,
  input  rst_n,
  input  en,
  input  keep,
  input  lag,
  input  ch_1,
  input  ch_0,
  output core_en,
  output ref_en,
  output hold,
  output ready,
  output sel1,
  output sel3
);

  // ch crosses the bridge as two scalar ports, so each line of the vector lands on one bit.
  sagpulse_seq sequencer (.*, .ch({ch_1, ch_0}));

endmodule
