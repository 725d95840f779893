module sequencer_cosim (
  input  logic [3:0] in_vec,
  output logic [7:0] out_vec
);

  logic preset;
  logic hold;

  sequencer u_sequencer (
    .clk         (in_vec[0]),
    .en          (in_vec[1]),
    .por         (in_vec[2]),
    .supply_good (in_vec[3]),
    .bias_en     (out_vec[0]),
    .out_en      (out_vec[4]),
    .preset      (preset),
    .preset_out  (out_vec[6]),
    .hold        (hold),
    .boost       (out_vec[3]),
    .boost_full  (out_vec[5]),
    .ready       (out_vec[2])
  );

  // d_cosim holds every output at zero through the operating point, so preset and hold leave
  // active low and are inverted in the netlist
  assign out_vec[1] = ~preset;
  assign out_vec[7] = ~hold;

endmodule
