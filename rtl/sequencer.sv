module sequencer #(
  parameter int PRESET_CYCLES = 5,
  parameter int BOOST_CYCLES  = 5
) (
  input  logic clk,
  input  logic en,
  output logic bias_en,
  output logic preset,
  output logic boost,
  output logic ready
);

  localparam int LONGEST     = (PRESET_CYCLES > BOOST_CYCLES) ? PRESET_CYCLES : BOOST_CYCLES;
  localparam int COUNT_WIDTH = (LONGEST > 1) ? $clog2(LONGEST) : 1;
  localparam logic [COUNT_WIDTH-1:0] LAST_PRESET = COUNT_WIDTH'(PRESET_CYCLES - 1);
  localparam logic [COUNT_WIDTH-1:0] LAST_BOOST  = COUNT_WIDTH'(BOOST_CYCLES - 1);

  if (PRESET_CYCLES < 1) begin : g_bad_preset_count
    $error("PRESET_CYCLES must be at least 1");
  end
  if (BOOST_CYCLES < 1) begin : g_bad_boost_count
    $error("BOOST_CYCLES must be at least 1");
  end

  logic                   clear_n;
  logic                   en_meta;
  logic                   en_sync;
  logic [COUNT_WIDTH-1:0] count;
  logic                   released;
  logic                   boosted;

  // asynchronous clear
  assign clear_n = en;

  // enable synchroniser
  always_ff @(posedge clk or negedge clear_n) begin
    if (!clear_n) begin
      en_meta <= 1'b0;
      en_sync <= 1'b0;
    end else begin
      en_meta <= 1'b1;
      en_sync <= en_meta;
    end
  end

  // preset count, then boost count on the same counter
  always_ff @(posedge clk or negedge clear_n) begin
    if (!clear_n) begin
      count    <= '0;
      released <= 1'b0;
      boosted  <= 1'b0;
    end else if (en_sync && !released) begin
      if (count == LAST_PRESET) begin
        released <= 1'b1;
        count    <= '0;
      end else begin
        count <= count + 1'b1;
      end
    end else if (released && !boosted) begin
      if (count == LAST_BOOST) begin
        boosted <= 1'b1;
      end else begin
        count <= count + 1'b1;
      end
    end
  end

  // every flop clears to zero, so preset is taken inverted from the release flop
  assign bias_en = en_sync;
  assign preset  = ~released;
  assign boost   = released & ~boosted;

  // ready rises on the edge that ends the boost, because one more cycle would take the
  // wake past 400 us when the synchroniser misses an edge
  assign ready   = boosted;

endmodule
