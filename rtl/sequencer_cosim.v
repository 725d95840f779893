module sequencer_cosim (
  input  logic [2:0] in_vec,
  output logic [5:0] out_vec
);

  logic preset;

  sequencer u_sequencer (
    .clk        (in_vec[0]),
    .en         (in_vec[1]),
    .por        (in_vec[2]),
    .bias_en    (out_vec[0]),
    .out_en     (out_vec[4]),
    .preset     (preset),
    .boost      (out_vec[3]),
    .boost_full (out_vec[5]),
    .ready      (out_vec[2])
  );

  // d_cosim holds every output at zero through the operating point, so preset leaves active low and is inverted in the netlist
  assign out_vec[1] = ~preset;

endmodule
