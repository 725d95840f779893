module sequencer #(
  parameter int PRESET_CYCLES     = 5,
  parameter int POR_PRESET_CYCLES = 512,
  parameter int BOOST_CYCLES      = 5
) (
  input  logic clk,
  input  logic en,
  input  logic por,
  output logic bias_en,
  output logic preset,
  output logic boost,
  output logic ready
);

  localparam int LONGEST_PRESET = (PRESET_CYCLES > POR_PRESET_CYCLES) ? PRESET_CYCLES : POR_PRESET_CYCLES;
  localparam int LONGEST        = (LONGEST_PRESET > BOOST_CYCLES) ? LONGEST_PRESET : BOOST_CYCLES;
  localparam int COUNT_WIDTH    = (LONGEST > 1) ? $clog2(LONGEST) : 1;
  localparam logic [COUNT_WIDTH-1:0] LAST_PRESET     = COUNT_WIDTH'(PRESET_CYCLES - 1);
  localparam logic [COUNT_WIDTH-1:0] LAST_POR_PRESET = COUNT_WIDTH'(POR_PRESET_CYCLES - 1);
  localparam logic [COUNT_WIDTH-1:0] LAST_BOOST      = COUNT_WIDTH'(BOOST_CYCLES - 1);

  if (PRESET_CYCLES < 1) begin : g_bad_preset_count
    $error("PRESET_CYCLES must be at least 1");
  end
  if (POR_PRESET_CYCLES < 1) begin : g_bad_por_preset_count
    $error("POR_PRESET_CYCLES must be at least 1");
  end
  if (BOOST_CYCLES < 1) begin : g_bad_boost_count
    $error("BOOST_CYCLES must be at least 1");
  end

  logic                   clear_n;
  logic                   cold;
  logic                   en_meta;
  logic                   en_sync;
  logic [COUNT_WIDTH-1:0] count;
  logic [COUNT_WIDTH-1:0] last_preset;
  logic                   released;
  logic                   boosted;

  // asynchronous clear
  assign clear_n = en & ~por;

  // Power-on flag, set by por and cleared when EN rises with por low, so only a release by
  // por takes the long count. It is clocked by EN and settles two clock edges before the
  // counter reads it.
  always_ff @(posedge en or posedge por) begin
    if (por) begin
      cold <= 1'b1;
    end else begin
      cold <= 1'b0;
    end
  end

  // The clear is released with no synchroniser of its own. This is safe because on the
  // first clock edge after the release every flop but en_meta loads the value it already
  // holds (en_sync takes en_meta's cleared output and the counter waits for en_sync), so
  // only en_meta can go metastable, and en_sync resolves it.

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

  // a wake after power-on holds the preset until VDD has finished its ramp
  assign last_preset = cold ? LAST_POR_PRESET : LAST_PRESET;

  // preset count, then boost count on the same counter
  always_ff @(posedge clk or negedge clear_n) begin
    if (!clear_n) begin
      count    <= '0;
      released <= 1'b0;
      boosted  <= 1'b0;
    end else if (en_sync && !released) begin
      if (count == last_preset) begin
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
